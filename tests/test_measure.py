"""Measurement code against signals with known answers."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mamcp import kit, measure, pump_post, rawfile

CASES = Path(__file__).parent / "cases"
PERIOD = 40e-9


def simulate(tmp_path_factory, case, what):
    """Run a case deck in a folder of its own and return the raw file that it writes."""
    folder = tmp_path_factory.mktemp(case)
    print(f"simulating the {what} case")
    subprocess.run(["ngspice", "-b", str(CASES / f"{case}.sp")], cwd=folder, check=True, capture_output=True)
    return folder / f"{case}.raw"


@pytest.fixture(scope="module")
def square_raw(tmp_path_factory):
    return simulate(tmp_path_factory, "square", "square-wave")


@pytest.fixture(scope="module")
def square(square_raw):
    return rawfile.read(square_raw)


def test_raw_file_holds_the_saved_vectors(square):
    assert {"time", "v(clk)", "v(vout)", "i(vsrc)"} <= set(square)
    assert square["time"][-1] == pytest.approx(400e-9)


def test_rising_edges_are_the_clock_periods(square):
    edges = measure.rising_edges(square["time"], square["v(clk)"], 0.5)
    # The clock rises at whole periods and falls 12 ns later, so a falling-edge pick would be 12 ns off.
    assert np.allclose(edges, PERIOD * np.arange(10) + 0.05e-9, atol=0.02e-9)


def test_square_wave_ripple_and_mean(square):
    edges = measure.rising_edges(square["time"], square["v(clk)"], 0.5)
    begin, end = edges[3], edges[8]
    assert end - begin == pytest.approx(5 * PERIOD, rel=1e-6)
    assert measure.ripple(square["time"], square["v(vout)"], begin, end) == pytest.approx(0.080, abs=1e-4)
    # High for 30 % of the period: 3.00 + 0.3 * 0.08, with the 0.1 ns edges adding under 0.1 mV.
    assert measure.mean(square["time"], square["v(vout)"], begin, end) == pytest.approx(3.024, abs=2e-4)


def settling(tau, length=4e-6):
    """A 3.0 V output that rises from 2.8 V with time constant tau, with 20 mV of 50 ns ripple on it."""
    time = np.linspace(0, length, 40001)
    signal = 3.0 - 0.2 * np.exp(-time / tau) + 0.02 * ((time % 50e-9) < 25e-9)
    return time, signal, 50e-9 * np.arange(int(length / 50e-9) + 1)


def test_settled_mean_of_a_settled_output():
    time, signal, edges = settling(0.2e-6)
    value, drift = measure.settled_mean(time, signal, edges, edges[-1], 20, 5e-3)
    assert value == pytest.approx(3.01, abs=1e-4)
    assert abs(drift) < 1e-4


def test_settled_mean_refuses_a_moving_output():
    # With a 2 us time constant the means over 2 to 3 us and 3 to 4 us differ by 22.8 mV, rising.
    time, signal, edges = settling(2e-6)
    with pytest.raises(measure.MeasureError, match="not settled: the mean moved by 22.8 mV"):
        measure.settled_mean(time, signal, edges, edges[-1], 20, 5e-3)
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.settled_mean(time, signal, edges, 1.5e-6, 20, 5e-3)


def test_negative_charge_counts_only_reverse_current():
    time = np.linspace(0, 4e-9, 401)
    current = np.where(time < 1e-9, -2e-3, 1e-3)
    assert measure.negative_charge(time, current, 0, 4e-9) == pytest.approx(2e-12, rel=0.02)


def test_efficiency_counts_the_source_current_as_delivered():
    # ngspice gives a delivering source a negative current.
    assert measure.efficiency(3.0, 100e-6, 1.0, -500e-6) == pytest.approx(60.0)
    with pytest.raises(measure.MeasureError):
        measure.efficiency(3.0, 100e-6, 1.0, 500e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pick_in_both_orders(order):
    corners = list({"tt": 3.2, "ss_cold": 2.75, "ff_hot": 3.6}.items())[::order]
    assert measure.worst(dict(corners)) == ("ss_cold", 2.75)
    assert measure.worst(dict(corners), lower_is_worse=False) == ("ff_hot", 3.6)


def test_worst_pick_refuses_nothing_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst({})
    with pytest.raises(measure.MeasureError):
        measure.worst({"tt": float("nan"), "ss_cold": 2.9})


def test_truncated_raw_file_fails(square_raw, tmp_path):
    cut = tmp_path / "cut.raw"
    data = square_raw.read_bytes()
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(rawfile.RawError, match="truncated"):
        rawfile.read(cut)


def test_garbled_raw_header_fails(square_raw, tmp_path):
    garbled = tmp_path / "garbled.raw"
    data = square_raw.read_bytes()
    garbled.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(rawfile.RawError):
        rawfile.read(garbled)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "absent.raw")


def pump_vectors():
    """3 us of a settled 3.0 V output with 20 mV of ripple at a 50 ns pump period, 100 uA out and 500 uA in."""
    time = np.linspace(0, 3e-6, 30001)
    phase = (time % 50e-9) < 25e-9
    return {"time": time, "v(xtop.p1)": 1.0 * phase, "v(vout)": 3.0 + 0.02 * phase,
            "i(vsense)": np.full_like(time, 100e-6), "i(vsrc)": np.full_like(time, -500e-6),
            "i(vsub)": np.zeros_like(time), "v(xtop.xcore.vh)": np.full_like(time, 2.0),
            "v(xtop.xcore.gh1)": 2.0 * phase, "v(xtop.xcore.gl1)": 2.0 * ~phase, "v(xtop.xcore.k4)": np.full_like(time, 3.0)}


def test_pump_figures_without_switch_devices_leave_out_the_backward_charge():
    found = pump_post.figures(pump_vectors(), 1.0, 100e-6)
    assert found["vout_mean_v"] == pytest.approx(3.01, abs=1e-4)
    assert found["efficiency_pct"] == pytest.approx(100 * 3.01 * 100e-6 / 500e-6, rel=1e-3)
    assert found["average_periods"] == 20
    assert not any(name.startswith("backward") for name in found)


def test_pump_figures_need_every_switch_current_once_one_is_there():
    vectors = pump_vectors()
    vectors["i(@m.xtop.xcore.xs1.xs.msky130_fd_pr__pfet_g5v0d10v5[id])"] = np.zeros_like(vectors["time"])
    with pytest.raises(measure.MeasureError, match="raw file has no"):
        pump_post.figures(vectors, 1.0, 100e-6)


def test_wrong_kit_name_fails():
    with pytest.raises(kit.KitError):
        kit.library("nokit", "tt")


def test_kit_library_line(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A/libs.tech/combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.library("sky130", "ss") == f".lib {folder / 'sky130.lib.spice'} ss"
    with pytest.raises(kit.KitError):
        kit.library("sky130", "xx")


def test_copy_of_case_reads_the_same(square, square_raw, tmp_path):
    shutil.copy(square_raw, tmp_path / "copy.raw")
    again = rawfile.read(tmp_path / "copy.raw")
    assert np.array_equal(again["v(vout)"], square["v(vout)"])


def test_switch_current_takes_its_sign_from_the_terminals():
    time = np.linspace(0, 1e-9, 3)
    vectors = {"i(@m.xtop.xcore.xs2.xs.msky130_fd_pr__pfet_g5v0d10v5[id])": np.array([1e-3, 2e-3, 3e-3]),
               "v(xtop.xcore.n1)": np.array([2.0, 2.0, 1.0]), "v(xtop.xcore.n2)": np.array([1.9, 2.1, 2.0]), "time": time}
    assert np.allclose(pump_post.switch_current(vectors, "s2"), [1e-3, -2e-3, -3e-3])
    del vectors["v(xtop.xcore.n1)"]
    with pytest.raises(measure.MeasureError):
        pump_post.switch_current(vectors, "s2")


@pytest.mark.parametrize("text, value", [("100u", 100e-6), ("20u", 20e-6), ("0", 0.0), ("1.0", 1.0), ("2e-5", 2e-5),
                                         ("0.5m", 0.5e-3), ("1meg", 1e6)])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u100", "100x", "1.2.3"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.spice_number(text)


@pytest.fixture(scope="module")
def windows_raw(tmp_path_factory):
    return simulate(tmp_path_factory, "pump_windows", "pump-window")


@pytest.fixture
def windows(windows_raw):
    return rawfile.read(windows_raw)


def test_pump_windows_case_averages_22_whole_periods(windows):
    found = pump_post.figures(windows, 1.0, 100e-6)
    assert found["average_periods"] == 22
    assert found["frequency_mhz"] == pytest.approx(1e3 / 45, rel=1e-4)
    assert found["vout_mean_v"] == pytest.approx(3.0 + 0.02 * 22.5 / 45, abs=2e-4)
    assert found["iin_ua"] == pytest.approx(500, rel=1e-4)
    assert found["efficiency_pct"] == pytest.approx(100 * 3.01 * 100e-6 / 500e-6, rel=1e-3)


def test_keeper_offset_reads_only_the_off_windows(windows):
    # S4's gate sits 1.25 V below VOUT while kicked and dips to 150 mV below it once in each off window. Windows that
    # start at half of GL1's rise would read 574 mV, at GH1's fall 1250 mV, swapped ones 1250 mV, and K4 less VOUT
    # would read 50 mV.
    assert pump_post.figures(windows, 1.0, 100e-6)["k4_off_mv"] == pytest.approx(150, abs=1)


def test_off_windows_lie_between_the_kicks(windows):
    held = pump_post.s4_off(windows)
    phase = windows["time"] % 45e-9
    assert not held[(phase > 5.1e-9) & (phase < 20.85e-9)].any()
    assert held[(phase > 20.95e-9) & (phase < 45e-9)].all()


def test_lowest_gate_rail_is_the_dip_inside_the_averaging_window(windows):
    # The 1.70 V dip at 500 ns lies before the window, the 1.85 V one at 1500 ns inside it.
    assert pump_post.figures(windows, 1.0, 100e-6)["vh_min_v"] == pytest.approx(1.85, abs=1e-3)


def test_substrate_charge_is_a_share_of_the_load_charge(windows):
    # 0.3 pC a period against 100 uA for 45 ns
    assert pump_post.figures(windows, 1.0, 100e-6)["substrate_pct"] == pytest.approx(100 * 0.3 / 4.5, rel=2e-3)


def test_substrate_share_is_left_out_at_no_load(windows):
    found = pump_post.figures(windows, 1.0, 0)
    assert "substrate_pct" not in found and "efficiency_pct" not in found
    assert found["k4_off_mv"] == pytest.approx(150, abs=1)


@pytest.mark.parametrize("name", ["v(xtop.xcore.k4)", "v(xtop.xcore.vh)", "v(xtop.xcore.gl1)", "v(xtop.xcore.gh1)",
                                  "i(vsub)"])
def test_pump_figures_need_the_keeper_rail_and_substrate_vectors(windows, name):
    del windows[name]
    with pytest.raises(measure.MeasureError, match="raw file has no"):
        pump_post.figures(windows, 1.0, 100e-6)


def test_keeper_offset_fails_when_s4_is_never_held_off(windows):
    windows["v(xtop.xcore.gl1)"] = np.zeros_like(windows["time"])
    with pytest.raises(measure.MeasureError, match="mask holds at no sample"):
        pump_post.figures(windows, 1.0, 100e-6)


def test_pump_post_reads_the_case_and_fails_on_a_cut_one(windows_raw, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(windows_raw.parent))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    monkeypatch.setenv("SIGNOFF_ILOAD", "100u")
    assert pump_post.main([windows_raw.name]) == 0
    assert "k4_off_mv = 150" in capsys.readouterr().out
    data = windows_raw.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump_post.main(["cut.raw"]) == 1
    assert pump_post.main(["absent.raw"]) == 1


def test_lowest_and_masked_largest_on_a_ramp():
    time = np.linspace(0, 1e-6, 101)
    ramp = 2.0 - time * 1e6
    assert measure.lowest(time, ramp, 0.2e-6, 0.7e-6) == pytest.approx(1.3)
    held = time < 0.5e-6
    assert measure.largest_where(time, -ramp, held, 0.1e-6, 0.9e-6) == pytest.approx(-1.51)
    with pytest.raises(measure.MeasureError):
        measure.largest_where(time, ramp, held[:-1], 0.1e-6, 0.9e-6)
    with pytest.raises(measure.MeasureError):
        measure.lowest(time, ramp, 0.5e-6, 1.5e-6)


def test_charge_keeps_its_sign():
    time = np.linspace(0, 4e-9, 401)
    current = np.where(time < 1e-9, -2e-3, 1e-3)
    assert measure.charge(time, current, 0, 4e-9) == pytest.approx(-2e-12 + 3e-12, abs=2e-14)
