"""Model bench: parameters from block runs, and agreement with the whole circuit."""

import os
import re
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

from mamcp import measure, model, pump_post, rawfile
from mamcp.measure import spice_number

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PARAMETERS = "model_params.json"

# the specification's output capacitor
OUTPUT_FARADS = 100e-12

MIM = "sky130_fd_pr__cap_mim_m3_1"

# switch: (from, to, gate), as in mamcp_core
SWITCHES = {"s1": ("vin", "n1", "k1"), "s2": ("n1", "n2", "k2"), "s3": ("n2", "n3", "k3"), "s4": ("n3", "vout", "k4")}
STAGES = {"n1": ("b1", "k1"), "n2": ("b2", "k2"), "n3": ("b3", "k3")}
PLATES = ("b1", "b2", "b3")
DRIVER_SUPPLY, DRIVER_RAIL, DRIVER_GROUND, HEADER_GATE = "vin", "vind", "vss", "hg"

SETTLED_VOLTS = 5e-3
SETTLED_AMPS = 3e-6
SETTLED_CLOCK = 5e-3
AVERAGE_SECONDS = 1e-6
RAMP_SECONDS = 1e-6
STEP_VOLTS = 40e-3
LOW_SHARE = 0.8

Element = namedtuple("Element", "name nodes model params")


class BenchError(RuntimeError):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing before it: {line!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [words of each line])} of every subcircuit in a netlist, names and nets in lower case."""
    found, body = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            body = []
            found[words[1]] = ([word for word in words[2:] if "=" not in word], body)
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return found


def element(words):
    """One element line as (name, nodes, model, params); a capacitor's model is None and its value is param c."""
    name = words[0]
    if name[0] == "c":
        if len(words) != 4:
            raise BenchError(f"cannot read capacitor {' '.join(words)!r}")
        return Element(name, words[1:3], None, {"c": spice_number(words[3])})
    if name[0] != "x":
        raise BenchError(f"cannot read element {' '.join(words)!r}")
    keys = [index for index, word in enumerate(words) if "=" in word]
    end = keys[0] if keys else len(words)
    if end < 3:
        raise BenchError(f"cannot read instance {' '.join(words)!r}")
    params = dict(word.split("=", 1) for word in words[end:])
    return Element(name, words[1:end - 1], words[end - 1], params)


def flatten(text, cell):
    """The elements of a cell with its own subcircuits expanded, inner nets named INSTANCE_NET as Magic does."""
    cells = subcircuits(text)
    if cell not in cells:
        raise BenchError(f"the netlist has no subcircuit {cell}")

    def expand(name, nets, prefix):
        ports, body = cells[name]
        if len(ports) != len(nets):
            raise BenchError(f"{prefix or name}: {len(nets)} nets for the {len(ports)} ports of {name}")
        mapping = dict(zip(ports, nets))

        def rename(net):
            return net if net == "0" else mapping.get(net, prefix + net)

        for words in body:
            part = element(words)
            nodes = [rename(node) for node in part.nodes]
            if part.model in cells:
                yield from expand(part.model, nodes, f"{prefix}{part.name}_")
            else:
                yield part._replace(name=prefix + part.name, nodes=nodes)

    return list(expand(cell, cells[cell][0], ""))


def mim_sizes(elements):
    """The distinct (w, l) of the MIM units, in um."""
    return sorted({(spice_number(part.params["w"]), spice_number(part.params["l"]))
                   for part in elements if part.model == MIM})


def capacitors(elements, unit_farads):
    """[(net, net, farads)] of the wiring capacitors and MIM units, a unit valued by unit_farads[(w, l)]."""
    found = []
    for part in elements:
        if part.model is None:
            found.append((*part.nodes, part.params["c"]))
        elif part.model == MIM:
            if len(part.nodes) != 2:
                raise BenchError(f"{part.name}: a MIM unit has two plates")
            size = (spice_number(part.params["w"]), spice_number(part.params["l"]))
            if size not in unit_farads:
                raise BenchError(f"{part.name}: no capacitance for a {size[0]:g} x {size[1]:g} um unit")
            found.append((*part.nodes, unit_farads[size] * spice_number(part.params.get("m", "1"))))
    return found


def capacitance(capacitors, net, to=None, without=()):
    """Capacitance on net, only that to the net to if given, leaving out that to the nets in without."""
    others = [(second if first == net else first, value) for first, second, value in capacitors
              if net in (first, second) and first != second]
    if not others:
        raise BenchError(f"no capacitor on net {net}")
    if to is not None and to not in {other for other, _ in others}:
        raise BenchError(f"no capacitor between {net} and {to}")
    return sum(value for other, value in others if (to is None or other == to) and other not in without)


def fill(template, **fields):
    """The template with each @NAME@ replaced; a field left unfilled is an error."""
    text = template
    for name, value in fields.items():
        text = text.replace(f"@{name.upper()}@", str(value))
    if left := sorted(set(re.findall(r"@[A-Z_]+@", text))):
        raise BenchError(f"fields left unfilled: {', '.join(left)}")
    return text


def simulate(name, folder, **fields):
    """Fill in benches/model_NAME.sp, run it in folder, and return the vectors of the raw file that it writes."""
    deck, log, raw = folder / f"model_{name}.sp", folder / f"model_{name}.log", folder / f"{name}.raw"
    deck.write_text(fill((BENCHES / f"model_{name}.sp").read_text(), **fields))
    raw.unlink(missing_ok=True)
    print(f"simulating {deck.name}", flush=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failure = re.search(r"^.*(error|aborted|timestep too small|not found|cannot).*$", text, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit code {result.returncode}"
        raise BenchError(f"{deck.name} failed ({reason}); see {log}")
    print(f"{deck.name} took {time.monotonic() - start:.0f} s", flush=True)
    return rawfile.read(raw)


def unit_capacitance(folder, header, sizes, vdd):
    """{(w, l): farads} of each MIM unit size at the corner, from the current into a ramped unit."""
    units = "\n".join(f"vu{index} u{index} 0 pwl(0 0 {RAMP_SECONDS:g} {{vdd}})\n"
                      f"xu{index} u{index} 0 {MIM} w={w:g} l={l:g}" for index, (w, l) in enumerate(sizes))
    saves = " ".join(f"i(vu{index})" for index in range(len(sizes)))
    vectors = simulate("caps", folder, header=header, units=units, saves=saves)
    time_ = vectors["time"]
    found = {}
    for index, size in enumerate(sizes):
        current = -measure.mean(time_, vectors[f"i(vu{index})"], 0.2 * RAMP_SECONDS, 0.8 * RAMP_SECONDS)
        found[size] = current * RAMP_SECONDS / vdd
        if not found[size] > 0:
            raise BenchError(f"the {size[0]:g} x {size[1]:g} um unit reads {found[size]:g} F")
    return found


def last_periods(time_, clock, vdd):
    """Rising edges of a plate phase and the number of whole periods in the averaging window."""
    edges = measure.rising_edges(time_, clock, vdd / 2)
    if edges.size < 3:
        raise BenchError("the plate phase P1 never switched")
    return edges, max(1, int(AVERAGE_SECONDS / np.median(np.diff(edges[-20:]))))


def clock(folder, header, netlist, vdd, vout_guess, supply=None):
    """Pump clock, input current of the bias, oscillator, clock divider and comparator, and the VOUT divider's
    conductance, with the blocks on vdd or on the given supply."""
    supply = vdd if supply is None else supply
    vectors = simulate("clock", folder, header=header, netlist=netlist, vout0=f"{vout_guess:.4g}",
                       supply=f"{supply:.6g}")
    time_ = vectors["time"]
    edges, periods = last_periods(time_, vectors["v(p1)"], supply)
    static = vectors["i(vbias)"] + vectors["i(vosc)"] + vectors["i(vpg)"] + vectors["i(vdiv)"]
    try:
        static_amps, _ = measure.settled_mean(time_, static, edges, edges[-1], periods, SETTLED_AMPS)
    except measure.MeasureError as error:
        raise BenchError(f"static current: {error}") from error
    first, begin, end = edges[-2 * periods - 1], edges[-periods - 1], edges[-1]
    clock_hz = periods / (end - begin)
    if abs((begin - first) / (end - begin) - 1) > SETTLED_CLOCK:
        raise BenchError(f"clock not settled: {periods} periods took {(begin - first) * 1e9:.1f} ns, "
                         f"then {(end - begin) * 1e9:.1f} ns")
    divider = -measure.mean(time_, vectors["i(vout)"], begin, end) / vout_guess
    return clock_hz, static_amps, divider


def gate_windows(time_, vectors, begin, end, periods):
    """For each switch: its kicked source-gate voltage, the mean level of its TO node while on, and its duty.

    The switch counts as on while its source-gate voltage is above half its kicked level.
    """
    grid = np.linspace(begin, end, 400 * periods + 1)
    found = {}
    for switch, (source, drain, gate) in SWITCHES.items():
        drive = np.interp(grid, time_, vectors[f"v({node(source)})"] - vectors[f"v({node(gate)})"])
        high = drive > 0.5 * drive.max()
        kicked = np.median(drive[high])
        on = drive > 0.5 * kicked
        if kicked <= 0 or not on.any():
            raise BenchError(f"{switch} is never kicked on")
        level = np.interp(grid, time_, vectors[f"v({node(drain)})"])[on].mean()
        found[switch] = (kicked, level, on.mean())
    return found


def node(net):
    """The name of a core net in the benches, the ports being the board's own nodes."""
    return net if net in ("vin", "vout") else f"xtop.xcore.{net}"


def no_load(folder, header, netlist, vdd, clock_hz):
    """Input current of the phase generator and core at no load, and the switch windows, once settled."""
    vectors = simulate("noload", folder, header=header, netlist=netlist, root=ROOT, period=f"{0.5 / clock_hz:.6g}")
    time_ = vectors["time"]
    edges, periods = last_periods(time_, vectors["v(xtop.p1)"], vdd)
    try:
        vout, _ = measure.settled_mean(time_, vectors["v(vout)"], edges, edges[-1], periods, SETTLED_VOLTS)
        current, _ = measure.settled_mean(time_, -vectors["i(vsrc)"], edges, edges[-1], periods, SETTLED_AMPS)
    except measure.MeasureError as error:
        raise BenchError(f"no-load run: {error}") from error
    windows = gate_windows(time_, vectors, edges[-periods - 1], edges[-1], periods)
    return current, vout, windows


def channel(elements, first, second, gate=None):
    """The devices whose channel runs between first and second, under the given gate if one is named."""
    found = [part for part in elements if part.model not in (None, MIM) and len(part.nodes) == 4
             and {part.nodes[0], part.nodes[2]} == {first, second} and gate in (None, part.nodes[1])]
    if not found:
        raise BenchError(f"no device between {first} and {second}" + (f" under gate {gate}" if gate else ""))
    return found


def copies(devices, group, rename):
    """Instance lines of the devices on the group's own nets, VSS becoming ground."""
    lines = []
    for part in devices:
        nodes = " ".join(rename.get(net, "0" if net == "vss" else net) for net in part.nodes)
        params = " ".join(f"{key}={value}" for key, value in part.params.items())
        lines.append(f"x{group}_{part.name} {nodes} {part.model} {params}")
    return lines


def probe(group, high, gate, devices, rename):
    """A device group whose terminal d sits at high plus delta, with its gate at the given level."""
    return [f"* {group}",
            f"vh_{group} h_{group} 0 {high:.6g}",
            f"e_{group} o_{group} h_{group} delta 0 1",
            f"vm_{group} o_{group} d_{group} 0",
            f"vg_{group} g_{group} 0 {gate:.6g}",
            *copies(devices, group, rename), ""]


def resistances(folder, header, elements, vdd, windows):
    """{group: ohms} of each switch at its kicked level and each plate driver's pull-up and pull-down.

    Every group is read at the corner's input (tag a) and at LOW_SHARE of it (tag b), with the switch levels, the
    kick and the drivers' supply and gate drive scaled alike.
    """
    native = channel(elements, DRIVER_SUPPLY, DRIVER_RAIL, gate=HEADER_GATE)
    drivers = {}
    for plate in PLATES:
        up, down = channel(elements, plate, DRIVER_RAIL), channel(elements, plate, DRIVER_GROUND)
        drives = {part.nodes[1] for part in up + down}
        if len(drives) != 1:
            raise BenchError(f"the driver of {plate} has gates on {', '.join(sorted(drives))}")
        drivers[plate] = (up, down, drives.pop())

    groups, names = [], []
    for tag, share in (("a", 1.0), ("b", LOW_SHARE)):
        # hold each switch at its kicked gate level, its well on TO
        for switch, (source, drain, gate) in SWITCHES.items():
            kicked, level, _ = windows[switch]
            name = f"{switch}{tag}"
            groups += probe(name, share * level, share * (level - kicked), channel(elements, source, drain, gate),
                            {source: f"d_{name}", drain: f"h_{name}", gate: f"g_{name}"})
            names.append(name)

        # add the plate drivers, each pull-up through its own copy of the header with its gate at 2 VIN
        for plate, (up, down, drive) in drivers.items():
            name = f"{plate}u{tag}"
            groups += [f"vhg_{name} hg_{name} 0 {2 * share * vdd:.6g}"]
            groups += probe(name, share * vdd, 0, up + native, {DRIVER_SUPPLY: f"h_{name}", DRIVER_RAIL: f"r_{name}",
                                                                plate: f"d_{name}", drive: f"g_{name}",
                                                                HEADER_GATE: f"hg_{name}"})
            names.append(name)
            name = f"{plate}d{tag}"
            groups += probe(name, 0, share * vdd, down, {plate: f"d_{name}", drive: f"g_{name}"})
            names.append(name)

    # step every group by 40 mV and read its conductance
    vectors = simulate("switch", folder, header=header, groups="\n".join(groups),
                       saves=" ".join(f"i(vm_{name})" for name in names))
    found = {}
    for name in names:
        current = vectors[f"i(vm_{name})"]
        if current.size != 2:
            raise BenchError(f"the on-resistance sweep has {current.size} points, not 2")
        found[name] = STEP_VOLTS / (current[1] - current[0])
        if not found[name] > 0:
            raise BenchError(f"{name} reads {found[name]:g} ohm")
    return found


def threshold(vdd, ohms):
    """Input at which the summed switch and driver resistance, going as 1 / (VIN - threshold), would diverge."""
    high, low = (sum(value for name, value in ohms.items() if name.endswith(tag)) for tag in "ab")
    if not low > high:
        raise BenchError(f"the switches and drivers read {low:.0f} ohm at the lower input, not more than {high:.0f}")
    return (low * LOW_SHARE * vdd - high * vdd) / (low - high)


def whole_circuit(folder, header, netlist, vdd, iload):
    """The pump bench's figures from a run of the whole circuit."""
    vectors = simulate("pump", folder, header=header, netlist=netlist, root=ROOT)
    try:
        return pump_post.figures(vectors, vdd, iload)
    except measure.MeasureError as error:
        raise BenchError(f"whole circuit: {error}") from error


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = spice_number(os.environ["SIGNOFF_VDD"])
        iload = spice_number(os.environ.get("SIGNOFF_ILOAD", "0"))
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except (KeyError, measure.MeasureError) as error:
        print(f"model bench needs signoff's environment: {error}")
        return 1
    print(f"model bench at {corner}, {vdd:g} V, {iload * 1e6:g} uA, in {folder}", flush=True)

    try:
        # read the capacitances from the netlist
        core = flatten(Path(netlist).read_text(), "mamcp_core")
        units = unit_capacitance(folder, header, mim_sizes(core), vdd)
        caps = capacitors(core, units)
        fly = [capacitance(caps, stage, to=plate) for stage, (plate, _) in STAGES.items()]
        # The gate of the switch that charges a stage follows that stage through its keeper while the stage swings,
        # so the gate's boost capacitor, tied to a steady line then, is part of the stage's stray.
        top = [capacitance(caps, stage, without=(plate, gate)) + capacitance(caps, gate, without=(stage,))
               for stage, (plate, gate) in STAGES.items()]
        output = capacitance(caps, "vout", without=("k4",)) + capacitance(caps, "k4", without=("vout",))
        plates = [capacitance(caps, plate, without=(stage,)) for stage, (plate, _) in STAGES.items()]
        # Hold the clock runs' VOUT near the no-load level that the strays leave.
        no_load_guess = vdd * (1 + model.STAGES * np.mean(fly) / (np.mean(fly) + np.mean(top)))

        # run the blocks
        clock_hz, static_amps, divider = clock(folder, header, netlist, vdd, no_load_guess)
        low_clock_hz, _, _ = clock(folder, header, netlist, vdd, LOW_SHARE * no_load_guess, LOW_SHARE * vdd)
        overhead, vout_no_load, windows = no_load(folder, header, netlist, vdd, clock_hz)
        ohms = resistances(folder, header, core, vdd, windows)

        parameters = model.Parameters(
            clock_hz=clock_hz, clock_hz_per_volt=(clock_hz - low_clock_hz) / ((1 - LOW_SHARE) * vdd),
            fly_farads=float(np.mean(fly)), top_farads=float(np.mean(top)),
            output_farads=OUTPUT_FARADS + output,
            switch_ohms=sum(ohms[f"{switch}a"] for switch in SWITCHES),
            driver_ohms=sum(ohms[f"{plate}ua"] + ohms[f"{plate}da"] for plate in PLATES),
            switch_duty=float(np.mean([duty for _, _, duty in windows.values()])), output_duty=windows["s4"][2],
            reference_volts=vdd, threshold_volts=threshold(vdd, ohms),
            overhead_farads=overhead / (vdd * clock_hz), static_amps=static_amps, divider_siemens=divider)
        model.save(parameters, folder / PARAMETERS)
        print(f"wrote {folder / PARAMETERS}", flush=True)

        # run the whole circuit
        transistors = whole_circuit(folder, header, netlist, vdd, iload)
    except (OSError, ValueError, BenchError) as error:
        print(f"model bench failed: {error}")
        return 1

    vout = float(model.vout(parameters, vdd, iload))
    figures = {
        "vout_err_pct": 100 * abs(vout - transistors["vout_mean_v"]) / transistors["vout_mean_v"],
        "ripple_mv": 1e3 * float(model.ripple(parameters, vdd, iload)),
        "vout_model_v": vout,
        "vout_transistors_v": transistors["vout_mean_v"],
        "vout_no_load_model_v": float(model.vout(parameters, vdd, 0)),
        "vout_no_load_transistors_v": vout_no_load,
        "efficiency_model_pct": 100 * float(model.efficiency(parameters, vdd, iload)) if iload > 0 else 0.0,
        "efficiency_transistors_pct": transistors.get("efficiency_pct", 0.0),
        "iin_model_ua": 1e6 * float(model.input_current(parameters, vdd, iload)),
        "iin_transistors_ua": transistors["iin_ua"],
        "ripple_transistors_mv": transistors["ripple_mv"],
        "clock_mhz": clock_hz / 1e6,
        "clock_low_mhz": low_clock_hz / 1e6,
        "fly_pf": parameters.fly_farads * 1e12,
        "top_stray_pf": parameters.top_farads * 1e12,
        "plate_stray_pf": float(np.mean(plates)) * 1e12,
        "output_pf": parameters.output_farads * 1e12,
        "alpha": model.alpha(parameters),
        "slow_ohms": model.slow_ohms(parameters, vdd),
        "fast_ohms": model.fast_ohms(parameters, vdd),
        "threshold_v": parameters.threshold_volts,
        "switch_ohms": parameters.switch_ohms,
        "driver_ohms": parameters.driver_ohms,
        "switch_duty_pct": 100 * parameters.switch_duty,
        "output_duty_pct": 100 * parameters.output_duty,
        "overhead_pf": parameters.overhead_farads * 1e12,
        "static_ua": static_amps * 1e6,
        "divider_us": divider * 1e6,
    }
    for switch, (kicked, _, _) in windows.items():
        figures[f"kick_{switch}_v"] = kicked
        figures[f"ron_{switch}_ohms"] = ohms[f"{switch}a"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
