"""Estimated strays of the schematic core against the extracted core's wiring capacitance."""

import re
import sys
from collections import defaultdict
from pathlib import Path

from mamcp.measure import spice_number

PREFIX = "xtop.xcore."


class StrayError(ValueError):
    pass


def estimates(text):
    """{net: farads} from the capacitors of the schematic-only include, each from a core net to ground."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) != 4 or fields[2] != "0" or not fields[1].lower().startswith(PREFIX):
            raise StrayError(f"not a stray to ground: {line!r}")
        found[fields[1].lower()[len(PREFIX):]] = spice_number(fields[3])
    if not found:
        raise StrayError("no estimated strays found")
    return found


def extracted(text, ground="vss"):
    """{net: (farads to ground, farads in all)} from the wiring capacitors of an extracted netlist."""
    to_ground, in_all = defaultdict(float), defaultdict(float)
    wiring = 0
    for line in text.splitlines():
        if not re.match(r"C\S*\s", line):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise StrayError(f"cannot read {line!r}")
        first, second, value = fields[1].lower(), fields[2].lower(), spice_number(fields[3])
        wiring += 1
        for net, other in ((first, second), (second, first)):
            in_all[net] += value
            if other == ground:
                to_ground[net] += value
    if not wiring:
        raise StrayError("the netlist has no wiring capacitors")
    return {net: (to_ground[net], in_all[net]) for net in in_all}


def table(estimated, found):
    """An RST list-table of the estimates beside the extracted values, in fF."""
    rows = [".. list-table::", "   :header-rows: 1", "",
            "   * - Net", "     - Estimate", "     - Extracted, to VSS", "     - Extracted, in all"]
    for net, value in estimated.items():
        if net not in found:
            raise StrayError(f"net {net} is not in the extracted netlist")
        ground, total = found[net]
        rows += [f"   * - {net.upper()}", f"     - {value * 1e15:.0f} fF", f"     - {ground * 1e15:.1f} fF",
                 f"     - {total * 1e15:.1f} fF"]
    return "\n".join(rows) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m mamcp.strays EXTRACTED.spice ESTIMATES.inc")
        return 2
    netlist, include = (Path(name) for name in arguments)
    print(f"reading {netlist} and {include}", file=sys.stderr)
    try:
        print(table(estimates(include.read_text()), extracted(netlist.read_text())), end="")
    except (OSError, StrayError) as error:
        print(f"stray comparison failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
