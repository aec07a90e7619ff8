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


# ------------------------------------------------------------------------------
# Slow iref with vdd up
# ------------------------------------------------------------------------------

SWEEP = np.arange(0, 100.25e-6, 0.5e-6)
IREF_STRESS = {"sweep_vce_max_v": 1.62, "sweep_mos_vmax_v": 2.51, "ramps_vce_max_v": 1.67,
               "ramps_mos_vmax_v": 2.49}


def release_sweep(threshold=12e-6, level=2.5):
    """vddi held at vss below the threshold and at `level` above it, with a slight droop."""
    vddi = np.where(SWEEP > threshold, level - 0.02 * SWEEP / 100e-6, 1e-7)
    return np.column_stack([SWEEP, vddi])


def test_first_rising_edge_is_the_first_one_interpolated():
    scale = np.linspace(0, 10, 101)
    signal = np.where((scale > 2) & (scale < 4), 1.0, 0.0) + np.where(scale > 6, 1.0, 0.0)
    assert measure.first_rising_edge(scale, signal, 0.5) == pytest.approx(2.05, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.first_rising_edge(scale, 1 - np.where(scale > 6, 1.0, 0.0), 0.5)
    with pytest.raises(MeasureError):
        measure.first_rising_edge(scale, signal[:-1], 0.5)


@pytest.mark.parametrize("threshold", [12e-6, 24e-6])
def test_release_current_known_answer(threshold):
    # the step lies between the grid point at the threshold and the next one
    assert post.release_current(release_sweep(threshold)) == pytest.approx(threshold + 0.25e-6, abs=0.01e-6)


def test_release_current_garbled_fails():
    data = release_sweep()
    with pytest.raises(MeasureError):
        post.release_current(np.column_stack([data, data[:, 1]]))
    with pytest.raises(MeasureError):
        post.release_current(data[::-1])
    with pytest.raises(MeasureError):
        post.release_current(np.column_stack([SWEEP, np.full_like(SWEEP, 1e-7)]))


def drop_ramp(threshold=50.1e-6, level=2.5):
    """iref rises from 0 to 100 uA over 10 us, holds 0.5 us and falls back over 10 us, in 0.5 uA steps.

    vddi comes up at 60 uA on the rise and goes down below the threshold on the fall.
    """
    time = np.linspace(0, 21e-6, 421)
    rise = time < 10e-6
    fall = (time >= 10.5e-6) & (time < 20.5e-6)
    iref = np.where(rise, 100e-6 * time / 10e-6, 100e-6)
    iref = np.where(fall, 100e-6 * (1 - (time - 10.5e-6) / 10e-6), iref)
    iref = np.where(time >= 20.5e-6, 0.0, iref)
    up = np.where(rise, iref > 60e-6, True)
    vddi = np.where(up & (iref > threshold), level, 1e-6)
    return np.column_stack([time, iref, vddi])


@pytest.mark.parametrize("threshold", [50.1e-6, 25.1e-6])
def test_drop_current_known_answer(threshold):
    # vddi steps between the samples at threshold + 0.4 uA and threshold - 0.1 uA, read at their middle
    assert post.drop_current(drop_ramp(threshold)) == pytest.approx(threshold + 0.15e-6, abs=0.01e-6)


def test_drop_current_garbled_fails():
    data = drop_ramp()
    with pytest.raises(MeasureError):
        post.drop_current(data[:, :2])
    with pytest.raises(MeasureError):
        post.drop_current(data[::-1])
    with pytest.raises(MeasureError):
        post.drop_current(np.column_stack([data[:, :2], np.full(len(data), 2.5)]))
    with pytest.raises(MeasureError):
        post.drop_current(np.column_stack([data[:, :2], np.full(len(data), 1e-6)]))


@pytest.mark.parametrize("sweep, ramps, worst", [(1.62, 1.67, 1.67), (1.67, 1.62, 1.67)])
def test_iref_sweep_stress_is_the_worst_run(tmp_path, capsys, sweep, ramps, worst):
    write_conditions(tmp_path, {**IREF_STRESS, "sweep_vce_max_v": sweep, "ramps_vce_max_v": ramps})
    np.savetxt(tmp_path / "release.txt", release_sweep())
    np.savetxt(tmp_path / "drop.txt", drop_ramp())
    post.post_iref_sweep(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["vce_max_v"] == pytest.approx(worst)
    assert found["mos_vmax_v"] == pytest.approx(2.51)
    assert found["release_ua"] == pytest.approx(12.25, abs=0.01)
    assert found["drop_ua"] == pytest.approx(50.25, abs=0.01)


def test_iref_sweep_missing_or_dead_fails(tmp_path):
    write_conditions(tmp_path, IREF_STRESS)
    with pytest.raises(MeasureError):
        post.post_iref_sweep(tmp_path)
    np.savetxt(tmp_path / "release.txt", release_sweep())
    with pytest.raises(MeasureError):
        post.post_iref_sweep(tmp_path)
    np.savetxt(tmp_path / "drop.txt", drop_ramp())
    write_conditions(tmp_path, {key: value for key, value in IREF_STRESS.items() if key != "ramps_vce_max_v"})
    with pytest.raises(MeasureError):
        post.post_iref_sweep(tmp_path)
    write_conditions(tmp_path, {**IREF_STRESS, "ramps_vce_max_v": -10})
    with pytest.raises(MeasureError):
        post.post_iref_sweep(tmp_path)
