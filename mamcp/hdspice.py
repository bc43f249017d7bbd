"""Transistor netlist of a routed sky130_fd_sc_hd block."""

import os
import re
import sys
from pathlib import Path

from mamcp.measure import MeasureError, spice_number

PORTS = ("VIN", "VSS", "PD", "RDY", "CLK", "CMP", "RUN", "PG")
SUPPLIES = {"VPWR": "VIN", "VPB": "VIN", "VGND": "VSS", "VNB": "VSS"}
BACKSLASH = "\\"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?)"
DECLARATION = re.compile(r"(input|output|inout|wire)\s+(?:\[\s*\d+\s*:\s*\d+\s*\]\s*)?(.+)")
INSTANCE = re.compile(rf"([A-Za-z_][A-Za-z0-9_$]*)\s+({IDENTIFIER})\s*\((.*)\)")
CONNECTION = re.compile(rf"\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*({IDENTIFIER})?\s*\)")


class NetlistError(ValueError):
    pass


def kit_cells(text):
    """{cell: (pins, lines, devices)} from a SPICE library of .subckt blocks, each device as its joined fields."""
    cells = {}
    name = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if name is not None:
            lines.append(line)
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if name is None:
                raise NetlistError(f"kit line {number}: continuation outside a .subckt")
            last.extend(line.lstrip()[1:].split())
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None or len(fields) < 2:
                raise NetlistError(f"kit line {number}: unexpected .subckt")
            name, pins, lines, devices = fields[1], fields[2:], [line], []
            last = pins
        elif name is None:
            raise NetlistError(f"kit line {number}: cannot read {line.strip()!r}")
        elif keyword == ".ends":
            cells[name] = (pins, lines, devices)
            name = None
        elif keyword[0] in "xmrcdq":
            devices.append(fields)
            last = fields
        else:
            raise NetlistError(f"kit line {number}: cannot read {line.strip()!r}")
    if name is not None:
        raise NetlistError(f"kit .subckt {name} has no .ends")
    return cells


def needed(cells, used):
    """The cells in used and every kit cell that they instantiate, in order of first use."""
    found = []
    pending = list(used)
    while pending:
        cell = pending.pop(0)
        if cell in found:
            continue
        found.append(cell)
        for device in cells[cell][2]:
            model = [field for field in device if "=" not in field][-1]
            if device[0][0].lower() == "x" and model in cells:
                pending.append(model)
    return found


# Diffusion beside each gate, as the project's own cells estimate it
DIFFUSION_UM = 0.29
WIDTH = re.compile(r"w=([0-9.eE+-]+)u", re.IGNORECASE)


def with_junctions(lines):
    """A kit subcircuit's lines with drain and source areas and perimeters on each MOS that has none.

    The kit's cell netlists give only w and l, and ngspice takes missing junctions as zero. A device may run on
    over continuation lines, so the geometry goes on its last line.
    """
    statements = []
    for line in lines:
        if line.lstrip().startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    out = []
    for statement in statements:
        text = " ".join(statement)
        if text.split() and text.split()[0][0] in "xX" and "fet_" in text and "ad=" not in text.lower():
            match = WIDTH.search(text)
            if not match:
                raise NetlistError(f"no width in {text.strip()!r}")
            width = float(match.group(1)) * 1e-6
            area = f"{width * DIFFUSION_UM:.4g}"
            perimeter = f"{2 * (width + DIFFUSION_UM):.4g}"
            statement[-1] = f"{statement[-1].rstrip()} ad={area} as={area} pd={perimeter} ps={perimeter}"
        out += statement
    return out


def spef_loads(text):
    """{net: farads} of every net's total capacitance in a SPEF file."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    # The unit is a number and a farad word, such as 1 PF or 1 FF.
    if not unit or not unit.group(2).upper().endswith("F"):
        raise NetlistError("the SPEF file gives no capacitance unit")
    try:
        scale = spice_number(unit.group(1) + unit.group(2)[:-1])
    except MeasureError:
        raise NetlistError(f"cannot read the SPEF unit {unit.group(0)!r}") from None
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.MULTILINE))
    loads = {}
    for line in text.splitlines():
        if line.startswith("*D_NET"):
            fields = line.split()
            if len(fields) != 3:
                raise NetlistError(f"cannot read {line!r}")
            try:
                value = float(fields[2])
            except ValueError:
                raise NetlistError(f"cannot read {line!r}") from None
            net = names.get(fields[1], fields[1]).replace(BACKSLASH, "")
            loads[net] = value * scale
    if not loads:
        raise NetlistError("the SPEF file has no net")
    return loads


def statements(text):
    """(line number, statement) for each ';'-terminated statement and each endmodule."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", lambda match: "\n" * match.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found = []
    start, pending = 1, ""
    for number, line in enumerate(text.splitlines(), 1):
        if not pending.strip():
            start = number
        pending += line + "\n"
        while True:
            stripped = pending.strip()
            if stripped.startswith("endmodule"):
                found.append((start, "endmodule"))
                pending = stripped[len("endmodule"):] + "\n"
                continue
            # Split after a ';' outside escaped names, which end at white space
            split = re.match(r"((?:\\\S+\s|[^;\\])*);", pending)
            if not split:
                break
            found.append((start, " ".join(split.group(1).split())))
            pending = pending[split.end():]
            start = number
    if pending.strip():
        raise NetlistError(f"line {start}: statement without ';'")
    return found


def parse_verilog(text):
    """(module, ports, instances) of a flat structural module, instances as (cell, name, {pin: net or None})."""
    module, ports, instances = None, [], []
    ended = False
    for number, statement in statements(text):
        if ended:
            raise NetlistError(f"line {number}: text after endmodule")
        header = re.fullmatch(rf"module\s+({IDENTIFIER})\s*\(([^()]*)\)", statement)
        if header:
            if module is not None:
                raise NetlistError(f"line {number}: a second module")
            module = header.group(1)
            ports = [port.strip() for port in header.group(2).split(",") if port.strip()]
            continue
        if module is None:
            raise NetlistError(f"line {number}: cannot read {statement!r} outside a module")
        if statement == "endmodule":
            ended = True
            continue
        declaration = DECLARATION.fullmatch(statement)
        if declaration:
            names = [name.strip() for name in declaration.group(2).split(",")]
            if not all(re.fullmatch(IDENTIFIER, name) for name in names):
                raise NetlistError(f"line {number}: cannot read {statement!r}")
            continue
        instance = INSTANCE.fullmatch(statement)
        if instance:
            body = instance.group(3).strip()
            pins = {}
            for part in filter(None, (piece.strip() for piece in re.split(r",(?![^(]*\))", body))):
                connection = CONNECTION.fullmatch(part)
                if not connection:
                    raise NetlistError(f"line {number}: cannot read connection {part!r} of {instance.group(2)}")
                if connection.group(1) in pins:
                    raise NetlistError(f"line {number}: pin {connection.group(1)} of {instance.group(2)} twice")
                pins[connection.group(1)] = connection.group(2)
            instances.append((instance.group(1), instance.group(2), pins))
            continue
        raise NetlistError(f"line {number}: cannot read {statement!r}")
    if module is None or not ended:
        raise NetlistError("no complete module")
    return module, ports, instances


def unique(name, taken):
    """A SPICE name from name, new to taken without regard to case, since ngspice folds case."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip(BACKSLASH).rstrip())
    if not base or base[0].isdigit():
        base = "n" + base
    found, count = base, 1
    while found.lower() in taken:
        count += 1
        found = f"{base}_{count}"
    taken.add(found.lower())
    return found


def convert(verilog, kit, ports=PORTS, source="the routed netlist", spef=None):
    """SPICE text of the module in verilog with the kit cells that it uses, and a summary.

    With the routed SPEF text, each net carries its total wiring capacitance to VSS.
    """
    module, verilog_ports, instances = parse_verilog(verilog)
    cells = kit_cells(kit)

    # Map ports
    supplies = set(SUPPLIES.values())
    node = {}
    for port in verilog_ports:
        match = [name for name in ports if name.lower() == port.lstrip(BACKSLASH).lower() and name not in supplies]
        if not match or match[0] in node.values():
            raise NetlistError(f"port {port} of {module} has no place among {' '.join(ports)}")
        node[port] = match[0]
    missing = [name for name in ports if name not in supplies and name not in node.values()]
    if missing:
        raise NetlistError(f"{module} has no port for {' '.join(missing)}")

    # Check cells and pins
    skipped, kept = {}, []
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} of {name} is not in the kit's SPICE")
        kit_pins, _, devices = cells[cell]
        for pin in pins:
            if pin not in kit_pins:
                raise NetlistError(f"pin {pin} of {name} is not a pin of {cell}")
            if pin in SUPPLIES:
                raise NetlistError(f"supply pin {pin} of {name} is connected in the netlist")
        if devices:
            kept.append((cell, name, pins))
        else:
            skipped[cell] = skipped.get(cell, 0) + 1

    # Name nodes and instances
    taken = {name.lower() for name in ports}
    for _, _, pins in kept:
        for net in pins.values():
            if net is not None and net not in node:
                node[net] = unique(net, taken)
    instance_taken = set()
    named = [unique("x" + name.lstrip(BACKSLASH), instance_taken) for _, name, _ in kept]

    # Write instances
    lines, floating = [], []
    for (cell, name, pins), spice_name in zip(kept, named):
        nodes = []
        for pin in cells[cell][0]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                nodes.append(node[pins[pin]])
            else:
                nodes.append(unique(f"{spice_name}_{pin}", taken))
                floating.append(f"{name.lstrip(BACKSLASH)}.{pin}")
        lines.append(f"{spice_name} {' '.join(nodes)} {cell}")

    # Load the routed nets
    wiring = 0.0
    if spef is not None:
        by_name = {net.lstrip(BACKSLASH).replace(BACKSLASH, ""): spice for net, spice in node.items()}
        for number, (net, farads) in enumerate(sorted(spef_loads(spef).items())):
            if net not in by_name:
                raise NetlistError(f"SPEF net {net} is not in the netlist")
            lines.append(f"cwire{number} {by_name[net]} VSS {farads:.4g}")
            wiring += farads

    # Assemble the file
    used = sorted({cell for cell, _, _ in kept})
    text = [f"* Generated by mamcp.hdspice from {source} and the kit's sky130_fd_sc_hd SPICE, do not edit",
            f"* Each MOS has {DIFFUSION_UM} um of drain and source diffusion added, which the kit's cells leave out"]
    if spef is not None:
        text.append(f"* Wiring from the routed SPEF, {wiring * 1e15:.1f} fF in all, lumped to VSS on each net")
    if skipped:
        text.append("* Left out, having no devices: " +
                    ", ".join(f"{cell} ({count})" for cell, count in sorted(skipped.items())))
    if floating:
        text.append("* Unconnected cell pins, left floating: " + ", ".join(floating))
    text += ["", f".subckt {module} {' '.join(ports)}"] + lines + [f".ends {module}"]
    for cell in needed(cells, used):
        text += [""] + with_junctions(cells[cell][1])
    summary = {"instances": len(kept), "skipped": skipped, "floating": floating, "wiring_farads": wiring,
               "cells": {cell: sum(1 for kept_cell, _, _ in kept if kept_cell == cell) for cell in used}}
    return "\n".join(text) + "\n", summary


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root, KIT_SPICE)


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: python3 -m mamcp.hdspice ROUTED.v OUT.spice [KIT.spice]")
        return 2
    try:
        kit = Path(arguments[2]) if len(arguments) == 3 else kit_path()
        print(f"hdspice: reading {arguments[0]} and {kit}", file=sys.stderr)
        text, summary = convert(Path(arguments[0]).read_text(), kit.read_text())
        Path(arguments[1]).write_text(text)
    except (OSError, NetlistError) as error:
        print(f"hdspice failed: {error}", file=sys.stderr)
        return 1
    print(f"hdspice: {summary['instances']} instances of {len(summary['cells'])} cells written to {arguments[1]}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
