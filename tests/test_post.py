# ------------------------------------------------------------------------------
# test_post.py    bench figures from synthetic run folders
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from atavist import post
from atavist.measure import MeasureError


def write_run(folder, name, time, columns, conditions):
    np.savetxt(folder / name, np.column_stack([time, *columns]))
    (folder / "conditions.txt").write_text("".join(f"{key} {value}\n" for key, value in conditions.items()))


def figures(text):
    found = {}
    for line in text.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=", 1)
            found[name.strip()] = float(value.split()[0])
    return found


@pytest.mark.parametrize("q_lead, expected", [(90, 90), (-90, -90)])
def test_conv_gain_and_phase(tmp_path, capsys, q_lead, expected):
    # -30 dBm in, 0.2 V peak on I into 100 ohm is 23 dB, Q 1 dB lower
    time = np.linspace(0, 1.2e-9, 6001)
    amplitude_q = 0.2 * 10 ** (-1 / 20)
    channel_i = 0.2 * np.cos(2 * np.pi * 1e9 * time)
    channel_q = amplitude_q * np.cos(2 * np.pi * 1e9 * time + math.radians(q_lead))
    write_run(tmp_path, "conv.txt", time, [channel_i, channel_q], {"prf_dbm": -30, "fif_hz": 1e9, "window_s": 1e-9})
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
