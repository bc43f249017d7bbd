"""Crossing record from signoff's row tables."""

import pytest

from mamcp import crossings

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bias start-up | at most 2 | 0.64306 | us | ss_hot | 0.64306 | 0.64306 | met on the schematic |
| mean VOUT | at least 2.7 | 2.61 | V | ss_hot vdd=0.9 | 2.61 | 3.8 | missed on the schematic |
"""


def test_rows_keep_every_figure_met_or_not():
    assert crossings.rows(TABLE) == [
        ["bias start-up", "at most 2", "0.64306", "us", "ss_hot", "met on the schematic"],
        ["mean VOUT", "at least 2.7", "2.61", "V", "ss_hot vdd=0.9", "missed on the schematic"],
    ]


def test_record_names_the_command_and_each_bench():
    text = crossings.record([("pump", (["pump ss_hot vdd=0.9: vout_mean_v=2.61"], crossings.rows(TABLE)))])
    assert "signoff sim crossings/crossings.toml BENCH --corner CORNER" in text
    assert "   * - ``pump``\n     - mean VOUT\n     - at least 2.7 V\n     - 2.61 V\n     - ss_hot vdd=0.9\n" in text
    assert "   pump ss_hot vdd=0.9: vout_mean_v=2.61\n" in text


def test_record_names_its_runs_under_the_header():
    text = crossings.record([("pump", ([], crossings.rows(TABLE)))], runs="Runs of commit abc1234 only.")
    assert text.index("Runs of commit abc1234 only.") < text.index("Rows\n----")
    assert "Runs of commit" not in crossings.record([("pump", ([], crossings.rows(TABLE)))])


def test_header_only_table_has_no_rows():
    assert crossings.rows(TABLE.split("\n| bias")[0]) == []


@pytest.mark.parametrize("table", ["", "| Row | Limit |\n| a | b |\n", "| Row | Limit |\n|---|---|\n| a | b |\n",
                                   TABLE.replace("| met on the schematic |", "| met |extra|")])
def test_garbled_table_fails(table):
    with pytest.raises(crossings.CrossingError):
        crossings.rows(table)


def test_stored_outcome_is_read_back_or_reported_missing(tmp_path):
    printed, found = crossings.stored("pd", "ff_cold", tmp_path)
    assert printed == [] and found[0][5] == "run failed: not run yet"
    folder = tmp_path / "pd_ff_cold"
    folder.mkdir()
    (folder / "outcome.json").write_text('{"printed": ["pd ff_cold: iin_ua=1.1"], "rows": [["r", "at most 2", "1.1", "uA", "ff_cold", "met"]]}')
    assert crossings.stored("pd", "ff_cold", tmp_path) == (["pd ff_cold: iin_ua=1.1"], [["r", "at most 2", "1.1", "uA", "ff_cold", "met"]])


def test_missed_rows_are_read_although_signoff_exits_non_zero(tmp_path, monkeypatch):
    class Result:
        returncode = 1
        stdout = "pump ss_hot vdd=0.9: vout_mean_v=2.61\nNot a sign-off.\n"
        stderr = ""

    def fake(command, **_):
        assert command[command.index("-j") + 1] == "3"
        (tmp_path / "pump_ss_hot" / "spec").mkdir(parents=True)
        (tmp_path / "pump_ss_hot" / "spec" / "table.md").write_text(TABLE)
        return Result()

    monkeypatch.setattr(crossings.subprocess, "run", fake)
    printed, found = crossings.run("pump", "ss_hot", tmp_path, 3)
    assert printed == ["pump ss_hot vdd=0.9: vout_mean_v=2.61"]
    assert [row[5] for row in found] == ["met on the schematic", "missed on the schematic"]


def test_run_without_a_table_is_a_failed_run(tmp_path, monkeypatch):
    class Result:
        returncode = 2
        stdout = ""
        stderr = "SIGNOFF ERROR: no netlist\n"

    monkeypatch.setattr(crossings.subprocess, "run", lambda command, **_: Result())
    _, found = crossings.run("wake", "ff_cold", tmp_path, 1)
    assert found == [["wake bench", "", "", "", "ff_cold", "run failed: SIGNOFF ERROR: no netlist"]]


def test_partial_record_keeps_only_the_points_that_were_run(tmp_path, monkeypatch):
    folder = tmp_path / "pd_ff_cold"
    folder.mkdir()
    (folder / "outcome.json").write_text('{"printed": ["pd ff_cold: iin_ua=1.1"], "rows": [["r", "at most 2", "1.1", "uA", "ff_cold", "met"]]}')
    monkeypatch.setattr(crossings, "RECORD", tmp_path / "crossings.rst")
    crossings.main(["--record", "--partial", "--build", str(tmp_path), "--runs", "Runs of commit abc1234."])
    text = (tmp_path / "crossings.rst").read_text()
    assert "pd ff_cold: iin_ua=1.1" in text and "Runs of commit abc1234." in text
    assert "not run yet" not in text and "``pump``" not in text
    crossings.main(["--record", "--build", str(tmp_path)])
    assert "not run yet" in (tmp_path / "crossings.rst").read_text()
