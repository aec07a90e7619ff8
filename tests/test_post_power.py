# ------------------------------------------------------------------------------
# test_post_power.py    power-down figures from synthetic runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from atavist import measure, post
from atavist.measure import MeasureError
from printed import figures, write_conditions

# ------------------------------------------------------------------------------
# Settling and edges
# ------------------------------------------------------------------------------

TIME = np.linspace(0, 10e-6, 10001)


def test_falling_edge_is_the_last_one_interpolated():
    pd = np.where((TIME > 2e-6) & (TIME < 4e-6), 2.5, 0.0)
    pd[(TIME > 6e-6) & (TIME < 7.0005e-6)] = 2.5
    assert measure.last_falling_edge(TIME, pd, 1.25) == pytest.approx(7.0005e-6, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.last_falling_edge(TIME, np.zeros_like(TIME), 1.25)


def exponential(tau, start=1e-6, final=1.0):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


@pytest.mark.parametrize("first, second, worst", [(100e-9, 200e-9, 1), (200e-9, 100e-9, 0)])
def test_settling_is_the_slower_signal_in_either_order(first, second, worst):
    signals = [exponential(first), exponential(second)]
    seconds, index = measure.settling_time(TIME, signals, [1.0, 1.0], [0.01, 0.01], 1e-6)
    # 1 % of a first-order step: tau ln 100
    assert seconds == pytest.approx(200e-9 * np.log(100), abs=2e-9)
    assert index == worst


def test_settling_counts_from_the_start_given():
    seconds, _ = measure.settling_time(TIME, [exponential(100e-9)], [1.0], [0.01], 0.5e-6)
    assert seconds == pytest.approx(0.5e-6 + 100e-9 * np.log(100), abs=2e-9)


def test_unsettled_or_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.settling_time(TIME, [exponential(5e-6)], [1.0], [0.01], 1e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(TIME, [exponential(100e-9)], [1.0], [0.0], 1e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(TIME, [exponential(100e-9)], [1.0, 1.0], [0.01, 0.01], 1e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(TIME, [exponential(100e-9)], [1.0], [0.01], 11e-6)
    with pytest.raises(MeasureError):
        measure.settling_time(TIME[::-1], [exponential(100e-9)], [1.0], [0.01], 1e-6)


# ------------------------------------------------------------------------------
# Wake run
# ------------------------------------------------------------------------------

def wake_run(tail_tau=100e-9, cm_tau=50e-9):
    """pd falls at 1 us; ten tails at 0.15 V, IF common modes at 1.0 V."""
    pd = np.where(TIME < 1e-6, 2.5, 0.0)
    tails = [0.15 * exponential(tail_tau) for _ in range(10)]
    cms = [exponential(cm_tau), exponential(cm_tau)]
    return np.column_stack([TIME, pd, *tails, *cms])


def test_wake_time_known_answer():
    seconds, last = post.wake_time(wake_run())
    assert seconds == pytest.approx(100e-9 * np.log(100), abs=2e-9)
    assert last.startswith("tail_")


def test_wake_time_common_mode_band_is_in_volts():
    # 10 mV of a 1 V step is 1 %: tau ln 100, and the common mode is the slower
    seconds, last = post.wake_time(wake_run(tail_tau=20e-9, cm_tau=300e-9))
    assert seconds == pytest.approx(300e-9 * np.log(100), abs=3e-9)
    assert last == "if_cm_i"


def test_wake_run_garbled_fails():
    data = wake_run()
    with pytest.raises(MeasureError):
        post.wake_time(data[:, :-1])
    dead = data.copy()
    dead[:, 2] = 0.0
    with pytest.raises(MeasureError):
        post.wake_time(dead)
    with pytest.raises(MeasureError):
        post.wake_time(np.column_stack([TIME, np.zeros_like(TIME), data[:, 2:]]))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

STATES = {"pd_iref_ua": 1.2, "pd_no_iref_ua": 0.001, "held_no_iref_ua": 0.002}
STRESS = {"pd_tran_ua": 1.2, "lo_vce_max_v": 0.01, "lo_mos_vmax_v": 2.5, "wake_vce_max_v": 1.4,
          "wake_mos_vmax_v": 2.54}


@pytest.mark.parametrize("present, absent, worst", [(1.2, 3.4, 3.4), (3.4, 1.2, 3.4)])
def test_pd_current_is_the_largest_state(tmp_path, capsys, present, absent, worst):
    write_conditions(tmp_path, {**STATES, "pd_iref_ua": present, "pd_no_iref_ua": absent})
    post.post_pd_states(tmp_path)
    assert figures(capsys.readouterr().out)["pd_current_ua"] == pytest.approx(worst)


def test_pd_states_missing_fails(tmp_path):
    write_conditions(tmp_path, {key: value for key, value in STATES.items() if key != "held_no_iref_ua"})
    with pytest.raises(MeasureError):
        post.post_pd_states(tmp_path)


@pytest.mark.parametrize("lo, wake, worst", [(0.3, 1.4, 1.4), (1.5, 1.4, 1.5)])
def test_powerdown_stress_is_the_larger_run(tmp_path, capsys, lo, wake, worst):
    write_conditions(tmp_path, {**STRESS, "lo_vce_max_v": lo, "wake_vce_max_v": wake})
    np.savetxt(tmp_path / "wake.txt", wake_run())
    post.post_powerdown(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["vce_max_v"] == pytest.approx(worst)
    assert found["mos_vmax_v"] == pytest.approx(2.54)
    assert found["wake_time_ns"] == pytest.approx(100 * np.log(100), abs=2)


def test_powerdown_without_wake_run_fails(tmp_path):
    write_conditions(tmp_path, STRESS)
    with pytest.raises(MeasureError):
        post.post_powerdown(tmp_path)
    np.savetxt(tmp_path / "wake.txt", wake_run())
    write_conditions(tmp_path, {**STRESS, "wake_vce_max_v": -10})
    with pytest.raises(MeasureError):
        post.post_powerdown(tmp_path)
