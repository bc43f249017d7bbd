"""Load and input sweeps of the averaged model."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from mamcp import model  # noqa: E402
from mamcp.model_bench import PARAMETERS  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LOADS = np.linspace(0, 200e-6, 41)
INPUTS = np.linspace(0.8, 1.1, 7)
MAIN_INPUT, MAIN_LOAD = 1.0, 100e-6
RUNS = Path("build/signoff/mamcp/spec/model")
TABLE = Path("build/sweeps/model_sweeps.csv")
FIGURES = Path("doc")

# quantity: (file, axis label, scale, the specification's bound)
QUANTITIES = {
    "vout": ("model_vout.png", "VOUT (V)", 1, 2.7),
    "efficiency": ("model_efficiency.png", "efficiency (%)", 100, 45),
    "ripple": ("model_ripple.png", "ripple (mV)", 1e3, 80),
}


class SweepError(RuntimeError):
    pass


def parameters_at(folders, corner):
    """The parameters that the model bench wrote at one corner, in one of its run folders."""
    found = sorted(path for folder in folders for path in folder.glob(f"{corner}_*/{PARAMETERS}"))
    if len(found) != 1:
        raise SweepError(f"{len(found)} parameter files for {corner} under {', '.join(map(str, folders))}, "
                         "one wanted")
    print(f"reading {found[0]}", flush=True)
    return model.load(found[0])


def figure_of(quantity, parameters, vin, iload):
    """One of the model's figures, left out (nan) where its VOUT is not above the input.

    There the pump has collapsed, which a linear output resistance cannot describe.
    """
    value = getattr(model, quantity)(parameters, vin, iload)
    return np.where(model.vout(parameters, vin, iload) > np.asarray(vin, float), value, np.nan)


def points(parameters):
    """Every (input, load) point of the sweep with the model's figures."""
    vin, iload = (grid.ravel() for grid in np.meshgrid(INPUTS, LOADS, indexing="ij"))
    return {"vin_v": vin, "iload_ua": iload * 1e6, "vout_v": figure_of("vout", parameters, vin, iload),
            "efficiency_pct": 100 * figure_of("efficiency", parameters, vin, iload),
            "ripple_mv": 1e3 * figure_of("ripple", parameters, vin, iload),
            "iin_ua": 1e6 * figure_of("input_current", parameters, vin, iload)}


def write_table(results, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        names = list(next(iter(results.values())))
        writer.writerow(["corner", *names])
        for corner, columns in results.items():
            for row in zip(*(columns[name] for name in names)):
                writer.writerow([corner, *(f"{value:.6g}" for value in row)])
    print(f"wrote {path}", flush=True)


def plot(quantity, parameters_by_corner, path):
    """The quantity against load at the main input, and against input at the main load, one line a corner."""
    _, label, scale, bound = QUANTITIES[quantity]
    figure, (by_load, by_input) = plt.subplots(1, 2, figsize=(6, 4), sharey=True)
    for corner, parameters in parameters_by_corner.items():
        by_load.plot(LOADS * 1e6, scale * figure_of(quantity, parameters, MAIN_INPUT, LOADS), label=corner)
        inputs = np.linspace(INPUTS[0], INPUTS[-1], 61)
        by_input.plot(inputs, scale * figure_of(quantity, parameters, inputs, MAIN_LOAD), label=corner)
    for axis in (by_load, by_input):
        axis.axhline(bound, color="grey", linestyle=":")
        axis.grid(alpha=0.3)
    by_load.set_xlabel(f"load (uA), {MAIN_INPUT:g} V input")
    by_input.set_xlabel(f"input (V), {MAIN_LOAD * 1e6:g} uA load")
    by_load.set_ylabel(label)
    by_load.legend()
    references = sorted({f"{parameters.reference_volts:g}" for parameters in parameters_by_corner.values()})
    figure.suptitle(f"averaged model, parameters from each corner's block runs at {', '.join(references)} V",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", type=Path, default=[RUNS], help="the model bench's run folders")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--figures", type=Path, default=FIGURES)
    arguments = parser.parse_args()
    try:
        parameters_by_corner = {corner: parameters_at(arguments.runs, corner) for corner in CORNERS}
    except (OSError, ValueError, SweepError) as error:
        print(f"sweeps failed: {error}")
        return 1

    # sweep each corner
    results = {}
    for corner, parameters in parameters_by_corner.items():
        print(f"sweeping {corner}: 0 to {LOADS[-1] * 1e6:g} uA and {INPUTS[0]:g} to {INPUTS[-1]:g} V", flush=True)
        results[corner] = points(parameters)
        print(f"{corner}: {float(model.vout(parameters, MAIN_INPUT, MAIN_LOAD)):.3f} V, "
              f"{100 * float(model.efficiency(parameters, MAIN_INPUT, MAIN_LOAD)):.1f} % and "
              f"{1e3 * float(model.ripple(parameters, MAIN_INPUT, MAIN_LOAD)):.1f} mV at "
              f"{MAIN_INPUT:g} V, {MAIN_LOAD * 1e6:g} uA", flush=True)

    # write the points and draw them
    write_table(results, arguments.table)
    arguments.figures.mkdir(parents=True, exist_ok=True)
    for quantity, (name, *_) in QUANTITIES.items():
        plot(quantity, parameters_by_corner, arguments.figures / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
