# ------------------------------------------------------------------------------
# test_datasheet_plots.py    readers and plots of the datasheet curves
# ------------------------------------------------------------------------------

import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from atavist import datasheet_plots as plots
from atavist.measure import Bound, MeasureError
from printed import figures

CASES = Path(__file__).parent / "cases" / "datasheet"


def copy_case(name, target):
    target.mkdir(parents=True, exist_ok=True)
    source = CASES / name
    for path in ([source] if source.is_file() else source.iterdir()):
        shutil.copy(path, target / path.name)
    return target



# ------------------------------------------------------------------------------
# Sign-off benches
# ------------------------------------------------------------------------------

def test_if_response_known_answer():
    # -40 dBm in; I is 0.1, 0.05 and 0.025 V peak into 100 ohm, Q half of each
    frequencies, gain_i, gain_q = plots.if_response(CASES / "ifbw")
    assert list(frequencies) == [1e9, 2e9, 3e9]
    assert gain_i == pytest.approx([26.99, 20.97, 14.95], abs=0.01)
    assert gain_q == pytest.approx(gain_i - 6.02, abs=0.01)


def test_compression_known_answer():
    powers, gain_i, gain_q = plots.compression(CASES / "p1db")
    assert list(powers) == [-30, -10]
    assert gain_i == pytest.approx([8, 7], abs=0.01)
    assert gain_q == pytest.approx([6, 4], abs=0.01)


def test_gain_trim_and_dac_known_answer(tmp_path):
    codes, gain_db = plots.gain_trim(CASES)
    assert list(codes) == list(range(16))
    assert gain_db[[0, 8, 15]] == pytest.approx([-0.8, 0, 0.7], abs=1e-4)
    codes, volts = plots.dac_transfer(CASES)
    assert (codes[0], codes[-1]) == (-16, 15)
    assert volts[[0, 16, 31]] == pytest.approx([-55e-3, 1e-3, 53.5e-3], abs=1e-7)

    # the readers sort the codes
    rows = (CASES / "dac.txt").read_text().splitlines()
    (tmp_path / "dac.txt").write_text("\n".join(reversed(rows)) + "\n")
    assert plots.dac_transfer(tmp_path)[1][0] == pytest.approx(-55e-3)


@pytest.mark.parametrize("name, edit", [
    ("gain_step.txt", lambda text: text.replace("15 ", "14 ")),
    ("gain_step.txt", lambda text: text.replace("8 400", "8 -400")),
    ("dac.txt", lambda text: "\n".join(text.splitlines()[1:])),
    ("dac.txt", lambda text: text.replace("-16 ", "-16 x")),
])
def test_code_tables_garbled_fail(tmp_path, name, edit):
    (tmp_path / name).write_text(edit((CASES / name).read_text()))
    reader = plots.gain_trim if name == "gain_step.txt" else plots.dac_transfer
    with pytest.raises(MeasureError, match=name):
        reader(tmp_path)


def test_missing_or_garbled_run_files_fail_naming_them(tmp_path):
    folder = copy_case("ifbw", tmp_path / "ifbw")
    (folder / "ifbw.txt").unlink()
    with pytest.raises(MeasureError, match="ifbw.txt is missing"):
        plots.if_response(folder)

    folder = copy_case("p1db", tmp_path / "p1db")
    text = (folder / "conditions.txt").read_text()
    (folder / "conditions.txt").write_text(text.replace("stop_1", "stopped_1"))
    with pytest.raises(MeasureError, match=str(folder)):
        plots.compression(folder)
    (folder / "conditions.txt").write_text(text.replace("prf_1 -10", "prf_1 minus-ten"))
    with pytest.raises(MeasureError, match="conditions.txt"):
        plots.compression(folder)


# ------------------------------------------------------------------------------
# Trim samples
# ------------------------------------------------------------------------------

def test_trim_spread_known_answer():
    assert plots.trim_spread(CASES / "trim", 1) == pytest.approx((24.67, 4.37, 0.0337))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("# sample 1 Q: untrimmed offset +4.37 mV at 27 C, offset code -2, gain code 8\n", ""), "lacks"),
    (lambda text: text.replace("+4.37 mV", "+4..37 mV"), "not a number"),
    (lambda text: text.replace("# sample 1 Q", "# sample 2 Q"), "not one untrimmed offset"),
    (lambda text: text.replace("imbalance_before_db = 0.0337", "imbalance_before_db = nan"), "not finite"),
    (lambda text: text.replace("imbalance_before_db = 0.0337", "imbalance_before_db = 0.03 37"), "not a figure"),
    (lambda text: text.replace("imbalance_after_db", "imbalance_before_db"), "2 imbalance_before_db lines"),
])
def test_trim_spread_garbled_fails(tmp_path, edit, message):
    (tmp_path / "command.log").write_text(edit((CASES / "trim" / "command.log").read_text()))
    with pytest.raises(MeasureError, match=message):
        plots.trim_spread(tmp_path, 1)


def test_trim_spread_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="command.log is missing"):
        plots.trim_spread(tmp_path, 1)


def test_sample_folders_must_match_at_every_corner(tmp_path):
    for corner in plots.CORNERS:
        for sample in (1, 2):
            (tmp_path / "trim" / f"{corner}_sample_{sample}").mkdir(parents=True)
    assert sorted(plots.sample_folders(tmp_path)["slow_hot"]) == [1, 2]
    shutil.rmtree(tmp_path / "trim" / "fast_hot_sample_2")
    with pytest.raises(MeasureError, match="fast_hot holds samples"):
        plots.sample_folders(tmp_path)


# ------------------------------------------------------------------------------
# LO power study
# ------------------------------------------------------------------------------

def test_lo_power_gains_known_answer_by_rising_power():
    # the case runs +3 dBm first, with LO leakage and DC on both channels
    rows = plots.lo_power_gains(CASES / "lo")
    assert [row[0] for row in rows] == [0, 3]
    assert rows[0][1:] == pytest.approx((6.0, 5.5), abs=0.01)
    assert rows[1][1:] == pytest.approx((8.0, 8.2), abs=0.01)


def test_lo_post_prints_each_power(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "lo"))
    plots.main(["lo-post"])
    found = figures(capsys.readouterr().out)
    assert found["gain_i_db_0dbm"] == pytest.approx(6.0, abs=0.01)
    assert found["gain_q_db_3dbm"] == pytest.approx(8.2, abs=0.01)
    assert plots.power_label(-3) == "m3dbm"


def test_lo_post_missing_or_short_data_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        plots.main(["lo-post"])
    folder = copy_case("lo", tmp_path / "lo")
    (folder / "lo_1.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit, match="lo_1.txt is missing"):
        plots.main(["lo-post"])
    copy_case("lo", folder)
    rows = (folder / "lo_0.txt").read_text().splitlines()
    (folder / "lo_0.txt").write_text("\n".join(rows[:-60]) + "\n")
    with pytest.raises(MeasureError, match="lo_0.txt: the data end"):
        plots.lo_power_gains(folder)


POWERS = (-3, 0, 3, 6)


def rows(gain_i, gain_q):
    return list(zip(POWERS, gain_i, gain_q))


@pytest.mark.parametrize("swap_channels", [False, True])
@pytest.mark.parametrize("swap_corners", [False, True])
def test_lo_range_takes_the_worst_corner_and_channel(swap_channels, swap_corners):
    # the low end is set by the first corner's I, the high end by the second corner's Q
    first = ([2, 5, 8, 8.5], [2.5, 6, 8, 9])
    second = ([4.5, 6, 7, 3.2], [4.4, 6, 7, 3.0])
    if swap_channels:
        first, second = first[::-1], second[::-1]
    curves = {"typical": rows(*first), "slow_hot": rows(*second)}
    if swap_corners:
        curves = dict(reversed(list(curves.items())))
    low, high = plots.lo_range(curves)
    assert low == pytest.approx(-1.0)
    assert high == pytest.approx(5.25)


def test_lo_range_bounds_and_failures():
    low, high = plots.lo_range({"typical": rows([5, 6, 7, 8], [5, 6, 7, 8])})
    assert isinstance(low, Bound) and float(low) == -3 and low.sense == "below"
    assert isinstance(high, Bound) and float(high) == 6 and high.sense == "above"
    with pytest.raises(MeasureError, match="no LO power"):
        plots.lo_range({"typical": rows([1, 2, 3, 3.9], [5, 6, 7, 8])})
    with pytest.raises(MeasureError, match="rises again"):
        plots.lo_range({"typical": rows([5, 3, 5, 5], [5, 6, 7, 8])})
    with pytest.raises(MeasureError, match="differ"):
        plots.lo_range({"typical": rows([5, 6, 7, 8], [5, 6, 7, 8]),
                        "slow_hot": list(zip((-3, 0, 3, 9), [5] * 4, [5] * 4))})


# ------------------------------------------------------------------------------
# RF port and EVM
# ------------------------------------------------------------------------------

def test_port_reflection_known_answer(tmp_path):
    # a conv post.log of 126.9 + j3.2 ohm
    s11_db, impedance = plots.port_reflection(CASES / "conv")
    assert s11_db == pytest.approx(-18.457, abs=0.001)
    assert impedance == pytest.approx(126.921 + 3.160j, abs=0.001)

    # 50 ohm on a 100 ohm reference reflects a third
    (tmp_path / "post.log").write_text("rf_port_re_ohm = 50\nrf_port_im_ohm = 0\nrf_return_db = -9.5424\n")
    assert plots.port_reflection(tmp_path)[0] == pytest.approx(-9.5424, abs=1e-4)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("rf_return_db = -18.4571", "rf_return_db = 18.4571"), "does not match"),
    (lambda text: text.replace("rf_port_im_ohm = 3.15986\n", ""), "lacks rf_port_im_ohm"),
    (lambda text: text.replace("rf_port_re_ohm = 126.921", "rf_port_re_ohm = 126.92l"), "not a number"),
    (lambda text: text.replace("rf_port_re_ohm = 126.921", "rf_port_re_ohm = 126.921 ohm"), "not a figure"),
    (lambda text: text + "rf_return_db = -18.4571\n", "printed twice"),
])
def test_port_reflection_garbled_fails(tmp_path, edit, message):
    (tmp_path / "post.log").write_text(edit((CASES / "conv" / "post.log").read_text()))
    with pytest.raises(MeasureError, match=message):
        plots.port_reflection(tmp_path)


def test_evm_known_answer_and_garbled(tmp_path):
    before, after = plots.evm_samples(CASES / "evm.csv")
    assert list(before) == [4.2, 6.0, 3.1] and list(after) == [1.1, 1.3, 0.9]
    (tmp_path / "evm.csv").write_text("instance,evm_after_pct,evm_before_pct\n1,1.5,4.5\n2,0.7,2.5\n")
    before, after = plots.evm_samples(tmp_path / "evm.csv")
    assert list(before) == [4.5, 2.5] and list(after) == [1.5, 0.7]
    for text, message in (("evm_before,evm\n4.2,1.1\n", "evm_after or evm_after_pct"),
                          ("evm_before,evm_before_pct,evm_after\n4.2,4.2,1.1\n", "one column evm_before"),
                          ("evm_before,evm_after\n", "no instances"),
                          ("evm_before,evm_after\n4.2,\n", "not a number"),
                          ("evm_before,evm_after\n4.2\n", "does not match"),
                          ("evm_before,evm_after\n4.2,-1\n", "negative")):
        (tmp_path / "evm.csv").write_text(text)
        with pytest.raises(MeasureError, match=message):
            plots.evm_samples(tmp_path / "evm.csv")
    with pytest.raises(MeasureError, match="missing"):
        plots.evm_samples(tmp_path / "none.csv")


# ------------------------------------------------------------------------------
# Whole command
# ------------------------------------------------------------------------------

WAKE_TAU = (60e-9, 100e-9)


def write_wake(folder, tail_tau=WAKE_TAU[0], cm_tau=WAKE_TAU[1]):
    """A powerdown run whose pd falls at 0.2 us: ten tails rise to 0.15 V and two IF common modes to 1 V."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, 1.6e-6 + 1e-12, 5e-9)
    rise = lambda tau: np.where(time < 0.2e-6, 0.0, 1 - np.exp(-(time - 0.2e-6) / tau))
    pd = np.where(time < 0.2e-6, 2.5, 0.0)
    np.savetxt(folder / "wake.txt", np.column_stack([time, pd, *[0.15 * rise(tail_tau)] * 10, *[rise(cm_tau)] * 2]),
               fmt="%.6g")


def test_wake_curves_known_answer(tmp_path):
    write_wake(tmp_path)
    time, least, common, wake = plots.wake_curves(tmp_path)
    # the common mode's 10 mV of 1 V is 1 %, so it sets the wake at tau ln 100, to the 5 ns grid
    # and the edge halfway between two samples
    assert wake == pytest.approx(WAKE_TAU[1] * np.log(100) * 1e9, abs=10)
    assert 0 <= time[0] <= 5 and time[-1] <= plots.WAKE_SPAN_NS
    assert least[0] == pytest.approx(0, abs=1e-6) and least[-1] == pytest.approx(100, abs=0.1)
    assert common[:, 0] == pytest.approx(-1000, abs=1) and abs(common[:, -1]).max() < 1


def test_wake_curves_garbled_fail(tmp_path):
    with pytest.raises(MeasureError, match="wake.txt is missing"):
        plots.wake_curves(tmp_path)
    write_wake(tmp_path)
    path = tmp_path / "wake.txt"
    path.write_text(path.read_text().replace("2.5 ", "2.5 x ", 1))
    with pytest.raises(MeasureError, match="wake.txt"):
        plots.wake_curves(tmp_path)


def signoff_tree(root):
    """A sign-off run with every case at every corner, two trim samples a corner."""
    run = root / "spec"
    for corner in plots.CORNERS:
        copy_case("ifbw", run / "ifbw" / corner)
        copy_case("p1db", run / "p1db" / corner)
        copy_case("gain_step.txt", run / "gain_step" / corner)
        copy_case("dac.txt", run / "dac" / corner)
        copy_case("conv", run / "conv" / corner)
        write_wake(run / "powerdown" / corner)
        for sample in (1, 2):
            folder = run / "trim" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            text = (CASES / "trim" / "command.log").read_text().replace("sample 1", f"sample {sample}")
            (folder / "command.log").write_text(text)
    studies = []
    for corner in plots.CORNERS:
        studies.append(root / f"lo_{corner}")
        copy_case("lo", studies[-1] / "spec" / "study_lo_power" / corner)
    return run, studies


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_every_plot_is_made_small(tmp_path, capsys):
    run, studies = signoff_tree(tmp_path)
    out = tmp_path / "plots"
    plots.main([str(run), str(out), "--lo", *map(str, studies), "--evm", str(CASES / "evm.csv")])
    text = capsys.readouterr().out
    names = ("if_response", "compression", "gain_trim", "dac", "spreads", "lo_power", "rf_reflection", "wake", "evm")
    for name in names:
        path = out / f"{name}.png"
        assert path.stat().st_size < 60e3
        assert png_size(path) == (520, 320)
        line = next(line for line in text.splitlines() if line.startswith(f"{name}.png"))
        assert "from " in line
    assert str(run / "ifbw" / "fast_hot") in text and str(run / "trim" / "slow_cold_sample_2") in text
    assert str(run / "conv" / "fast_cold") in text and str(studies[3]) in text
    assert "4 dB or more from +0.00 dBm or less (the lowest LO power run) to +3.00 dBm or more" in text


def test_studies_left_out_are_said(tmp_path, capsys):
    run, _ = signoff_tree(tmp_path)
    plots.main([str(run), str(tmp_path / "plots")])
    text = capsys.readouterr().out
    assert "lo_power.png: not made" in text
    assert (tmp_path / "plots" / "rf_reflection.png").exists()
    assert not (tmp_path / "plots" / "evm.png").exists()


@pytest.mark.parametrize("damage, message", [
    (lambda run, studies: (run / "dac" / "slow_cold" / "dac.txt").unlink(), "dac.txt is missing"),
    (lambda run, studies: shutil.rmtree(run / "ifbw" / "fast_cold"), "fast_cold is missing"),
    (lambda run, studies: (run / "p1db" / "extra").mkdir(), "extra is not a corner"),
    (lambda run, studies: shutil.rmtree(run / "conv" / "slow_hot"), "slow_hot is missing"),
    (lambda run, studies: (run / "powerdown" / "typical" / "wake.txt").unlink(), "wake.txt is missing"),
    (lambda run, studies: shutil.rmtree(studies[1]), "lo_slow_cold/spec/study_lo_power is missing"),
    (lambda run, studies: shutil.rmtree(studies[4] / "spec" / "study_lo_power" / "fast_hot"),
     "no study_lo_power run at fast_hot"),
    (lambda run, studies: shutil.copytree(studies[0] / "spec" / "study_lo_power" / "typical",
                                          studies[1] / "spec" / "study_lo_power" / "typical"),
     "is also in"),
])
def test_a_missing_part_stops_the_command(tmp_path, damage, message):
    run, studies = signoff_tree(tmp_path)
    damage(run, studies)
    with pytest.raises(SystemExit) as stop:
        plots.main([str(run), str(tmp_path / "plots"), "--lo", *map(str, studies)])
    assert message in str(stop.value.code)
