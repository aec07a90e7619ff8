# ------------------------------------------------------------------------------
# test_post.py    bench figures from synthetic run folders
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from atavist import post
from atavist.measure import MeasureError
from printed import figures


def write_run(folder, name, time, columns, conditions):
    np.savetxt(folder / name, np.column_stack([time, *columns]))
    (folder / "conditions.txt").write_text("".join(f"{key} {value}\n" for key, value in conditions.items()))



def port(folder, time, impedance, frequency=241e9):
    """An RF port file of a known impedance, with LO leakage at 240 GHz on the voltage."""
    current = 2e-3 * np.cos(2 * np.pi * frequency * time + 0.4)
    voltage = (abs(impedance) * 2e-3 * np.cos(2 * np.pi * frequency * time + 0.4 + np.angle(impedance))
               + 5e-3 * np.cos(2 * np.pi * 240e9 * time))
    np.savetxt(folder / "conv_rf.txt", np.column_stack([time, voltage, current]))


@pytest.mark.parametrize("impedance, expected", [(complex(73, -44), -10.78), (complex(145, -3), -14.70),
                                                 (complex(149, 31), -12.72)])
def test_port_reflection_known_answers(tmp_path, impedance, expected):
    time = np.linspace(0, 1.2e-9, 60001)
    (tmp_path / "conditions.txt").write_text("frf_hz 241e9\nwindow_s 1e-9\n")
    port(tmp_path, time, impedance)
    found = post.port_impedance(tmp_path)
    assert found.real == pytest.approx(impedance.real, rel=2e-3)
    assert found.imag == pytest.approx(impedance.imag, abs=0.2)
    assert post.reflection_db(found) == pytest.approx(expected, abs=0.05)


def test_port_reflection_missing_or_garbled_fails(tmp_path):
    (tmp_path / "conditions.txt").write_text("frf_hz 241e9\nwindow_s 1e-9\n")
    with pytest.raises(MeasureError):
        post.port_impedance(tmp_path)
    (tmp_path / "conv_rf.txt").write_text("0 1 2\n1e-12 nan 2\n")
    with pytest.raises(MeasureError):
        post.port_impedance(tmp_path)


@pytest.mark.parametrize("q_lead, expected", [(90, 90), (-90, -90)])
def test_conv_gain_and_phase(tmp_path, capsys, q_lead, expected):
    # -30 dBm in, 0.2 V peak on I into 100 ohm is 23 dB, Q 1 dB lower
    time = np.linspace(0, 1.2e-9, 6001)
    amplitude_q = 0.2 * 10 ** (-1 / 20)
    channel_i = 0.2 * np.cos(2 * np.pi * 1e9 * time)
    channel_q = amplitude_q * np.cos(2 * np.pi * 1e9 * time + math.radians(q_lead))
    conditions = {"prf_dbm": -30, "fif_hz": 1e9, "frf_hz": 241e9, "window_s": 1e-9}
    write_run(tmp_path, "conv.txt", time, [channel_i, channel_q], conditions)
    port(tmp_path, time, complex(100, 0.5))
    post.post_conv(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["gain_i_db"] == pytest.approx(23.01, abs=0.02)
    assert found["gain_db"] == pytest.approx(22.01, abs=0.02)
    assert found["iq_phase_deg"] == pytest.approx(expected, abs=0.2)
    assert found["phase_error_deg"] == pytest.approx(0, abs=0.2)


def test_ifbw_one_pole_and_bound(tmp_path, capsys):
    time = np.linspace(0, 1.2e-9, 60001)
    tones = np.arange(1, 49) * 1e9
    def channel(corner):
        gain = 1 / np.sqrt(1 + (tones / corner) ** 2)
        return sum(0.01 * g * np.cos(2 * np.pi * f * time + k) for k, (f, g) in enumerate(zip(tones, gain)))
    write_run(tmp_path, "ifbw.txt", time, [channel(12e9), channel(400e9)],
              {"prf_dbm": -40, "spacing_hz": 1e9, "tones": 48, "window_s": 1e-9})
    post.post_ifbw(tmp_path)
    text = capsys.readouterr().out
    found = figures(text)
    assert found["bw_i_ghz"] == pytest.approx(12, rel=0.03)
    assert found["bw_q_ghz"] == 48 and "not reached" in text
    assert found["bw_ghz"] == pytest.approx(12, rel=0.03)


def test_missing_and_garbled_conditions_fail(tmp_path):
    with pytest.raises(MeasureError):
        post.post_conv(tmp_path)
    (tmp_path / "conditions.txt").write_text("prf_dbm minus-thirty\n")
    with pytest.raises(MeasureError):
        post.conditions(tmp_path)


def p1db_run(folder, drops_i, drops_q, saved=True, settle=0.05e-9, window=1e-9):
    """A stepped transient: gains that drop by the given dB at each power, 4 mA standing emitter current."""
    powers, windows = [-30, -9.5, -4.5], [0.3e-9, window, window]
    stops = list(np.cumsum([0.5e-9, settle + window, settle + window]))
    time = np.arange(0, stops[-1] + 0.05e-12, 0.1e-12)
    step = np.searchsorted(stops, time - 1e-18).clip(max=len(powers) - 1)
    prf = np.array(powers, float)[step]
    peak_in = np.sqrt(2 * 100 * 1e-3 * 10 ** (prf / 10))

    def output(drops, phase):
        gain = 10 ** ((6 - np.array(drops, float)[step]) / 20)
        fundamental = gain * peak_in * np.cos(2 * np.pi * 1e9 * time + phase)
        angle = 2 * np.pi * 1e9 * time + phase
        odd = np.where(step > 0, 1, 0) * gain * peak_in * (0.1 * np.cos(3 * angle) - 0.02 * np.cos(5 * angle + 0.7))
        lo = 3e-3 * np.cos(2 * np.pi * 240e9 * time) + 1e-3 * np.cos(2 * np.pi * 241e9 * time)
        return 2e-3 + fundamental + odd + lo

    def emitter(scale):
        rf = scale * 0.5e-3 * 10 ** ((prf + 12) / 20)
        ripple = 2.5e-3 * np.cos(2 * np.pi * 480e9 * time) + 0.8e-3 * np.cos(2 * np.pi * 960e9 * time + 0.4)
        return 4e-3 + (rf * np.cos(2 * np.pi * 241e9 * time + 0.2) + ripple) * (1 if saved else 0)

    np.savetxt(folder / "p1db.txt", np.column_stack([time, output(drops_i, 0.3), output(drops_q, 1.9)]))
    np.savetxt(folder / "emitter.txt", np.column_stack([time, emitter(1.0), emitter(1.2), emitter(1.0), emitter(1.1)]))
    table = {"fif_hz": 1e9, "flo_hz": 240e9, "frf_hz": 241e9, "steps": len(powers)}
    for index, (power, stop, window, vce) in enumerate(zip(powers, stops, windows, [1.0, 1.2, 1.4])):
        table.update({f"prf_{index}": power, f"stop_{index}": stop, f"window_{index}": window,
                      f"vce_max_{index}": vce, f"mos_vmax_{index}": vce + 1})
    (folder / "conditions.txt").write_text("".join(f"{key} {value}\n" for key, value in table.items()))


@pytest.mark.parametrize("settle, window", [(0.05e-9, 1e-9), (0.1e-9, 0.5e-9)])
@pytest.mark.parametrize("swapped", [False, True])
def test_p1db_headroom_and_stress_at_the_compression_point(tmp_path, capsys, swapped, settle, window):
    # I drops 1 dB at -7.142 dBm and Q at -5.887 dBm, interpolated in mW; the least headroom is on e_in
    drops_i, drops_q = [0, 0.6, 1.8], [0, 0.4, 1.4]
    if swapped:
        drops_i, drops_q = drops_q, drops_i
    p1db_run(tmp_path, drops_i, drops_q, settle=settle, window=window)
    post.post_p1db(tmp_path)
    text = capsys.readouterr().out
    found = figures(text)
    assert found["p1db_dbm"] == pytest.approx(-7.142, abs=0.01)
    assert found["p1db_q_dbm" if swapped else "p1db_i_dbm"] == pytest.approx(-7.142, abs=0.01)
    assert found["p1db_i_dbm" if swapped else "p1db_q_dbm"] == pytest.approx(-5.887, abs=0.01)
    assert ("lesser of I and Q is " + ("Q" if swapped else "I")) in text
    assert found["emitter_ratio"] == pytest.approx(4e-3 / (1.2 * 0.5e-3 * 10 ** (4.858 / 20)), rel=2e-3)
    assert "least side e_in" in text
    assert found["vce_max_v"] == 1.4 and found["mos_vmax_v"] == 2.4


def test_p1db_missing_step_or_unsaved_emitter_fails(tmp_path):
    p1db_run(tmp_path, [0, 0.6, 1.8], [0, 0.4, 1.4])
    text = (tmp_path / "conditions.txt").read_text()
    (tmp_path / "conditions.txt").write_text(text.replace("stop_1", "stopped_1"))
    with pytest.raises(MeasureError):
        post.post_p1db(tmp_path)
    (tmp_path / "conditions.txt").write_text(text)
    (tmp_path / "emitter.txt").unlink()
    with pytest.raises(MeasureError):
        post.post_p1db(tmp_path)
    p1db_run(tmp_path, [0, 0.6, 1.8], [0, 0.4, 1.4], saved=False)
    with pytest.raises(MeasureError, match="no RF"):
        post.post_p1db(tmp_path)


# ------------------------------------------------------------------------------
# Compressed step over half an IF period
# ------------------------------------------------------------------------------

def compressed_output(time, fundamental=0.4, phase=0.9):
    """An IF output with odd harmonics from -20 dBc down to -66 dBc, LO leakage and RF feedthrough."""
    angle = 2 * np.pi * 1e9 * time + phase
    harmonics = {3: (-0.1, 0.0), 5: (0.02, 0.7), 7: (0.01, -1.1), 9: (0.005, 2.0), 11: (0.002, 0.3),
                 13: (0.003, 1.2), 17: (0.001, -0.4), 21: (0.0005, 2.5)}
    signal = 3e-3 + fundamental * np.cos(angle)
    for order, (share, offset) in harmonics.items():
        signal = signal + share * fundamental * np.cos(order * angle + offset)
    return (signal + 3e-3 * np.cos(2 * np.pi * 240e9 * time) + 1e-3 * np.cos(2 * np.pi * 241e9 * time)
            + 0.5e-3 * np.cos(2 * np.pi * 481e9 * time + 0.2))


@pytest.mark.parametrize("start", [0.6e-9, 0.85e-9, 1.1e-9])
def test_half_period_fit_reads_a_compressed_tone(start):
    time = np.arange(0, 2e-9, 0.1e-12)
    data = np.column_stack([time, compressed_output(time), -compressed_output(time, 0.2)])
    stop = start + 0.5e-9
    level, tone = post.component(data, 1, 1e9, post.step_tones(1e9, 240e9, 1), stop, 0.5e-9)
    assert abs(tone) == pytest.approx(0.4, rel=1e-4)
    assert np.angle(tone) == pytest.approx(0.9, abs=1e-3)
    assert level == pytest.approx(3e-3, abs=2e-5)
    _, inverted = post.component(data, 2, 1e9, post.step_tones(1e9, 240e9, 1), stop, 0.5e-9)
    assert abs(inverted) == pytest.approx(0.2, rel=1e-4)
    assert np.angle(-inverted) == pytest.approx(0.9, abs=1e-3)



def test_half_period_fit_refuses_short_or_garbled_steps(tmp_path):
    time = np.arange(0, 2e-9, 0.1e-12)
    data = np.column_stack([time, compressed_output(time), compressed_output(time)])
    with pytest.raises(MeasureError, match="cannot separate"):
        post.component(data, 1, 1e9, post.step_tones(1e9, 240e9, 1), 1.0e-9, 0.2e-9)
    with pytest.raises(MeasureError):
        post.component(data, 1, 1e9, post.step_tones(1e9, 240e9, 1), 2.2e-9, 0.5e-9)

    p1db_run(tmp_path, [0, 0.6, 1.8], [0, 0.4, 1.4], settle=0.1e-9, window=0.5e-9)
    lines = (tmp_path / "p1db.txt").read_text().splitlines()
    lines[len(lines) - 100] = lines[len(lines) - 100].rsplit(" ", 1)[0] + " nan"
    (tmp_path / "p1db.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not finite"):
        post.post_p1db(tmp_path)
    p1db_run(tmp_path, [0, 0.6, 1.8], [0, 0.4, 1.4], settle=0.1e-9, window=0.5e-9)
    text = (tmp_path / "conditions.txt").read_text()
    (tmp_path / "conditions.txt").write_text(text.replace("window_2 5e-10", "window_2 2e-10"))
    with pytest.raises(MeasureError, match="cannot separate"):
        post.post_p1db(tmp_path)
