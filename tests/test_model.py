"""Averaged model and its netlist reader against known answers."""

import json
from dataclasses import asdict, replace

import numpy as np
import pytest

from mamcp import model, model_bench

IDEAL = model.Parameters(clock_hz=20e6, clock_hz_per_volt=0, fly_farads=50e-12, top_farads=0, output_farads=100e-12,
                         switch_ohms=0, driver_ohms=0, switch_duty=0.4, output_duty=0.4, reference_volts=1.0,
                         threshold_volts=0,
                         overhead_farads=0, static_amps=0, divider_siemens=0)


def test_ideal_dickson_loses_only_the_slow_switching_term():
    # 4 x 1.0 V less 3 x 100 uA / (20 MHz x 50 pF) = 4.0 - 0.3
    assert model.vout(IDEAL, 1.0, 100e-6) == pytest.approx(3.7, rel=1e-12)
    assert model.vout(IDEAL, 0.9, 0) == pytest.approx(3.6, rel=1e-12)


@pytest.mark.parametrize("field", ["fly_farads", "clock_hz"])
def test_doubling_c_or_f_halves_the_slow_switching_term(field):
    doubled = replace(IDEAL, **{field: 2 * getattr(IDEAL, field)})
    assert model.slow_ohms(doubled, 1.0) == pytest.approx(model.slow_ohms(IDEAL, 1.0) / 2)
    assert 4.0 - model.vout(doubled, 1.0, 100e-6) == pytest.approx((4.0 - model.vout(IDEAL, 1.0, 100e-6)) / 2)


def test_fast_switching_term_is_every_resistance_over_the_duty():
    fast = replace(IDEAL, fly_farads=1.0, switch_ohms=1200, driver_ohms=400)
    # (1200 + 400) / 0.4 = 4 kohm, with the slow term 0.15 mohm beside it
    assert model.fast_ohms(fast, 1.0) == pytest.approx(4000)
    assert model.vout(fast, 1.0, 100e-6) == pytest.approx(4.0 - 0.4, abs=1e-9)


def test_fast_switching_term_follows_the_drive_above_threshold():
    fast = replace(IDEAL, switch_ohms=1200, driver_ohms=400, threshold_volts=0.6)
    # 0.4 V above threshold at the reference input, then 0.2 V and 0.5 V
    assert model.fast_ohms(fast, 0.8) == pytest.approx(8000)
    assert model.fast_ohms(fast, 1.1) == pytest.approx(3200)
    with pytest.raises(ValueError):
        model.fast_ohms(fast, [0.9, 0.6])


def test_top_plate_stray_shares_each_stage_swing():
    stray = replace(IDEAL, top_farads=1e-12)
    # 1.0 V in, then three stages of 50 / 51 V each
    assert model.alpha(stray) == pytest.approx((1 + 3 * 50 / 51) / 4)
    assert model.vout(stray, 1.0, 0) == pytest.approx(1 + 3 * 50 / 51)


def test_combined_output_resistance_is_the_root_sum_of_squares():
    both = replace(IDEAL, switch_ohms=1200, driver_ohms=0, switch_duty=0.3)
    # slow 3 kohm, fast 4 kohm
    assert model.output_ohms(both, 1.0) == pytest.approx(5000)


def test_ideal_efficiency_is_vout_over_n_plus_one_vin():
    vout = model.vout(IDEAL, 1.0, 100e-6)
    assert model.input_current(IDEAL, 1.0, 100e-6) == pytest.approx(400e-6)
    assert model.efficiency(IDEAL, 1.0, 100e-6) == pytest.approx(vout / 4.0)


def test_overhead_static_and_divider_add_to_the_input_current():
    loaded = replace(IDEAL, overhead_farads=10e-12, static_amps=10e-6, divider_siemens=1e-6)
    vout = model.vout(loaded, 1.0, 100e-6)
    # the divider draws 1 uS x VOUT on top of the load, and 10 pF x 1.0 V x 20 MHz is 200 uA
    assert vout == pytest.approx((4.0 - 100e-6 * 3000) / (1 + 1e-6 * 3000))
    assert model.input_current(loaded, 1.0, 100e-6) == pytest.approx(4 * (100e-6 + 1e-6 * vout) + 200e-6 + 10e-6)


def test_ripple_is_the_load_over_the_output_capacitor_while_s4_is_off():
    # off for 60 % of 50 ns: 100 uA x 30 ns / 100 pF = 30 mV, where the on time would give 20 mV
    assert model.ripple(IDEAL, 1.0, 100e-6) == pytest.approx(30e-3)
    assert model.ripple(replace(IDEAL, output_farads=200e-12), 1.0, 100e-6) == pytest.approx(15e-3)


def test_parameters_survive_a_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(IDEAL, path)
    assert model.load(path) == IDEAL


@pytest.mark.parametrize("change", [
    {"clock_hz": None},
    {"spare_ohms": 1.0},
    {"switch_ohms": "300"},
    {"switch_ohms": float("nan")},
    {"switch_ohms": True},
    {"top_farads": -1e-12},
    {"fly_farads": 0},
    {"switch_duty": 1.5},
    {"output_duty": 0},
    {"threshold_volts": 1.0},
])
def test_missing_extra_or_garbled_parameter_fails(change):
    mapping = asdict(IDEAL)
    for name, value in change.items():
        if value is None:
            del mapping[name]
        else:
            mapping[name] = value
    with pytest.raises(ValueError):
        model.from_mapping(mapping)


@pytest.mark.parametrize("text", ["{\"clock_hz\": 2e7,", "[1, 2]", ""])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.load(path)


def test_parameter_file_with_an_extra_key_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({**asdict(IDEAL), "alpha": 0.98}))
    with pytest.raises(match="alpha"):
        model.load(path)


NETLIST = """* small core
.subckt half top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
C1 top mid 10f
C2 mid 0 0.03p
.ends
.subckt mamcp_core VIN VSS N1
XF1 N1 b1 half
XF2 N1 b1 half
XCB k1 gl2 sky130_fd_pr__cap_mim_m3_1
+ w=17 l=17
C0 n1 VSS 60f
C1 n1 b1 2.5p
C2 VIN n1 2e-14
C3 k1 VSS 5f
X0 VIN k1 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
.ends
"""
UNITS = {(30.0, 30.0): 1.8e-12, (17.0, 17.0): 0.58e-12}


@pytest.fixture
def capacitors():
    return model_bench.capacitors(model_bench.flatten(NETLIST, "mamcp_core"), UNITS)


def test_netlist_reader_sums_the_capacitors_on_each_net(capacitors):
    # two 1.8 pF units and 2.5 pF of wiring between N1 and B1, with 60 fF, 20 fF and two 10 fF beside them
    assert model_bench.capacitance(capacitors, "n1", to="b1") == pytest.approx(6.1e-12)
    assert model_bench.capacitance(capacitors, "n1", without=("b1",)) == pytest.approx(100e-15)
    assert model_bench.capacitance(capacitors, "n1") == pytest.approx(6.2e-12)
    assert model_bench.capacitance(capacitors, "k1") == pytest.approx(0.585e-12)
    assert model_bench.capacitance(capacitors, "k1", without=("gl2",)) == pytest.approx(5e-15)


def test_netlist_reader_names_inner_nets_by_instance(capacitors):
    assert model_bench.capacitance(capacitors, "xf1_mid") == pytest.approx(40e-15)
    assert model_bench.capacitance(capacitors, "xf2_mid", to="0") == pytest.approx(30e-15)


def test_netlist_reader_fails_on_a_net_it_cannot_find(capacitors):
    with pytest.raises(model_bench.BenchError, match="n2"):
        model_bench.capacitance(capacitors, "n2")
    with pytest.raises(model_bench.BenchError, match="vout"):
        model_bench.capacitance(capacitors, "n1", to="vout")


def test_netlist_reader_lists_the_unit_sizes_and_fails_without_their_values():
    elements = model_bench.flatten(NETLIST, "mamcp_core")
    assert model_bench.mim_sizes(elements) == [(17.0, 17.0), (30.0, 30.0)]
    with pytest.raises(model_bench.BenchError, match="17 x 17"):
        model_bench.capacitors(elements, {(30.0, 30.0): 1.8e-12})


def test_netlist_without_the_core_fails():
    with pytest.raises(model_bench.BenchError, match="mamcp_core"):
        model_bench.flatten(NETLIST.replace("mamcp_core", "mamcp_other"), "mamcp_core")


def test_unfilled_deck_field_fails():
    assert model_bench.fill("vclk clk 0 pulse(0 1 0 1n 1n @HIGH@ @PERIOD@)", high="10n", period="25n").endswith(
        "10n 25n)")
    with pytest.raises(model_bench.BenchError, match="@PERIOD@"):
        model_bench.fill("vclk clk 0 pulse(0 1 0 1n 1n @HIGH@ @PERIOD@)", high="10n")


def test_threshold_is_where_the_summed_resistance_would_diverge():
    # 1 / (VIN - 0.6 V): 1 kohm at 1.0 V becomes 2 kohm at 0.8 V
    ohms = {"s1a": 600.0, "b1ua": 400.0, "s1b": 1200.0, "b1ub": 800.0}
    assert model_bench.threshold(1.0, ohms) == pytest.approx(0.6)
    with pytest.raises(model_bench.BenchError):
        model_bench.threshold(1.0, {"s1a": 600.0, "s1b": 500.0})


def test_clock_follows_the_input_along_its_line():
    sloped = replace(IDEAL, clock_hz_per_volt=-20e6)
    # 20 MHz at 1.0 V, 22 MHz at 0.9 V, so the slow term shrinks by 20/22
    assert model.clock(sloped, 0.9) == pytest.approx(22e6)
    assert model.slow_ohms(sloped, 0.9) == pytest.approx(model.slow_ohms(IDEAL, 0.9) * 20 / 22)
    with pytest.raises(ValueError):
        model.clock(sloped, 2.0)


def test_ripple_takes_the_output_switch_duty_alone():
    # 100 uA x 0.75 x 50 ns / 100 pF, whatever the other switches do
    assert model.ripple(replace(IDEAL, output_duty=0.25, switch_duty=0.6), 1.0, 100e-6) == pytest.approx(37.5e-3)


def test_sweep_leaves_out_points_where_the_pump_has_collapsed():
    from mamcp import sweeps

    # 3 kohm of slow-switching resistance: 1.3 mA leaves 0.1 V, below the 1.0 V input
    values = sweeps.figure_of("efficiency", IDEAL, 1.0, [100e-6, 1.3e-3])
    assert values[0] == pytest.approx(3.7 / 4)
    assert np.isnan(values[1])
