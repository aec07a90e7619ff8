# ------------------------------------------------------------------------------
# test_spreads.py    offset and trim spreads from small run folders
# ------------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from atavist import spreads
from atavist.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "spreads"
LOGS = CASES / "logs"


# ------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------

def test_offset_spread_known_answer():
    # 12, -4, -20, 8, 6, 10 mV: mean 2 mV, rms about zero sqrt(760 / 6)
    spread = spreads.offset_spread(CASES / "offsets", "typical")
    assert spread["samples"] == 3 and spread["channels"] == 6
    assert spread["mean_mv"] == pytest.approx(2.0, abs=1e-3)
    assert spread["sigma_mv"] == pytest.approx(11.2546, abs=1e-3)


def test_offset_spread_fails_on_gaps_and_bad_files(tmp_path):
    shutil.copytree(CASES / "offsets", tmp_path / "gap")
    shutil.rmtree(tmp_path / "gap" / "typical_sample_2")
    with pytest.raises(MeasureError, match="lacks samples 2"):
        spreads.offset_spread(tmp_path / "gap", "typical")

    shutil.copytree(CASES / "offsets", tmp_path / "short")
    (tmp_path / "short" / "typical_sample_3" / "offset.txt").write_text("offset_i_mv 6.0\n")
    with pytest.raises(MeasureError, match="lacks offset_q_mv"):
        spreads.offset_spread(tmp_path / "short", "typical")

    shutil.copytree(CASES / "offsets", tmp_path / "garbled")
    (tmp_path / "garbled" / "typical_sample_1" / "offset.txt").write_text("offset_i_mv twelve\noffset_q_mv 1\n")
    with pytest.raises(MeasureError, match="not a number"):
        spreads.offset_spread(tmp_path / "garbled", "typical")

    with pytest.raises(MeasureError, match="no slow_cold_sample_N"):
        spreads.offset_spread(CASES / "offsets", "slow_cold")
    with pytest.raises(MeasureError, match="not a folder"):
        spreads.offset_spread(tmp_path / "absent", "typical")


# ------------------------------------------------------------------------------
# Trim logs
# ------------------------------------------------------------------------------

def test_trim_log_reader():
    assert spreads.read_trim_log(CASES / "trim" / "slow_hot_sample_1" / "command.log", 1) == (0.3, 90.7)


@pytest.mark.parametrize("name, message", [
    ("without_phase.log", "0 I/Q phase lines"),
    ("without_imbalance.log", "0 imbalance_before_db lines"),
    ("garbled_phase.log", "not a number"),
    ("garbled_imbalance.log", "not finite"),
    ("negative_imbalance.log", "magnitude"),
    ("other_sample.log", "of sample 2, not 1"),
    ("absent.log", "missing"),
])
def test_trim_log_reader_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        spreads.read_trim_log(LOGS / name, 1)


def test_trim_spreads_known_answer():
    found = spreads.trim_spreads(CASES / "trim")
    assert set(found) == {"tt", "ss", "ff"}
    tt, ss, ff = found["tt"], found["ss"], found["ff"]
    assert tt["corners"] == ["typical"] and tt["samples"] == 2 and tt["draws"] == 2
    assert ss["corners"] == ["slow_cold", "slow_hot"] and ss["samples"] == 4 and ss["draws"] == 2
    assert tt["imbalance_sigma_db"] == pytest.approx(0.091924, abs=1e-4)
    assert tt["phase_error_mean_deg"] == pytest.approx(0.30, abs=1e-4)
    assert tt["phase_error_sigma_deg"] == pytest.approx(0.10, abs=1e-4)
    assert ss["imbalance_sigma_db"] == pytest.approx(0.187083, abs=1e-4)
    assert ss["phase_error_mean_deg"] == pytest.approx(0.30, abs=1e-4)
    assert ss["phase_error_sigma_deg"] == pytest.approx(0.316228, abs=1e-4)
    assert ff["imbalance_sigma_db"] == pytest.approx(0.054772, abs=1e-4)
    assert ff["phase_error_sigma_deg"] == pytest.approx(0.111803, abs=1e-4)


def test_trim_spreads_fail_on_a_missing_corner_or_phase_line(tmp_path):
    shutil.copytree(CASES / "trim", tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "fast_hot_sample_1")
    shutil.rmtree(tmp_path / "run" / "fast_hot_sample_2")
    with pytest.raises(MeasureError, match="no fast_hot_sample_N"):
        spreads.trim_spreads(tmp_path / "run")

    shutil.copytree(CASES / "trim", tmp_path / "old")
    shutil.copy(LOGS / "without_phase.log", tmp_path / "old" / "typical_sample_1" / "command.log")
    with pytest.raises(MeasureError, match="I/Q phase lines"):
        spreads.trim_spreads(tmp_path / "old")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_table_keeps_other_entries(tmp_path):
    table = tmp_path / "spreads.json"
    spreads.main(["--table", str(table), "trim", str(CASES / "trim")])
    spreads.main(["--table", str(table), "offsets", str(CASES / "offsets"), "typical"])
    written = json.loads(table.read_text())
    assert written["format"] == spreads.FORMAT
    assert set(written["generator"]) == {"trim", "offset tt"}
    assert "studies/offset.toml" in written["generator"]["offset tt"]["runs"]
    assert set(written["processes"]["tt"]) == {"offset", "trim"}
    assert set(written["processes"]["ss"]) == {"trim"}

    figures = spreads.process_spread(spreads.load(table), "tt")
    assert figures["mean_mv"] == 2.0 and figures["phase_error_mean_deg"] == 0.3
    with pytest.raises(MeasureError, match="no offset spread"):
        spreads.process_spread(spreads.load(table), "ss")


def test_command_fails_on_a_bad_run_or_table(tmp_path):
    table = tmp_path / "spreads.json"
    with pytest.raises(SystemExit) as stop:
        spreads.main(["--table", str(table), "trim", str(CASES / "offsets")])
    assert stop.value.code != 0 and not table.exists()

    table.write_text("{not json")
    with pytest.raises(SystemExit) as stop:
        spreads.main(["--table", str(table), "trim", str(CASES / "trim")])
    assert stop.value.code != 0 and table.read_text() == "{not json"


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ('{"format": "something else", "generator": {}, "processes": {}}', "format"),
    ('{"format": "atavist-quad spreads 1", "generator": {}}', "processes is missing"),
])
def test_load_fails_on_garbled_tables(tmp_path, text, message):
    path = tmp_path / "spreads.json"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        spreads.load(path)
    with pytest.raises(MeasureError, match="missing"):
        spreads.load(tmp_path / "absent.json")


def test_process_spread_rejects_bad_figures(tmp_path):
    table = {"format": spreads.FORMAT, "generator": {}, "processes": {"tt": {
        "offset": {"mean_mv": 5.0, "sigma_mv": 4.0},
        "trim": {"imbalance_sigma_db": 0.1, "phase_error_mean_deg": 0.3, "phase_error_sigma_deg": 0.1}}}}
    with pytest.raises(MeasureError, match="impossible"):
        spreads.process_spread(table, "tt")
    table["processes"]["tt"]["offset"] = {"mean_mv": 1.0, "sigma_mv": "4"}
    with pytest.raises(MeasureError, match="not a number"):
        spreads.process_spread(table, "tt")
    with pytest.raises(MeasureError, match="no process"):
        spreads.process_spread(table, "ff")
