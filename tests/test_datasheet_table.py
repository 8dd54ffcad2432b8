import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402
from datasheet_table import TableError, collect, config_rows, read_run  # noqa: E402

CASES = Path("tests/cases")
CONFIG = CASES / "datasheet_config.toml"
PENDING = CASES / "datasheet_pending"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def lines_of(*folders):
    rows = config_rows(CONFIG)
    runs = [(folder, read_run(CASES / folder)) for folder in folders]
    return {line["name"]: line for line in collect(rows, runs, datasheet_table.pending_rows(PENDING))}


def row(name, low=None, high=None):
    return {"name": name, "config": "demo", "about": name, "min": low, "max": high, "unit": "mV", "stretch": False}


def table_line(least, greatest):
    return {"Least": f"{least:.5g}", "Greatest": f"{greatest:.5g}", "Status": "met"}


def test_known_answer():
    lines = lines_of("datasheet_run_a")
    gain, noise = lines["gain"], lines["noise"]
    assert (gain["min"], gain["typ"], gain["max"], gain["count"]) == (55.5, 60.0, 60.0, 2)
    assert (noise["min"], noise["typ"], noise["max"]) == (8.0, 8.0, 12.0)
    assert gain["unit"] == "dB" and gain["limit"] == "at least 50"
    assert noise["limit"] == "at most 10" and noise["status"] == "missed"
    assert noise["pending"] and not gain["pending"]


def test_rows_without_figures_say_not_run():
    lines = lines_of("datasheet_run_a")
    assert lines["errors"]["status"] == "not run" and lines["errors"]["min"] is None
    assert lines["errors"]["limit"] == "0"
    assert lines["window"]["limit"] == "25 to 150" and lines["window"]["stretch"]


def test_two_runs_merge_in_either_order():
    forward = lines_of("datasheet_run_a", "datasheet_run_b")["gain"]
    backward = lines_of("datasheet_run_b", "datasheet_run_a")["gain"]
    for line in (forward, backward):
        assert (line["min"], line["typ"], line["max"], line["count"]) == (55.5, 60.0, 70.25, 6)
    assert set(forward["status"].split("; ")) == {"met on the schematic", "met"}


def test_min_and_max_in_both_orders():
    for order in ([("tt", 30.0), ("ss_cold", 80.0)], [("ss_cold", 80.0), ("tt", 30.0)]):
        values = {"a": [(where, value, "mV", "schematic") for where, value in order]}
        table = {"a": table_line(30.0, 80.0)}
        line = collect([row("a", 25, 150)], [("run", (values, table))], set())[0]
        assert (line["min"], line["typ"], line["max"]) == (30.0, 30.0, 80.0)


def test_typical_is_the_sample_median_without_a_nominal_die():
    assert datasheet_table.typical([("tt sample 1", 3.0), ("tt sample 2", 1.0), ("tt sample 3", 2.0)]) == 2.0
    assert datasheet_table.typical([("tt sample 2", 1.0), ("tt sample 1", 3.0)]) == 2.0
    assert datasheet_table.typical([("tt sample 1", 3.0), ("tt", 9.0)]) == 9.0
    assert datasheet_table.typical([("ss_cold", 3.0), ("ss_cold sample 1", 4.0)]) is None


def test_written_table(tmp_path):
    out = tmp_path / "table.rst"
    status = datasheet_table.main(["tests/cases/datasheet_run_a", "--config", str(CONFIG),
                                   "--pending", str(PENDING), "--out", str(out)])
    assert status == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith(".. Made by scripts/datasheet_table.py from tests/cases/datasheet_run_a")
    assert "   * - noise\n     - at most 10\n     - uV\n     - 8\n     - 8\n     - 12\n" in text
    assert "missed, in signoff/pending" in text


@pytest.mark.parametrize("folder", ["datasheet_bad_value", "datasheet_bad_table", "datasheet_bad_least",
                                    "datasheet_no_table", "datasheet_absent"])
def test_garbled_or_missing_input_fails(folder, tmp_path):
    with pytest.raises(TableError):
        lines_of(folder)
    out = tmp_path / "table.rst"
    status = datasheet_table.main([str(CASES / folder), "--config", str(CONFIG), "--pending", str(PENDING),
                                   "--out", str(out)])
    assert status == 1 and not out.exists()


def test_same_place_twice_fails():
    with pytest.raises(TableError):
        lines_of("datasheet_run_a", "datasheet_run_a")


def test_unknown_row_fails():
    values = {"other": [("tt", 1.0, "mV", "schematic")]}
    with pytest.raises(TableError):
        collect([row("a", 0, 1)], [("run", (values, {"other": table_line(1.0, 1.0)}))], set())


# readers of the datasheet plots

import plots  # noqa: E402
from plots import PlotError  # noqa: E402


def test_canary_curve_known_answer():
    curve = plots.canary_curve(CASES / "datasheet_plots_good", "tt")
    assert curve == [200.0 + 20 * code for code in range(16)]


def test_canary_curve_missing_code_fails():
    with pytest.raises(PlotError):
        plots.canary_curve(CASES / "datasheet_plots_bad", "tt")
    with pytest.raises(PlotError):
        plots.canary_curve(CASES / "datasheet_plots_good", "ss_cold")


def test_sequence_code_bits_in_order():
    time, columns, code, supply = plots.sequence_waves(CASES / "datasheet_plots_good")
    assert code == [0, 5, 37]
    assert supply == pytest.approx(1.8)
    assert columns["v(varray)"][2] == pytest.approx(0.35)


def test_garbled_sequence_fails():
    with pytest.raises(PlotError):
        plots.sequence_waves(CASES / "datasheet_plots_bad")


def test_columns_must_match_and_rise(tmp_path):
    path = CASES / "datasheet_plots_good" / "spec" / "retention" / "tt" / "sequence.dat"
    with pytest.raises(PlotError):
        plots.read_columns(path, ["gain_db", "gain_ph"])
    lines = path.read_text().splitlines()
    falling = tmp_path / "falling.dat"
    falling.write_text("\n".join([lines[0], lines[2], lines[1], lines[3]]) + "\n")
    with pytest.raises(PlotError):
        plots.read_columns(falling)


def test_transfer_known_answer():
    vset, gain, offset = plots.transfer(CASES / "datasheet_plots_good")
    assert len(vset) == 64 and vset[0] == pytest.approx(0.150) and vset[63] == pytest.approx(0.465)
    assert (gain, offset) == (pytest.approx(2.01), pytest.approx(0.0032))


def test_transfer_short_table_fails():
    with pytest.raises(PlotError):
        plots.transfer(CASES / "datasheet_plots_bad")
