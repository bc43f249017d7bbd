"""Well junctions of the pumped nets, from the drawn core."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from mamcp.kit import PROCESSES

GDS = Path("build/layout/mamcp_core.gds")
TOP = "mamcp_core"
INCLUDE = Path("benches/substrate.inc")
BEGIN = "* well junctions, begin"
END = "* well junctions, end"
PREFIX = "xtop.xcore."
MODEL = "sky130_fd_pr__model__parasitic__diode_ps2nw"

# pumped nets with n-wells on them; the header gate HG may not be drawn yet
NETS = ("N1", "N2", "N3", "VOUT", "VH", "HG")
OPTIONAL = {"HG"}

# VOUT is a port of the core and a net of every bench's top level
TOP_LEVEL = {"VOUT": "vout"}

# The substrate PNP on each stage node carries the junction of a 5.17 um square well in its own model.
PNP_NETS = {"N1", "N2", "N3", "VOUT"}
PNP_WELL = (5.17 * 5.17, 4 * 5.17)

# the combined library's n-well junction density at each process, the key that tells the corners apart
KEY = "sw_nw_pw_cj"

FLATTEN = """gds read {gds}
load {top}
flatten wells_flat
load wells_flat
extract all
quit -noprompt
"""


class WellError(ValueError):
    pass


def well_class(tech_text):
    """Index of the n-well among the resistance classes of the default extraction style, and their count."""
    section = re.search(r"^extract\s*$(.*?)^end\s*$", tech_text, re.S | re.M)
    if not section:
        raise WellError("the tech file has no extract section")
    style = re.split(r"^\s*style\s", section[1], flags=re.M)
    if len(style) < 2:
        raise WellError("the extract section has no style")

    # take the resistance classes of the first block that the default variant () reads
    for part in re.split(r"^\s*variants\s+", style[1], flags=re.M)[1:]:
        names, _, body = part.partition("\n")
        classes = re.findall(r"^\s*resist\s+(\S+)", body, re.M)
        if classes and ("()" in names.split(",") or names.strip() == "*"):
            break
    else:
        raise WellError("no resistance classes found for the default variant")
    for index, types in enumerate(classes):
        if re.fullmatch(r"\(?nwell\)?/well", types):
            return index, len(classes)
    raise WellError("no resistance class holds nwell")


def node_wells(ext_text, index, count):
    """{net: (area um2, perimeter um)} of the n-well on each named node of a flat .ext file."""
    scale = re.search(r"^scale\s+\S+\s+\S+\s+(\S+)", ext_text, re.M)
    if not scale:
        raise WellError("the .ext file has no scale line")
    unit = float(scale[1]) * 1e-8
    classes = re.search(r"^resistclasses\s+(.*)$", ext_text, re.M)
    if not classes or len(classes[1].split()) != count:
        raise WellError(f"the .ext file does not list the {count} resistance classes of the tech file")
    found = {}
    for line in ext_text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "node":
            continue
        values = fields[7:]
        if len(values) != 2 * count:
            raise WellError(f"node {fields[1]} has {len(values)} area and perimeter fields, not {2 * count}")
        name = fields[1].strip('"')
        area, perimeter = int(values[2 * index]) * unit * unit, int(values[2 * index + 1]) * unit
        if area > 0:
            found[name] = (area, perimeter)
    if not found:
        raise WellError("no node holds any n-well")
    return found


def extract(gds, top):
    """Flatten the drawn cell in Magic and return its .ext text."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WellError("PDK_ROOT is not set")
    rcfile = Path(root, "sky130A/libs.tech/magic/sky130A.magicrc")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder, "flatten.tcl")
        script.write_text(FLATTEN.format(gds=Path(gds).resolve(), top=top))
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=folder,
                              capture_output=True, text=True, timeout=600)
        ext = Path(folder, "wells_flat.ext")
        if done.returncode != 0 or not ext.is_file():
            raise WellError(f"Magic did not extract {gds}: {done.stdout[-400:]}{done.stderr[-400:]}")
        return ext.read_text()


def parameter(text, name):
    """Value of a parameter in a kit file, with its corner factor taken as 1."""
    match = re.search(rf"^[.+]\s*(?:param\s+)?{name}\s*=\s*'?\{{?([^}}'\s;]+)", text, re.M | re.I)
    if not match:
        raise WellError(f"no {name} found")
    expression = match[1].replace("corner_factor", "1")
    if not re.fullmatch(r"[0-9eE.+\-*]+", expression):
        raise WellError(f"{name} is {match[1]!r}, which this script cannot read")
    return float(eval(expression))


def multipliers(root):
    """[(key, area multiplier, perimeter multiplier)] for every process of the kit, sorted by key."""
    table = []
    for process in PROCESSES:
        nonfet = Path(root, f"sky130A/libs.tech/ngspice/corners/{process}/nonfet.spice").read_text()
        fet = Path(root, f"sky130A/libs.tech/combined/continuous/parameters_fet_{process}.spice").read_text()
        table.append((parameter(fet, KEY), parameter(nonfet, f"{MODEL}__ajunction_mult"),
                      parameter(nonfet, f"{MODEL}__pjunction_mult"), process))
    table.sort()
    keys = [row[0] for row in table]
    if len(set(keys)) != len(keys):
        raise WellError(f"{KEY} does not tell the processes apart")
    return table


def choice(table, column):
    """A nested conditional that picks a column of the table by the key, splitting at the midpoints."""
    text = f"{table[-1][column]:.5g}"
    for low, high in reversed(list(zip(table, table[1:]))):
        text = f"{KEY} < {(low[0] + high[0]) / 2:.4g} ? {low[column]:.5g} : ({text})"
    return f"{{{text}}}"


def block(wells, table, gds):
    """The generated lines of the include."""
    lines = [BEGIN,
             f"* Written by python3 -m mamcp.wells from {gds}, whose n-well on each net Magic extracted flat.",
             "* The kit's multipliers come from each process's nonfet.spice, chosen by the combined library's "
             f"{KEY}.",
             "* " + ", ".join(f"{process} {key:.4g}" for key, _, _, process in table),
             f".param {MODEL}__ajunction_mult = {choice(table, 1)}",
             f".param {MODEL}__pjunction_mult = {choice(table, 2)}"]
    for net in NETS:
        if net not in wells:
            if net in OPTIONAL:
                continue
            raise WellError(f"the layout has no n-well on {net}")
        area, perimeter = wells[net]
        note = f"{area:.1f} um2 and {perimeter:.1f} um drawn"
        if net in PNP_NETS:
            area, perimeter = area - PNP_WELL[0], perimeter - PNP_WELL[1]
            note += ", less the PNP's well"
        if area <= 0 or perimeter <= 0:
            raise WellError(f"the well on {net} is smaller than the PNP's")
        lines += [f"* {net}: {note}",
                  f"dwell_{net.lower()} 0 {TOP_LEVEL.get(net, PREFIX + net.lower())} {MODEL} area={area:.2f} pj={perimeter:.2f}"]
    return lines + [END]


def rewrite(text, lines):
    """The include with its generated block replaced, or appended if it has none."""
    kept = text.splitlines()
    if BEGIN in kept:
        if END not in kept:
            raise WellError("the include has a begin marker without an end")
        first, last = kept.index(BEGIN), kept.index(END)
        kept = kept[:first] + lines + kept[last + 1:]
    else:
        kept = kept + [""] + lines
    return "\n".join(kept) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--include", default=str(INCLUDE))
    args = parser.parse_args(argv)
    try:
        root = os.environ.get("PDK_ROOT", "")
        index, count = well_class(Path(root, "sky130A/libs.tech/magic/sky130A.tech").read_text())
        print(f"extracting {args.gds} flat", flush=True)
        wells = node_wells(extract(args.gds, TOP), index, count)
        for net in NETS:
            if net in wells:
                print(f"  {net}: {wells[net][0]:.1f} um2, {wells[net][1]:.1f} um", flush=True)
        lines = block(wells, multipliers(root), args.gds)
        path = Path(args.include)
        path.write_text(rewrite(path.read_text(), lines))
    except (OSError, WellError, subprocess.TimeoutExpired) as error:
        print(f"wells: {error}")
        return 1
    print(f"wrote {args.include}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
