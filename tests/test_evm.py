# ------------------------------------------------------------------------------
# test_evm.py    QPSK EVM and trim of model instances
# ------------------------------------------------------------------------------

import csv
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from atavist import evm, model
from atavist.measure import MeasureError
from atavist.model import BOLTZMANN, OFFSET_CODES, T0, ModelError

CASES = Path(__file__).parent / "cases"
MODEL = CASES / "model" / "typical.json"
SPREADS = CASES / "evm" / "spreads.json"

CONVERSION, ZT = 0.00484, 267.0
RATE = 20e9


def flat(poles=(-1e15,), noise=0.0, compression=0.0, q_deg=0.0):
    def channel(degrees):
        return model.Channel(conversion_s=CONVERSION, conversion_deg=degrees, zt_ohm=ZT,
                             poles_hz=[complex(pole) for pole in poles],
                             gain_code_db=[0.13 * (code - 8) for code in range(16)],
                             offset_v=[3.8e-3 * code for code in OFFSET_CODES], noise_v2_hz=noise)
    return model.Macro("typical", compression, {"i": channel(90.0), "q": channel(q_deg)})


@pytest.fixture(scope="module")
def signal():
    return evm.qpsk(RATE)


def evm_of(macro, signal, delay_s=0.0, noise_seed=None):
    return evm.link_evm(macro, signal, delay_s, evm.CENTRE, evm.ZERO, noise_seed)


# ------------------------------------------------------------------------------
# Signal and receiver
# ------------------------------------------------------------------------------

def test_symbol_rate_fills_the_bandwidth():
    assert evm.symbol_rate(13.3e9) == 21.0e9
    assert evm.symbol_rate(12.98e9) == 20.5e9
    with pytest.raises(MeasureError):
        evm.symbol_rate(0.2e9)


def test_signal_power_and_spectrum(signal):
    power = np.mean(np.abs(signal.envelope) ** 2) / (8 * 100)
    assert 10 * math.log10(power / 1e-3) == pytest.approx(-25.0, abs=1e-6)
    spectrum = np.abs(np.fft.fft(signal.envelope)) ** 2
    frequency = np.fft.fftfreq(len(spectrum), 1 / signal.sample_rate)
    assert spectrum[np.abs(frequency) > 0.63 * RATE].sum() < 1e-20 * spectrum.sum()


def test_ideal_instance(signal):
    macro = flat()
    assert abs(evm.best_delay(macro, signal)) < 0.2e-12
    assert evm_of(macro, signal) < 0.01
    assert evm_of(flat(q_deg=180.0), signal) < 0.01


def test_delay_follows_one_pole():
    # a 100 GHz pole delays a 5 GBd signal by about 1 / (2 pi 100 GHz) = 1.59 ps
    slow = evm.qpsk(5e9, count=1024)
    assert evm.best_delay(flat(poles=(-100e9,)), slow) == pytest.approx(1.59e-12, abs=0.1e-12)


# ------------------------------------------------------------------------------
# Known errors
# ------------------------------------------------------------------------------

def rms_signal():
    """RMS of I + jQ at the symbol centres, |g Z| sqrt(8 R P), which the matched filter keeps."""
    return CONVERSION * ZT * math.sqrt(8 * 100 * 1e-3 * 10 ** (-25 / 10))


@pytest.mark.parametrize("offset_i, offset_q", [(5e-3, 0.0), (0.0, -5e-3), (3e-3, 4e-3)])
def test_known_offset(signal, offset_i, offset_q):
    macro = evm.adjusted(flat(), offsets_v={"i": offset_i, "q": offset_q})
    expected = 100 * math.hypot(offset_i, offset_q) / rms_signal()
    assert expected == pytest.approx(7.69, abs=0.01)
    assert evm_of(macro, signal) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("imbalance_db", [1.0, -1.0])
def test_known_imbalance(signal, imbalance_db):
    # gains a and b on I and Q leave an image of (a - b) / (a + b)
    ratio = 10 ** (abs(imbalance_db) / 20)
    expected = 100 * (ratio - 1) / (ratio + 1)
    assert expected == pytest.approx(5.750, abs=0.001)
    assert evm_of(evm.adjusted(flat(), imbalance_db=imbalance_db), signal) == pytest.approx(expected, rel=0.01)


def test_known_phase_error(signal):
    # a phase error e alone leaves an image of tan(e / 2)
    expected = 100 * math.tan(math.radians(5.0) / 2)
    assert evm_of(evm.adjusted(flat(), phase_error_deg=5.0), signal) == pytest.approx(expected, rel=0.01)


def test_source_noise_density(signal):
    # with no signal each output carries 2 k T0 Gv over fs / 2
    macro = flat()
    rng = np.random.default_rng(5)
    noise = evm.source_noise(len(signal.envelope), signal.sample_rate, rng)
    outputs = macro.outputs(noise, signal.sample_rate, evm.CENTRE, evm.ZERO)
    gain_v2_w = abs(macro.output_tone("i", -30.0)) ** 2 / 2 / 1e-6
    expected = 2 * BOLTZMANN * T0 * gain_v2_w * signal.sample_rate / 2
    for channel in ("i", "q"):
        assert np.var(outputs[channel]) == pytest.approx(expected, rel=0.03)


# ------------------------------------------------------------------------------
# Instances and trim
# ------------------------------------------------------------------------------

def test_adjusted_sets_the_drawn_figures():
    base = model.load(MODEL)
    drawn = evm.Draw(offset_mv={"i": 30.0, "q": -20.0}, imbalance_db=-0.4, phase_error_deg=0.7)
    part = evm.instance_of(base, drawn)
    assert part.channels["i"].offset(0) == pytest.approx(30e-3)
    assert part.channels["q"].offset(0) == pytest.approx(-20e-3)
    assert part.channels["i"].offset(1) - part.channels["i"].offset(0) == pytest.approx(3.8e-3)
    assert part.imbalance_db() == pytest.approx(-0.4, abs=1e-9)
    assert part.iq_phase_deg() == pytest.approx(90.7, abs=1e-9)
    assert base.channels["i"].offset(0) == 0.0

    mirrored = evm.adjusted(flat(q_deg=180.0), phase_error_deg=1.0)
    assert mirrored.iq_phase_deg() == pytest.approx(-91.0, abs=1e-9)


def test_draws_follow_the_spread():
    spread = {"mean_mv": 4.0, "sigma_mv": 20.0, "imbalance_sigma_db": 0.1,
              "phase_error_mean_deg": 0.3, "phase_error_sigma_deg": 0.2}
    rng = np.random.default_rng(7)
    draws = [evm.draw(spread, rng) for _ in range(4000)]
    offsets = np.array([[item.offset_mv["i"], item.offset_mv["q"]] for item in draws])
    imbalances = np.array([item.imbalance_db for item in draws])
    phases = np.array([item.phase_error_deg for item in draws])
    assert np.mean(offsets) == pytest.approx(4.0, abs=0.5)
    assert np.sqrt(np.mean(offsets ** 2)) == pytest.approx(20.0, rel=0.03)
    assert np.mean(imbalances) == pytest.approx(0.0, abs=0.005)
    assert np.mean(imbalances < 0) == pytest.approx(0.5, abs=0.03)
    assert np.sqrt(np.mean(imbalances ** 2)) == pytest.approx(0.1, rel=0.03)
    assert np.mean(phases) == pytest.approx(0.3, abs=0.01) and np.std(phases) == pytest.approx(0.2, rel=0.03)


def test_delay_outside_the_search_fails():
    # 150 poles at 200 GHz delay the signal by 119 ps, past two symbols at 20 GBd
    with pytest.raises(MeasureError, match="edge"):
        evm.best_delay(flat(poles=(-200e9,) * 150), evm.qpsk(20e9, count=256))


def test_trim_of_an_instance(signal):
    drawn = evm.Draw(offset_mv={"i": 30.0, "q": -20.0}, imbalance_db=0.5, phase_error_deg=0.0)
    _, item = evm.run_instance(flat(), drawn, signal, 0.0, 1)
    assert item.offset_codes == {"i": -8, "q": 5}
    assert item.gain_codes == {"i": 6, "q": 10}
    assert all(abs(value) <= 1.9 for value in item.residual_mv.values())
    assert abs(item.residual_db) < 0.07
    assert item.saturated == {"i": False, "q": False} and item.clamped == {"i": False, "q": False}
    assert item.evm_before > 50 and item.evm_after < 4


def test_saturated_and_clamped_instance(signal):
    drawn = evm.Draw(offset_mv={"i": 80.0, "q": 0.0}, imbalance_db=2.5, phase_error_deg=0.0)
    _, item = evm.run_instance(flat(), drawn, signal, 0.0, 1)
    assert item.saturated == {"i": True, "q": False}
    assert item.offset_codes["i"] == -16 and item.residual_mv["i"] == pytest.approx(19.2)
    assert item.gain_codes == {"i": 0, "q": 15} and item.clamped == {"i": True, "q": True}


@pytest.mark.parametrize("values", [(3.0, 9.0), (9.0, 3.0)])
def test_worst_pick(values):
    items = [SimpleNamespace(number=number, evm_after=value, evm_before=10 - value)
             for number, value in enumerate(values, 1)]
    assert worst_number(items, "evm_after") == 1 + values.index(9.0)
    assert worst_number(items, "evm_before") == 1 + values.index(3.0)


def worst_number(items, figure):
    return evm.worst(items, figure).number


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_run_on_the_stand_in(tmp_path, capsys):
    instances = evm.run(MODEL, SPREADS, tmp_path, count=4)
    text = capsys.readouterr().out
    assert "20.5 GBd" in text and "-25 dBm available" in text
    with open(tmp_path / "evm.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["instance"]) for row in rows] == [1, 2, 3, 4]
    assert all(float(row["evm_after_pct"]) < float(row["evm_before_pct"]) for row in rows)
    assert len(instances) == 4
    assert 0 < (tmp_path / "evm_histogram.png").stat().st_size < 60_000


@pytest.mark.parametrize("model_path, spreads_path, message", [
    (CASES / "evm" / "absent.json", SPREADS, "missing"),
    (CASES / "evm" / "garbled_model.json", SPREADS, "not JSON"),
    (MODEL, CASES / "evm" / "absent.json", "missing"),
    (MODEL, CASES / "evm" / "garbled_spreads.json", "not JSON"),
    (MODEL, CASES / "evm" / "spreads_without_tt.json", "no process 'tt'"),
])
def test_missing_or_garbled_inputs_fail(tmp_path, capsys, model_path, spreads_path, message):
    with pytest.raises(SystemExit) as stop:
        evm.main(["--model", str(model_path), "--spreads", str(spreads_path), "--out", str(tmp_path / "out")])
    assert stop.value.code != 0 and message in str(stop.value.code)
    assert not (tmp_path / "out").exists()


def test_unknown_corner_fails(tmp_path):
    macro = model.load(MODEL)
    macro.corner = "nominal"
    model.save(macro, tmp_path / "nominal.json")
    with pytest.raises(ModelError, match="corner"):
        evm.run(tmp_path / "nominal.json", SPREADS, tmp_path / "out", count=1)
