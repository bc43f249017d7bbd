"""Figures that the sequencer's flow script reads back."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "flow" / "ctrl_flow.py"
spec = importlib.util.spec_from_file_location("ctrl_flow", SCRIPT)
ctrl_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_flow)


def route_report(tmp_path, text):
    folder = ctrl_flow.stage_folder(tmp_path, "reports")
    folder.mkdir(parents=True)
    (folder / "5_route_drc.rpt").write_text(text)
    return tmp_path


def test_derate_reads_both_sides():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert ctrl_flow.derate_percent(sdc) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late", [("0.9700", "1.0500"), ("0.9500", "1.0300")])
def test_derate_takes_the_smaller_side(early, late):
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert ctrl_flow.derate_percent(sdc) == pytest.approx(3.0)


def test_derate_missing_on_nets_counts_as_none():
    sdc = ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n")
    assert ctrl_flow.derate_percent(sdc) == 0.0


def test_garbled_derate_fails():
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.derate_percent("set_timing_derate -early five\n")


def test_empty_route_report_has_no_violation(tmp_path):
    assert ctrl_flow.route_violations(route_report(tmp_path, "")) == 0


def test_route_violations_are_counted(tmp_path):
    text = ("violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
            "violation type: EOL\n    srcs: net3\n    bbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2\n")
    assert ctrl_flow.route_violations(route_report(tmp_path, text)) == 2


def test_garbled_route_report_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.route_violations(route_report(tmp_path, "routing aborted\n"))


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.route_violations(tmp_path)
