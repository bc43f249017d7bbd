"""Largest voltage across any terminal pair of every MOS device, from a bench's raw file."""

import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

from mamcp import rawfile

CLASSES = {
    "v18": re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$", re.I),
    "v5": re.compile(r"sky130_fd_pr__([np]fet_g5v0d10v5|nfet_05v0_nvt)\w*$", re.I),
}
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and control blocks dropped, in lower case."""
    lines, control = [], False
    for raw in text.lower().split("\n"):
        line = re.split(r"\s\$\s|;", raw)[0].rstrip()
        word = line.strip().split(" ")[0] if line.strip() else ""
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(texts):
    """({subcircuit: (ports, elements)}, top-level elements), where an element is (name, nodes, model)."""
    circuits, top, stack = {}, [], []
    for line in itertools.chain.from_iterable(map(logical_lines, texts)):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            stack.append(words[1])
            circuits[words[1]] = (ports, [])
        elif words[0] == ".ends":
            if not stack:
                raise NetlistError(".ends without .subckt")
            stack.pop()
        elif words[0][0] in "xm":
            fields = [word for word in re.split(r"\s+", re.sub(r"\s*=\s*", "=", line)) if "=" not in word]
            element = (fields[0], fields[1:-1], fields[-1])
            (circuits[stack[-1]][1] if stack else top).append(element)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1]} has no .ends")
    return circuits, top


def devices(circuits, top):
    """(flat name, class, [terminal nodes]) of every 1.8 V and 5 V MOS device under the top level."""
    found = []

    def walk(elements, prefix, mapping):
        for name, nodes, model in elements:
            nodes = [mapping.get(node, node if node in GROUND else prefix + node) for node in nodes]
            kind = next((key for key, pattern in CLASSES.items() if pattern.match(model)), None)
            if kind:
                if len(nodes) != 4:
                    raise NetlistError(f"{prefix}{name} has {len(nodes)} terminals")
                found.append((prefix + name, kind, nodes))
            elif model in circuits:
                ports, inner = circuits[model]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{prefix}{name} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
                walk(inner, f"{prefix}{name}.", dict(zip(ports, nodes)))

    walk(top, "", {})
    return found


def worst_stress(found, vectors):
    """{class: (volts, device, pair)} of the largest terminal-pair voltage in each class."""
    zero = np.zeros_like(vectors["time"])
    result = {}
    for name, kind, nodes in found:
        waves = []
        for node in nodes:
            key = f"v({node})"
            if node not in GROUND and key not in vectors:
                raise NetlistError(f"the raw file has no {key}, a terminal of {name}")
            waves.append(zero if node in GROUND else vectors[key])
        for (first, one), (second, other) in itertools.combinations(zip("dgsb", waves), 2):
            peak = float(np.max(np.abs(one - other)))
            if peak > result.get(kind, (-1,))[0]:
                result[kind] = (peak, name, first + second)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        texts = [(folder / "cells.spice").read_text(), (folder / "run.sp").read_text()]
        found = devices(*parse(texts))
        print(f"reading {folder / 'stress.raw'} for {len(found)} devices")
        result = worst_stress(found, rawfile.read(folder / "stress.raw"))
    except (OSError, NetlistError, rawfile.RawError) as error:
        print(f"stress measurement failed: {error}")
        return 1
    for kind in CLASSES:
        if kind not in result:
            print(f"stress measurement failed: no {kind} device was found")
            return 1
        volts, name, pair = result[kind]
        print(f"worst {kind} device {name} across {pair}")
        print(f"{kind}_max_v = {volts:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
