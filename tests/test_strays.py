"""Stray comparison against small netlists with known sums."""

import pytest

from mamcp import strays

ESTIMATES = """* schematic core only
cn1 xtop.xcore.n1 0 0.3p
ck1 xtop.xcore.k1 0 25f
.save @m.xtop.xcore.xs1.xs.msky130_fd_pr__pfet_g5v0d10v5[id]
"""
EXTRACTED = """* extracted
.subckt mamcp_core VIN VSS N1
X0 n1 k1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
C0 n1 VSS 60f
C1 n1 b1 2.5p
C2 VSS k1 1.5e-15
C3 k1 gl2 16f
.ends
"""


def test_estimates_are_read_in_farads():
    assert strays.estimates(ESTIMATES) == pytest.approx({"n1": 0.3e-12, "k1": 25e-15})


def test_extracted_sums_each_net_to_ground_and_in_all():
    found = strays.extracted(EXTRACTED)
    assert found["n1"] == pytest.approx((60e-15, 2.56e-12))
    assert found["k1"] == pytest.approx((1.5e-15, 17.5e-15))


def test_table_puts_each_estimate_beside_its_extracted_net():
    text = strays.table(strays.estimates(ESTIMATES), strays.extracted(EXTRACTED))
    assert "   * - N1\n     - 300 fF\n     - 60.0 fF\n     - 2560.0 fF" in text
    assert "   * - K1\n     - 25 fF\n     - 1.5 fF\n     - 17.5 fF" in text


def test_missing_net_fails():
    with pytest.raises(strays.StrayError, match="q3"):
        strays.table({"q3": 20e-15}, strays.extracted(EXTRACTED))


@pytest.mark.parametrize("text", ["* nothing here\n", "cn1 xtop.xcore.n1 vin 0.3p\n", "cn1 xtop.xcore.n1 0 0.3x\n"])
def test_garbled_estimates_fail(text):
    with pytest.raises(ValueError):
        strays.estimates(text)


def test_netlist_without_wiring_fails():
    with pytest.raises(strays.StrayError):
        strays.extracted(".subckt empty a\n.ends\n")
