# ------------------------------------------------------------------------------
# test_trim.py    offset search and gain codes on synthetic channels
# ------------------------------------------------------------------------------

import pytest

from atavist import trim

LSB = 3.6e-3


def channel_model(offsets):
    """Output offset of each channel: its own offset plus (2s + 1) half steps of the DAC."""
    calls = []

    def measure(codes):
        calls.append(dict(codes))
        return {channel: offsets[channel] + LSB * (2 * codes[channel] + 1) / 2 for channel in offsets}
    return measure, calls


@pytest.mark.parametrize("offset_i, offset_q", [(23e-3, -17e-3), (-17e-3, 23e-3), (0.0, 1e-3), (-51e-3, 40e-3)])
def test_offset_search_finds_the_nearest_code(offset_i, offset_q):
    measure, calls = channel_model({"i": offset_i, "q": offset_q})
    result = trim.offset_search(measure)
    for channel, offset in (("i", offset_i), ("q", offset_q)):
        best = min(range(-16, 16), key=lambda code: abs(offset + LSB * (2 * code + 1) / 2))
        assert result.codes[channel] == best
        assert abs(result.residual_v[channel]) <= LSB / 2 + 1e-12
        assert not result.saturated[channel]
    assert len(calls) == 5


def test_offset_search_reports_saturation_both_ways():
    measure, calls = channel_model({"i": -90e-3, "q": 90e-3})
    result = trim.offset_search(measure)
    assert result.codes == {"i": 15, "q": -16}
    assert result.saturated == {"i": True, "q": True}
    # code -16 is never a trial, so the low rail takes one more run
    assert len(calls) == 6 and calls[-1] == {"i": 15, "q": -16}


def test_offset_search_reads_each_channel_from_the_first_run_at_its_code():
    # each channel also moves by 0.2 mV for each code of the other, far more than the macro's 2.5 uV
    calls = []

    def measure(codes):
        calls.append(dict(codes))
        return {"i": 7e-3 + LSB * (2 * codes["i"] + 1) / 2 + 0.2e-3 * codes["q"],
                "q": -9e-3 + LSB * (2 * codes["q"] + 1) / 2 + 0.2e-3 * codes["i"]}

    result = trim.offset_search(measure)
    assert [(call["i"], call["q"]) for call in calls] == [(0, 0), (-8, 8), (-4, 4), (-2, 2), (-3, 3)]
    # I at -3 was read with Q at 3 in the last run, Q at 2 with I at -2 in the one before
    assert result.codes == {"i": -3, "q": 2}
    assert result.residual_v["i"] == pytest.approx(7e-3 + LSB * -2.5 + 0.2e-3 * 3)
    assert result.residual_v["q"] == pytest.approx(-9e-3 + LSB * 2.5 + 0.2e-3 * -2)


def test_offset_search_fails_on_a_missing_channel():
    with pytest.raises(KeyError):
        trim.offset_search(lambda codes: {"i": 1e-3})


def test_offset_search_with_swapped_dac_sign_does_not_converge():
    def measure(codes):
        return {channel: 10e-3 - LSB * (2 * codes[channel] + 1) / 2 for channel in codes}
    result = trim.offset_search(measure)
    assert all(abs(value) > LSB for value in result.residual_v.values())


def test_signed_words():
    assert trim.signed({"i": 0, "q": 31}) == {"i": -16, "q": 15}
    assert trim.signed({"i": 16, "q": 15}) == {"i": 0, "q": -1}


def test_gain_codes_split_and_sign():
    assert trim.gain_codes(0.48) == {"i": 6, "q": 10}
    assert trim.gain_codes(-0.48) == {"i": 10, "q": 6}
    odd = trim.gain_codes(0.36)
    assert (odd["q"] - 8) - (odd["i"] - 8) == 3 and abs((odd["q"] - 8) + (odd["i"] - 8)) == 1
    assert trim.gain_codes(0.0) == {"i": 8, "q": 8}


def test_gain_codes_pass_a_clamped_excess_to_the_other_channel():
    assert trim.gain_codes(0.72, start={"i": 1, "q": 8}) == {"i": 0, "q": 13}
    assert trim.gain_codes(-0.72, start={"i": 8, "q": 1}) == {"i": 13, "q": 0}
    assert trim.gain_codes(10.0) == {"i": 0, "q": 15}
