"""Datasheet plots from signoff sim runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from mamcp import measure, rawfile  # noqa: E402


def wake_plot(folder, output):
    """VOUT and PG from PD falling, as the wake bench saw them."""
    vectors = rawfile.read(folder / "wake.raw")
    time = vectors["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time, vectors["v(vout)"], label="VOUT")
    axis.plot(time, vectors["v(pg)"], label="PG")
    axis.plot(time, vectors["v(pd)"], label="PD", linestyle=":")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def ripple_plot(folder, output, periods=3):
    """VOUT over the last whole periods of the pump bench, with the plate phase P1."""
    vectors = rawfile.read(folder / "pump.raw")
    time, vout, phase = vectors["time"], vectors["v(vout)"], vectors["v(xtop.p1)"]
    edges = measure.rising_edges(time, phase, phase.max() / 2)
    begin, end = edges[-periods - 1], edges[-1]
    keep = (time >= begin) & (time <= end)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 3.5), sharex=True, height_ratios=[2, 1])
    upper.plot((time[keep] - begin) * 1e9, vout[keep] * 1e3)
    upper.set_ylabel("VOUT (mV)")
    upper.grid(alpha=0.3)
    lower.plot((time[keep] - begin) * 1e9, phase[keep])
    lower.set_ylabel("P1 (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["wake", "ripple"])
    parser.add_argument("folder", type=Path, help="the run folder of one bench point")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    print(f"plotting {arguments.kind} from {arguments.folder}")
    try:
        (wake_plot if arguments.kind == "wake" else ripple_plot)(arguments.folder, arguments.output)
    except (OSError, rawfile.RawError, measure.MeasureError) as error:
        print(f"plot failed: {error}")
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
