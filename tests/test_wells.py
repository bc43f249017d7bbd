"""Well junction generator on small tech, extraction and parameter texts."""

import pytest

from mamcp import wells

TECH = """tech
end
extract
 style ngspice variants (),(si)
 cscale 1
 variants (),(si)
 resist (pwell,isosub)/well 4400000
 resist (nwell)/well 950000
 resist (allm1)/metal1 125
 variants (hr)
 resist (pwell,isosub)/well 4400000
end
"""

# one lambda is 0.005 um, so a 20 by 10 um well is 4000 by 2000 units
EXT = """scale 1000 1 500000
resistclasses 4400000 950000 125
node "N1" 0 0 0 0 nw 0 0 8000000 12000 0 0
node "VIN" 0 0 0 0 nw 0 0 400 80 0 0
node "K1" 0 0 0 0 m1 0 0 0 0 30 40
"""

NONFET = """.param
+ sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 8.4794e-01    ; Units: farad/meter^2
+ sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 9.3896e-01    ; Units: farad/meter^2
"""
FET = ".param sw_nw_pw_cj = {9e-05+corner_factor*-1.24e-05} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)\n"


def test_well_class_is_found_in_the_default_variant():
    assert wells.well_class(TECH) == (1, 3)


def test_node_wells_are_in_square_microns_and_microns():
    found = wells.node_wells(EXT, 1, 3)
    assert found["N1"] == pytest.approx((200.0, 60.0))
    assert found["VIN"] == pytest.approx((0.01, 0.4))
    assert "K1" not in found


def test_a_class_count_that_differs_from_the_tech_fails():
    with pytest.raises(wells.WellError):
        wells.node_wells(EXT, 1, 4)


def test_parameters_take_the_corner_factor_as_one():
    assert wells.parameter(FET, "sw_nw_pw_cj") == pytest.approx(7.76e-5)
    assert wells.parameter(NONFET, f"{wells.MODEL}__pjunction_mult") == pytest.approx(0.93896)
    with pytest.raises(wells.WellError):
        wells.parameter(FET, "sw_psd_nw_cj")


def test_choice_splits_at_the_midpoints():
    table = [(1.0, 0.5, 0.6, "a"), (3.0, 0.7, 0.8, "b")]
    assert wells.choice(table, 1) == "{sw_nw_pw_cj < 2 ? 0.5 : (0.7)}"


def test_block_takes_the_pnp_well_off_the_stage_nodes():
    found = {net: (300.0, 80.0) for net in ("N1", "N2", "N3", "VOUT", "VH")}
    lines = wells.block(found, [(1.0, 0.5, 0.6, "a"), (3.0, 0.7, 0.8, "b")], "x.gds")
    n1 = next(line for line in lines if line.startswith("dwell_n1 "))
    vh = next(line for line in lines if line.startswith("dwell_vh "))
    assert n1.endswith(f"area={300 - 5.17 * 5.17:.2f} pj={80 - 4 * 5.17:.2f}")
    assert vh.endswith("area=300.00 pj=80.00")
    assert any(line.startswith("dwell_vout 0 vout ") for line in lines)
    assert not any(line.startswith("dwell_hg ") for line in lines)


def test_a_missing_pumped_well_fails():
    with pytest.raises(wells.WellError):
        wells.block({"N1": (300.0, 80.0)}, [(1.0, 0.5, 0.6, "a"), (3.0, 0.7, 0.8, "b")], "x.gds")


def test_rewrite_replaces_only_the_block():
    text = f"head\n{wells.BEGIN}\nold\n{wells.END}\ntail\n"
    assert wells.rewrite(text, [wells.BEGIN, "new", wells.END]) == f"head\n{wells.BEGIN}\nnew\n{wells.END}\ntail\n"
    with pytest.raises(wells.WellError):
        wells.rewrite(f"{wells.BEGIN}\nold\n", ["x"])
