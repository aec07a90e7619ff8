# ------------------------------------------------------------------------------
# trim.py    offset and gain trim of the I and Q channels
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

OFFSET_BITS = 5
OFFSET_LOW, OFFSET_HIGH = -16, 15
GAIN_LOW, GAIN_HIGH, GAIN_CENTRE = 0, 15, 8
GAIN_STEP_DB = 0.12
CHANNELS = ("i", "q")


@dataclass
class OffsetResult:
    codes: dict
    residual_v: dict
    saturated: dict
    history: list = field(default_factory=list)


def offset_search(measure_offsets):
    """Successive approximation of both offset codes at once, then the better of the last two.

    measure_offsets(codes) takes {"i": s, "q": s} in two's complement and
    returns the differential output offset of each channel in volts. A higher
    code raises the output, so the search works on the offset-binary word
    s + 16 and keeps a bit while the output is still below zero.
    """
    words = {channel: 0 for channel in CHANNELS}
    history = []
    readings = {channel: {} for channel in CHANNELS}

    def run(codes):
        volts = measure_offsets(codes)
        history.append((dict(codes), dict(volts)))
        for channel in CHANNELS:
            readings[channel].setdefault(codes[channel], volts[channel])
        return volts

    for bit in reversed(range(OFFSET_BITS)):
        trial = {channel: words[channel] | (1 << bit) for channel in CHANNELS}
        volts = run(signed(trial))
        for channel in CHANNELS:
            if volts[channel] < 0:
                words[channel] = trial[channel]

    # the search leaves out(word) < 0 <= out(word + 1), or a rail
    below = signed(words)
    above = signed({channel: min(words[channel] + 1, 31) for channel in CHANNELS})

    # The trials have read both codes of each channel, except code -16, which
    # is never a trial. A channel is read from its first run at the code,
    # whatever the other channel's code, because the two DACs share only their
    # bias and supply.
    missing = {channel: [code for code in (below[channel], above[channel]) if code not in readings[channel]]
               for channel in CHANNELS}
    if any(missing.values()):
        run({channel: (missing[channel] or [below[channel]])[0] for channel in CHANNELS})

    codes, residual, saturated = {}, {}, {}
    for channel in CHANNELS:
        volts_below, volts_above = readings[channel][below[channel]], readings[channel][above[channel]]
        if abs(volts_above) < abs(volts_below):
            codes[channel], residual[channel] = above[channel], volts_above
        else:
            codes[channel], residual[channel] = below[channel], volts_below
        saturated[channel] = (codes[channel] == OFFSET_HIGH and residual[channel] < 0) or (
            codes[channel] == OFFSET_LOW and residual[channel] > 0)
    return OffsetResult(codes, residual, saturated, history)


def signed(words):
    """Two's complement codes of offset-binary words (word 0 is code -16)."""
    return {channel: word + OFFSET_LOW for channel, word in words.items()}


def gain_codes(imbalance_db, step_db=GAIN_STEP_DB, start=None):
    """Gain codes that cancel an I/Q imbalance (gain of I over Q, in dB), split between the channels.

    I moves down and Q up by half the imbalance each, from the start codes
    (both at the centre unless given), and each code is held to 0..15. The
    part that a clamped channel cannot take is passed to the other one.
    """
    if step_db <= 0:
        raise ValueError("the gain step must be positive")
    start = start or {channel: GAIN_CENTRE for channel in CHANNELS}
    total = round(imbalance_db / step_db)
    down = total // 2 if total >= 0 else -((-total) // 2)
    codes = {"i": start["i"] - down, "q": start["q"] + (total - down)}
    for channel, other in (("i", "q"), ("q", "i")):
        excess = codes[channel] - min(max(codes[channel], GAIN_LOW), GAIN_HIGH)
        codes[channel] -= excess
        codes[other] -= excess
    return {channel: min(max(code, GAIN_LOW), GAIN_HIGH) for channel, code in codes.items()}


@dataclass
class TrimResult:
    offset: OffsetResult
    ratio_db: float
    checked_db: float
    gain_codes: dict


def trim_pair(measure_offsets, measure_ratio):
    """Offset codes with RF off, then gain codes from the I/Q tone ratio, checked once.

    measure_offsets(codes) is as for offset_search. measure_ratio(offset_codes,
    gain_codes) returns the gain of I over Q in dB. A residual of more than 0.6
    of a step after the first gain codes is taken out from those codes.
    """
    found = offset_search(measure_offsets)
    centre = {channel: GAIN_CENTRE for channel in CHANNELS}
    ratio = measure_ratio(found.codes, centre)
    gains = gain_codes(ratio)
    residual = measure_ratio(found.codes, gains)
    if abs(residual) > 0.6 * GAIN_STEP_DB:
        gains = gain_codes(residual, start=gains)
    return TrimResult(found, ratio, residual, gains)
