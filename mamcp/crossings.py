"""Run the benches of every built row at the crossing corners and write the record."""

import argparse
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

CONFIG = "crossings/crossings.toml"
CORNERS = ("ss_hot", "ss_hot_swap", "ff_cold", "ff_cold_swap")
BENCHES = ("bias", "phase", "pgth", "pd", "powerup", "rewake", "wake", "stress", "pump")
RECORD = Path("doc/crossings.rst")
HEADER = """Crossings
=========

The benches of every built row were run once at the crossings of process, supply and temperature that the
specification's ranges allow, with each resistor and capacitor pairing. This file is written by ``make crossings``
(``python3 -m mamcp.crossings``), which runs ``signoff sim {config} BENCH --corner CORNER`` for each bench and
corner below and copies the figures of signoff's row table, met or not.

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
    if len(lines) < 3 or not lines[1].startswith("|---"):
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


def run(bench, corner, build):
    """One signoff sim run; returns its row table's rows, or one row that says why it gave none."""
    folder = build / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    print(f"running {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(f"finished {bench} at {corner}", flush=True)
    table = folder / "spec" / "table.md"
    if result.returncode != 0 or not table.is_file():
        last = (result.stdout + result.stderr).strip().splitlines()
        return [[f"{bench} bench", "", "", "", corner, f"run failed: {last[-1] if last else 'no output'}"]]
    found = rows(table.read_text())
    if not found:
        return [[f"{bench} bench", "", "", "", corner, "no row was judged"]]
    return found


def record(results):
    """The RST record of every figure."""
    lines = [HEADER.format(config=CONFIG), ".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Row", "     - Limit", "     - Figure", "     - Where", "     - Status"]
    for bench, found in results:
        for row, limit, worst, unit, where, status in found:
            lines += [f"   * - ``{bench}``", f"     - {row}", f"     - {limit} {unit}".rstrip(),
                      f"     - {worst} {unit}".rstrip(), f"     - {where}", f"     - {status}"]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only these benches")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    parser.add_argument("--build", type=Path, default=Path("build/crossings"))
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs at once")
    options = parser.parse_args(arguments)
    points = [(bench, corner) for corner in options.corner or CORNERS for bench in options.bench or BENCHES]
    try:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            found = list(pool.map(lambda point: run(*point, options.build), points))
        results = [(bench, rows) for (bench, _), rows in zip(points, found)]
    except CrossingError as error:
        print(f"crossings failed: {error}")
        return 1
    RECORD.write_text(record(results))
    print(f"wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
