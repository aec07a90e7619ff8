# ------------------------------------------------------------------------------
# test_model.py    behavioural model against known answers
# ------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from atavist import model
from atavist.model import ModelError


def channel(conversion_s=0.01, conversion_deg=0.0, zt_ohm=300.0, poles=(-15e9,), zeros=(), **extra):
    return model.Channel(conversion_s=conversion_s, conversion_deg=conversion_deg, zt_ohm=zt_ohm,
                         poles_hz=[complex(p) for p in poles], zeros_hz=[complex(z) for z in zeros], **extra)


def macro(i=None, q=None, compression_v2=0.0):
    return model.Macro("typical", compression_v2, {"i": i or channel(conversion_deg=90.0), "q": q or channel()})


# ------------------------------------------------------------------------------
# Gain, response and phase
# ------------------------------------------------------------------------------

def test_gain_is_the_ssb_power_ratio():
    # 0.01 A/V * 300 ohm = 3 V/V of drive; -30 dBm drive is 0.8944 V open circuit
    part = channel(poles=(-1e15,))
    peak = 3 * math.sqrt(8 * 100 * 1e-6)
    expected = 10 * math.log10(peak ** 2 / 200 / 1e-3) + 30
    assert macro(part, part).gain_db("i") == pytest.approx(expected, abs=1e-3)


def test_single_pole_falls_3_db_at_the_pole():
    part = channel(zt_ohm=100.0, poles=(-10e9,))
    assert abs(part.transimpedance(10e9)) == pytest.approx(100 / math.sqrt(2), rel=1e-9)
    assert np.angle(part.transimpedance(10e9), deg=True) == pytest.approx(-45.0, abs=1e-9)
    # measured from 1 GHz, the 3 dB point of one 10 GHz pole sits a little above it
    assert macro(part, part).bandwidth_hz("i") == pytest.approx(10.1e9, rel=0.01)


def test_zero_lifts_the_response():
    flat = channel(zt_ohm=100.0, poles=(-10e9, -10e9), zeros=(-10e9,))
    assert abs(flat.transimpedance(10e9)) == pytest.approx(100 / math.sqrt(2), rel=1e-9)


def test_response_is_hermitian_for_signed_frequencies():
    part = channel(poles=(complex(-8e9, 6e9), complex(-8e9, -6e9)), zeros=(-40e9,))
    assert part.transimpedance(-3e9) == pytest.approx(np.conj(part.transimpedance(3e9)))


def test_iq_phase_sign_follows_the_lagging_channel():
    assert macro().iq_phase_deg() == pytest.approx(90.0, abs=1e-9)
    swapped = macro(channel(), channel(conversion_deg=90.0))
    assert swapped.iq_phase_deg() == pytest.approx(-90.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def test_cubic_compression_gives_its_1_db_point():
    k3 = 0.5
    squeezed = macro(compression_v2=k3)
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) / k3)
    assert squeezed.p1db_dbm() == pytest.approx(10 * math.log10(amplitude ** 2 / 800 / 1e-3), abs=1e-9)
    drop = squeezed.gain_db("i", prf_dbm=squeezed.p1db_dbm()) - squeezed.gain_db("i", prf_dbm=-60)
    assert drop == pytest.approx(-1.0, abs=1e-3)


def test_no_compression_has_no_1_db_point():
    with pytest.raises(ModelError):
        macro(compression_v2=0.0).p1db_dbm()


# ------------------------------------------------------------------------------
# Imbalance, offset and codes
# ------------------------------------------------------------------------------

def test_imbalance_in_both_orders():
    high, low = channel(conversion_s=0.0106), channel(conversion_s=0.01)
    expected = 20 * math.log10(1.06)
    assert macro(high, low).imbalance_db() == pytest.approx(expected, abs=1e-9)
    assert macro(low, high).imbalance_db() == pytest.approx(-expected, abs=1e-9)


def test_gain_code_is_relative_to_code_8():
    steps = [0.13 * code for code in range(16)]
    part = channel(gain_code_db=steps)
    assert 20 * math.log10(part.gain_code(9)) == pytest.approx(0.13, abs=1e-12)
    assert 20 * math.log10(part.gain_code(0)) == pytest.approx(-1.04, abs=1e-12)
    with pytest.raises(ModelError):
        part.gain_code(16)


def test_offset_table_and_its_codes():
    table = [0.012 + 0.004 * code for code in model.OFFSET_CODES]
    part = channel(offset_v=table)
    assert part.offset(-16) == pytest.approx(0.012 - 0.064)
    assert part.offset(15) == pytest.approx(0.012 + 0.060)
    with pytest.raises(ModelError):
        part.offset(16)


def test_waveform_carries_gain_phase_and_offset():
    rate, count = 64e9, 256
    time = np.arange(count) / rate
    tone = 0.1 * np.exp(2j * math.pi * 1e9 * time)
    offsets = [0.004 * code for code in model.OFFSET_CODES]
    wide = channel(poles=(-1e15,), offset_v=offsets)
    shifted = channel(poles=(-1e15,), conversion_deg=90.0, offset_v=offsets)
    waves = macro(shifted, wide).outputs(tone, rate, {"i": 8, "q": 8}, {"i": 2, "q": -1})
    assert np.mean(waves["i"]) == pytest.approx(0.008, abs=1e-9)
    assert np.mean(waves["q"]) == pytest.approx(-0.004, abs=1e-9)
    assert np.max(waves["q"]) - np.mean(waves["q"]) == pytest.approx(0.1 * 0.01 * 300, rel=1e-6)
    # I leads Q by a quarter of the 1 GHz period
    lead = np.argmax(waves["i"][:64]) - np.argmax(waves["q"][:64])
    assert lead % 64 == 64 - 16


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noiseless_circuit_has_the_3_db_of_its_image():
    assert macro().noise_figure_db("i") == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_circuit_noise_equal_to_one_source_band_adds_to_the_figure():
    plain = macro()
    gain_v2_w = abs(plain.output_tone("i", -30)) ** 2 / 2 / 1e-6
    source = model.BOLTZMANN * model.T0 * gain_v2_w
    noisy = macro(channel(conversion_deg=90.0, noise_v2_hz=source))
    assert noisy.noise_figure_db("i") == pytest.approx(10 * math.log10(3), abs=1e-9)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    original = macro(channel(poles=(complex(-8e9, 6e9), complex(-8e9, -6e9)), zeros=(-40e9,)), compression_v2=0.3)
    model.save(original, tmp_path / "model.json")
    again = model.load(tmp_path / "model.json")
    assert again.gain_db("i") == pytest.approx(original.gain_db("i"))
    assert again.channels["i"].poles_hz == original.channels["i"].poles_hz


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"format": "atavist-quad model 1", "compression_v2": ')
    with pytest.raises(ModelError, match="not JSON"):
        model.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda table: table["channels"]["q"].pop("zt_ohm"), "zt_ohm is missing"),
    (lambda table: table["channels"]["i"].update(conversion_s="high"), "not a finite number"),
    (lambda table: table["channels"]["i"].update(poles_hz=[[1e9, 0]]), "left half plane"),
    (lambda table: table["channels"]["i"].update(offset_v=[0.0] * 31), "must list 32"),
    (lambda table: table.update(format="nokit model"), "not a parameter set"),
])
def test_bad_parameters_fail(change, message):
    table = model.to_dict(macro())
    table = json.loads(json.dumps(table))
    change(table)
    with pytest.raises(ModelError, match=message):
        model.from_dict(table)
