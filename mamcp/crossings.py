"""Run the benches of every built row at the crossing corners and write the record."""

import argparse
import json
import os
import subprocess
import textwrap
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

CONFIG = "crossings/crossings.toml"
CORNERS = ("ss_hot", "ss_hot_swap", "ff_cold", "ff_cold_swap")
BENCHES = ("pump", "wake", "powerup", "stress", "rewake", "pgth", "pd", "bias", "phase", "ctrl")
RECORD = Path("doc/crossings.rst")
HEADER = """Crossings
=========

The benches of every built row were run once at the crossings of process, supply and temperature that the
specification's ranges allow, with each resistor and capacitor pairing. This file is written by ``make crossings``
(``python3 -m mamcp.crossings``), which runs ``signoff sim {config} BENCH --corner CORNER`` for each bench and
corner below. It copies the figures that each run printed, and the rows of signoff's row table, met or not. Row f
is named at typical only, so its entries here are figures and not misses of the specification. A row that a point
left unmeasured has its reason in the printed figures. A run of some benches or corners only (``--bench``,
``--corner``) takes every other point from its last run in ``build/crossings``, and ``--record`` runs nothing and
writes the record from the last runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Input
     - Temperature
     - Resistors
     - MIM capacitors
   * - ss_hot
     - ss
     - 0.9 V
     - 70 C
     - high
     - low
   * - ss_hot_swap
     - ss
     - 0.9 V
     - 70 C
     - low
     - high
   * - ff_cold
     - ff
     - 1.1 V
     - 0 C
     - low
     - high
   * - ff_cold_swap
     - ff
     - 1.1 V
     - 0 C
     - high
     - low

A row that names its own input (for example the function row at 0.9, 1.0 and 1.1 V) is run at those inputs with the
crossing's process, temperature and passives.
"""


class CrossingError(RuntimeError):
    pass


def rows(table):
    """The data rows of signoff's table.md as lists of cells."""
    lines = [line for line in table.splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[1].startswith("|---"):
        raise CrossingError("the row table has no header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    wanted = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    if any(name not in header for name in wanted):
        raise CrossingError(f"the row table lacks one of {wanted}")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise CrossingError(f"cannot read the table line {line!r}")
        found.append([cells[header.index(name)] for name in wanted])
    return found


def outcome(build, bench, corner):
    """The file that holds one point's printed figures and rows."""
    return build / f"{bench}_{corner}" / "outcome.json"


def run(bench, corner, build, cores):
    """One signoff sim run: the figure lines it printed and its row table's rows, or why it gave none."""
    folder = build / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder),
               "-j", str(cores)]
    print(f"running {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(f"finished {bench} at {corner}", flush=True)
    printed = [line for line in result.stdout.splitlines() if line.startswith((f"{bench} {corner} ", f"{bench} {corner}:"))]
    table = folder / "spec" / "table.md"
    # A missed row also ends signoff sim with a non-zero code, so the row table is read whenever there is one;
    # a point that crashed or timed out shows as a row that was not measured, and its printed line says why.
    if not table.is_file():
        last = (result.stdout + result.stderr).strip().splitlines()
        found = [[f"{bench} bench", "", "", "", corner, f"run failed: {last[-1] if last else 'no output'}"]]
    else:
        try:
            found = rows(table.read_text())
        except CrossingError as error:
            found = [[f"{bench} bench", "", "", "", corner, f"row table unread: {error}"]]
        if result.returncode != 0 and all(row[5].startswith("met") for row in found):
            last = (result.stdout + result.stderr).strip().splitlines()
            found.append([f"{bench} bench", "", "", "", corner,
                          f"run failed with every row met: {last[-1] if last else 'no output'}"])
    folder.mkdir(parents=True, exist_ok=True)
    outcome(build, bench, corner).write_text(json.dumps({"printed": printed, "rows": found}))
    return printed, found


def stored(bench, corner, build):
    """The outcome of an earlier run of this bench and corner, or a row that says there is none."""
    path = outcome(build, bench, corner)
    if not path.is_file():
        return [], [[f"{bench} bench", "", "", "", corner, "run failed: not run yet"]]
    saved = json.loads(path.read_text())
    return saved["printed"], saved["rows"]


def record(results, runs=None):
    """The RST record of every row and every printed figure, with a paragraph naming the runs if given."""
    lines = [HEADER.format(config=CONFIG)]
    if runs:
        lines += [textwrap.fill(runs, 116), ""]
    lines += ["Rows", "----", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Row", "     - Limit", "     - Figure", "     - Where", "     - Status"]
    for bench, (_, found) in results:
        for row, limit, worst, unit, where, status in found:
            lines += [f"   * - ``{bench}``", f"     - {row}", f"     - {limit} {unit}".rstrip(),
                      f"     - {worst} {unit}".rstrip(), f"     - {where}", f"     - {status}"]
    lines += ["", "Printed figures", "---------------", "", "Each line is one run, as ``signoff sim`` printed it.", "",
              "::", ""]
    for _, (printed, _) in results:
        lines += [f"   {line}" for line in printed]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=BENCHES, help="run only these benches")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="run only these corners")
    parser.add_argument("--build", type=Path, default=Path("build/crossings"))
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once")
    parser.add_argument("--cores", type=int, help="cores for each run (default: the machine's cores over --jobs)")
    parser.add_argument("--record", action="store_true", help="run nothing, and write the record from the last runs")
    parser.add_argument("--runs", help="a sentence naming the runs, written under the record's header")
    parser.add_argument("--partial", action="store_true",
                        help="leave out of the record every point that has no run in the build folder")
    options = parser.parse_args(arguments)
    cores = options.cores or max(1, len(os.sched_getaffinity(0)) // options.jobs)

    # Run the chosen points, and take every other point from its last run, so that the record stays whole.
    chosen = [] if options.record else [(bench, corner) for bench in options.bench or BENCHES
                                        for corner in options.corner or CORNERS]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        fresh = dict(zip(chosen, pool.map(lambda point: run(*point, options.build, cores), chosen)))
    points = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    if options.partial:
        points = [(bench, corner) for bench, corner in points
                  if (bench, corner) in fresh or outcome(options.build, bench, corner).is_file()]
    results = [(bench, fresh.get((bench, corner)) or stored(bench, corner, options.build)) for bench, corner in points]
    RECORD.write_text(record(results, options.runs))
    print(f"wrote {RECORD}")
    failed = [row for _, (_, found) in results for row in found if row[5].startswith(("run failed", "row table unread"))]
    unfinished = [line for _, (printed, _) in results for line in printed if "had not finished" in line]
    missed = [row for _, (_, found) in results for row in found if not row[5].startswith(("met", "run failed", "row table"))]
    print(f"{len(failed)} runs failed, {len(unfinished)} points timed out, {len(missed)} rows missed or not measured")
    return 1 if failed or unfinished else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
