"""Pump bench figures from its raw file."""

import os
import sys
from pathlib import Path

import numpy as np

from mamcp import measure, rawfile

AVERAGE_SECONDS = 1e-6
SETTLED_VOLTS = 5e-3
SETTLED_LINE = 0.1
SWITCHES = {"s1": ("v(vin)", "v(xtop.xcore.n1)"), "s2": ("v(xtop.xcore.n1)", "v(xtop.xcore.n2)"),
            "s3": ("v(xtop.xcore.n2)", "v(xtop.xcore.n3)"), "s4": ("v(xtop.xcore.n3)", "v(vout)")}
GATE_RAIL, S4_GATE, S4_LINE, S2_KEEP = "v(xtop.xcore.vh)", "v(xtop.xcore.k4)", "v(xtop.xcore.gl1)", "v(xtop.xcore.gh1)"
NEEDED = ("time", "v(xtop.p1)", "v(vout)", "i(vsense)", "i(vsrc)", "i(vsub)", GATE_RAIL, S4_GATE, S4_LINE, S2_KEEP)


def s4_off(vectors):
    """True at the samples at which S4 is held off: GL1 within a tenth of VH of VH, and GH1 within a tenth of VH of 0.

    GL1 is GH1 inverted, so it lags GH1 on both edges. GH1 therefore falls while K4 is still kicked, and only the
    samples at which both lines have settled count.
    """
    share = SETTLED_LINE * vectors[GATE_RAIL]
    return (vectors[S4_LINE] > vectors[GATE_RAIL] - share) & (vectors[S2_KEEP] < share)


def switch_current(vectors, switch):
    """Channel current of a charge-transfer switch, positive in its forward direction.

    ngspice gives a BSIM4 device's drain current as a magnitude whichever way the channel conducts, so the
    direction is taken from its terminals: the channel carries current from the higher one to the lower one.
    """
    wanted = [f"i(@m.xtop.xcore.x{switch}.xs.msky130_fd_pr__pfet_g5v0d10v5[id])", *SWITCHES[switch]]
    if absent := [name for name in wanted if name not in vectors]:
        raise measure.MeasureError(f"the raw file has no {', '.join(absent)}")
    magnitude, start, end = (vectors[name] for name in wanted)
    return np.abs(magnitude) * np.sign(start - end)


def figures(vectors, vdd, iload):
    """The pump's steady-state figures over the last whole periods of the run."""
    if absent := [name for name in NEEDED if name not in vectors]:
        raise measure.MeasureError(f"the raw file has no {', '.join(absent)}")
    time = vectors["time"]
    edges = measure.rising_edges(time, vectors["v(xtop.p1)"], vdd / 2)
    if edges.size < 3:
        raise measure.MeasureError("the plate phase P1 never switched")
    period = np.median(np.diff(edges[-20:]))
    periods = max(1, int(AVERAGE_SECONDS / period))
    vout, drift = measure.settled_mean(time, vectors["v(vout)"], edges, edges[-1], periods, SETTLED_VOLTS)
    begin, end = edges[-periods - 1], edges[-1]

    iout = measure.mean(time, vectors["i(vsense)"], begin, end)
    source = measure.mean(time, vectors["i(vsrc)"], begin, end)
    found = {
        "vout_mean_v": vout,
        "vout_drift_mv": drift * 1e3,
        "iin_ua": -source * 1e6,
        "iout_ua": iout * 1e6,
        "ripple_mv": measure.ripple(time, vectors["v(vout)"], begin, end) * 1e3,
        "frequency_mhz": periods / (end - begin) / 1e6,
        "average_periods": periods,
        "k4_off_mv": measure.largest_where(time, vectors["v(vout)"] - vectors[S4_GATE], s4_off(vectors), begin,
                                           end) * 1e3,
        "vh_min_v": measure.lowest(time, vectors[GATE_RAIL], begin, end),
    }
    if iload > 0:
        found["efficiency_pct"] = measure.efficiency(vout, iout, vdd, source)
        load = measure.charge(time, vectors["i(vsense)"], begin, end)
        if load <= 0:
            raise measure.MeasureError(f"the load draws no charge ({load:g} C)")
        found["substrate_pct"] = 100 * measure.charge(time, vectors["i(vsub)"], begin, end) / load
        charge_per_period = iload * (end - begin) / periods
        if not any(name.startswith("i(@m.xtop.xcore.") for name in vectors):
            print("backward charge not measured: the core in this run has no switch devices by their schematic names")
            return found
        for switch in SWITCHES:
            backward = measure.negative_charge(time, switch_current(vectors, switch), begin, end) / periods
            found[f"backward_{switch}_pct"] = 100 * backward / charge_per_period
    return found


def main(arguments):
    raw = Path(os.environ.get("SIGNOFF_DIR", "."), arguments[0] if arguments else "pump.raw")
    print(f"reading {raw}")
    try:
        vdd = measure.spice_number(os.environ["SIGNOFF_VDD"])
        iload = measure.spice_number(os.environ.get("SIGNOFF_ILOAD", "0"))
        found = figures(rawfile.read(raw), vdd, iload)
    except (OSError, KeyError, rawfile.RawError, measure.MeasureError) as error:
        print(f"pump measurement failed: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
