"""Terminal-pair stress from a small netlist."""

import numpy as np
import pytest

from mamcp import stress_post

CELLS = """* two cells
.subckt inner a b vdd
XM1 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XM2 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1
+ l=0.5
.ends
.subckt outer in out vdd
x1 in mid vdd inner
x2 mid out vdd inner
.ends
"""
DECK = """* deck
xtop in out vdd outer
.control
XM9 not a device
.endc
"""


def vectors():
    time = np.linspace(0, 1, 5)
    return {"time": time, "v(in)": 0.5 * time, "v(out)": 0 * time, "v(vdd)": 1.0 + 0.9 * time,
            "v(xtop.mid)": 2.5 * time}


def test_devices_are_found_through_the_hierarchy():
    found = stress_post.devices(*stress_post.parse([CELLS, DECK]))
    names = sorted(name for name, _, _ in found)
    assert names == ["xtop.x1.xm1", "xtop.x1.xm2", "xtop.x2.xm1", "xtop.x2.xm2"]
    assert ("xtop.x2.xm2", "v5", ["xtop.mid", "out", "0", "0"]) in found


def test_largest_pair_in_each_class():
    found = stress_post.devices(*stress_post.parse([CELLS, DECK]))
    result = stress_post.worst_stress(found, vectors())
    # Both devices of x2 have their drain on mid, 2.5 V at the end, and their gate on out at 0 V.
    assert result["v18"][0] == pytest.approx(2.5)
    assert result["v5"][0] == pytest.approx(2.5)


def test_missing_node_fails():
    found = stress_post.devices(*stress_post.parse([CELLS, DECK]))
    partial = vectors()
    del partial["v(xtop.mid)"]
    with pytest.raises(stress_post.NetlistError):
        stress_post.worst_stress(found, partial)


def test_unbalanced_subcircuit_fails():
    with pytest.raises(stress_post.NetlistError):
        stress_post.parse([".subckt lonely a\nXM1 a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"])
