# ------------------------------------------------------------------------------
# test_post_loops.py    loop, start-up and stress figures from synthetic runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from atavist import post
from atavist.measure import MeasureError
from printed import figures, write_conditions

FREQUENCY = np.logspace(7, 12, 251)


def two_pole(gain, pole=1e9):
    """A / (1 + jf/p)^2: margin 60 degrees at A = 4, 90 degrees at A = 2."""
    return gain / (1 + 1j * FREQUENCY / pole) ** 2


def write_loop(folder, name, loop):
    np.savetxt(folder / name, np.column_stack([FREQUENCY, loop.real, loop.imag]))


def write_tia_run(folder, gains, codes=(0, 8, 15)):
    rows = []
    for code in codes:
        write_loop(folder, f"loop_dm_{code}", two_pole(gains[code]))
        write_loop(folder, f"loop_cm_{code}", two_pole(0.01))
        rows.append(f"{code} {290 + code} {40 + code} {240 + code} 0.01\n")
    (folder / "codes.txt").write_text("".join(rows))


# ------------------------------------------------------------------------------
# TIA loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gains, worst", [({0: 4, 8: 2, 15: 2}, 0), ({0: 2, 8: 2, 15: 4}, 15)])
def test_tia_loop_least_over_codes(tmp_path, capsys, gains, worst):
    write_tia_run(tmp_path, gains)
    post.post_tia_loop(tmp_path)
    text = capsys.readouterr().out
    found = figures(text)
    assert found["phase_margin_deg"] == pytest.approx(60, abs=0.5)
    assert f"DM loop at code {worst}" in text
    assert found[f"dm_margin_deg_code{worst}"] == pytest.approx(60, abs=0.5)
    assert found["dm_margin_deg_code8"] == pytest.approx(90, abs=0.5)
    assert found["cm_margin_deg_code8"] == 180
    assert found[f"dc_loop_gain_code{worst}"] == pytest.approx(4, rel=1e-3)
    assert found["zt_ohm_code15"] == 305 and found["zin_ohm_code8"] == 48


def test_tia_loop_missing_code_or_loop_fails(tmp_path):
    write_tia_run(tmp_path, {0: 2, 8: 2}, codes=(0, 8))
    with pytest.raises(MeasureError):
        post.post_tia_loop(tmp_path)
    write_tia_run(tmp_path, {0: 2, 8: 2, 15: 2})
    (tmp_path / "loop_cm_15").unlink()
    with pytest.raises(MeasureError):
        post.post_tia_loop(tmp_path)


def test_tia_loop_garbled_codes_fail(tmp_path):
    write_tia_run(tmp_path, {0: 2, 8: 2, 15: 2})
    (tmp_path / "codes.txt").write_text("0 290 40 240 0.01\n8 290 40 240\n15 290 40 240 0.01\n")
    with pytest.raises(MeasureError):
        post.post_tia_loop(tmp_path)
    (tmp_path / "codes.txt").write_text("0 290 40 240 0.01\n8 290 40 240 0.01\n8 290 40 240 0.01\n")
    with pytest.raises(MeasureError):
        post.post_tia_loop(tmp_path)


# ------------------------------------------------------------------------------
# Bias loop
# ------------------------------------------------------------------------------

def test_bias_loop_margin_and_gain(tmp_path, capsys):
    write_loop(tmp_path, "loop_bias", two_pole(4))
    post.post_bias_loop(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["phase_margin_deg"] == pytest.approx(60, abs=0.5)
    assert found["dc_loop_gain"] == pytest.approx(4, rel=1e-3)


def test_bias_loop_without_crossing_is_counted_as_180(tmp_path, capsys):
    write_loop(tmp_path, "loop_bias", two_pole(0.5))
    post.post_bias_loop(tmp_path)
    text = capsys.readouterr().out
    assert figures(text)["phase_margin_deg"] == 180
    assert "no unity-gain crossing" in text


def test_bias_loop_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.post_bias_loop(tmp_path)
    (tmp_path / "loop_bias").write_text("1e7 4.0\n1e8 nan 0\n")
    with pytest.raises(MeasureError):
        post.post_bias_loop(tmp_path)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

STARTUP = {"pe_op_v": 0.0554, "pe_end_v": 0.0277, "isup_op_ma": 46.8, "isup_end_ma": 46.8,
           "iref_end_ua": 99.0, "vce_max_v": 1.26, "mos_vmax_v": 2.5}


@pytest.mark.parametrize("op, end, ratio", [(0.0554, 0.0277, 0.5), (0.0277, 0.0554, 2.0)])
def test_startup_ratio_is_end_over_biased(tmp_path, capsys, op, end, ratio):
    write_conditions(tmp_path, {**STARTUP, "pe_op_v": op, "pe_end_v": end})
    post.post_startup(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["ptat_ratio"] == pytest.approx(ratio)
    assert found["vce_max_v"] == 1.26 and found["mos_vmax_v"] == 2.5


def test_startup_missing_or_unprobed_fails(tmp_path):
    write_conditions(tmp_path, {key: value for key, value in STARTUP.items() if key != "vce_max_v"})
    with pytest.raises(MeasureError):
        post.post_startup(tmp_path)
    write_conditions(tmp_path, {**STARTUP, "vce_max_v": -10})
    with pytest.raises(MeasureError):
        post.post_startup(tmp_path)
    write_conditions(tmp_path, {**STARTUP, "pe_op_v": 0})
    with pytest.raises(MeasureError):
        post.post_startup(tmp_path)
