# ------------------------------------------------------------------------------
# post.py    figures of the benches from their run folders
# ------------------------------------------------------------------------------
"""Run as `python3 -m atavist.post BENCH`, after the deck, in the project root.

It reads what the deck wrote in $SIGNOFF_DIR and prints figures as
"name = number". Any missing or garbled file stops it with a non-zero exit.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import Bound, MeasureError

LOAD_OHMS = 100.0


def conditions(folder):
    """The key-value lines that a deck echoes into conditions.txt."""
    path = Path(folder) / "conditions.txt"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}: {line!r} is not a name and a value")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: {words[1]!r} is not a number") from None
    return found


def need(table, *names):
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"conditions.txt lacks {', '.join(missing)}")
    return [table[name] for name in names]


def say(name, value, note=""):
    if isinstance(value, Bound):
        print(f"# {name} not reached: {value.reason}; printed as the bound ({value.sense})")
        value = value.value
    print(f"{name} = {value:.6g}" + (f"    # {note}" if note else ""))


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def ssb_gain_db(tone, prf_dbm):
    """SSB gain of an IF tone into the 100 ohm load over the available RF power."""
    return measure.dbm(abs(tone), LOAD_OHMS) - prf_dbm


def channel_tones(data, frequency, window):
    time = data[:, 0]
    return [measure.tone(time, data[:, column], frequency, window) for column in (1, 2)]


def conversion(folder, name="conv"):
    """SSB gain of I and Q, their phase, from conv.txt (time, v_i, v_q)."""
    prf_dbm, fif, window = need(conditions(folder), "prf_dbm", "fif_hz", "window_s")
    data = measure.read_columns(Path(folder) / f"{name}.txt", 3)
    tone_i, tone_q = channel_tones(data, fif, window)
    gains = {"i": ssb_gain_db(tone_i, prf_dbm), "q": ssb_gain_db(tone_q, prf_dbm)}
    return gains, measure.phase_difference_deg(tone_i, tone_q)


def post_conv(folder):
    gains, phase = conversion(folder)
    worst, value = measure.least(gains)
    say("gain_i_db", gains["i"])
    say("gain_q_db", gains["q"])
    say("gain_db", value, f"lesser of I and Q is {worst.upper()}")
    say("iq_phase_deg", phase)
    say("phase_error_deg", abs(abs(phase) - 90))


def post_ifbw(folder):
    """Gain of each IF tone of ifbw.txt (time, v_i, v_q) and the -3 dB corner of each channel."""
    table = conditions(folder)
    prf_dbm, spacing, count, window = need(table, "prf_dbm", "spacing_hz", "tones", "window_s")
    data = measure.read_columns(Path(folder) / "ifbw.txt", 3)
    frequencies = spacing * np.arange(1, int(count) + 1)
    corners = {}
    for column, channel in ((1, "i"), (2, "q")):
        gains = [ssb_gain_db(measure.tone(data[:, 0], data[:, column], frequency, window), prf_dbm)
                 for frequency in frequencies]
        corner = measure.corner_frequency(frequencies, gains)
        say(f"gain_{channel}_1ghz_db", gains[0])
        corners[channel] = Bound(corner.value / 1e9, corner.sense, corner.reason) if isinstance(corner, Bound) else corner / 1e9
        say(f"bw_{channel}_ghz", corners[channel])
    worst, corner = min(corners.items(), key=lambda pair: float(pair[1]))
    say("bw_ghz", corner, f"lesser of I and Q is {worst.upper()}")


# ------------------------------------------------------------------------------
# Compression and device stress
# ------------------------------------------------------------------------------

def post_p1db(folder):
    """P1dB from the stepped runs p1db_K, with the emitter headroom at it and the stress up to it."""
    table = conditions(folder)
    fif, frf, window, count = need(table, "fif_hz", "frf_hz", "window_s", "steps")
    powers, outputs, ratios, stress = [], {"i": [], "q": []}, [], []
    for step in range(int(count)):
        prf_dbm, = need(table, f"prf_{step}")
        data = measure.read_columns(Path(folder) / f"p1db_{step}", 3)
        tone_i, tone_q = channel_tones(data, fif, window)
        outputs["i"].append(measure.dbm(abs(tone_i), LOAD_OHMS))
        outputs["q"].append(measure.dbm(abs(tone_q), LOAD_OHMS))
        powers.append(prf_dbm)
        emitter = measure.read_columns(Path(folder) / f"emitter_{step}", 5)
        sides = {}
        for column, side in enumerate(("e_ip", "e_in", "e_qp", "e_qn"), 1):
            standing = measure.average(emitter[:, 0], emitter[:, column], window)
            peak = abs(measure.tone(emitter[:, 0], emitter[:, column], frf, window))
            sides[side] = abs(standing) / peak if peak > 0 else math.inf
        ratios.append(sides)
        vce, mos = need(table, f"vce_max_{step}", f"mos_vmax_{step}")
        stress.append((vce, mos))
    points = {channel: measure.compression_point(powers, outputs[channel]) for channel in ("i", "q")}
    worst, point = min(points.items(), key=lambda pair: float(pair[1]))
    for channel in ("i", "q"):
        say(f"p1db_{channel}_dbm", points[channel])
    say("p1db_dbm", point, f"lesser of I and Q is {worst.upper()}")

    # headroom at the compression point itself, stress up to the first step past it
    side, ratio = measure.least(headroom_at(powers, ratios, float(point)))
    say("emitter_ratio", ratio, f"least side {side}, at {float(point):.2f} dBm")
    past = next((index for index, power in enumerate(powers) if power >= float(point)), len(powers) - 1)
    say("vce_max_v", max(vce for vce, _ in stress[:past + 1]))
    say("mos_vmax_v", max(mos for _, mos in stress[:past + 1]))


def headroom_at(powers, ratios, power):
    """Each side's ratio at one input power, interpolated in dB between the stepped runs.

    The RF current rises 1 dB for each dB of input, so the ratio is taken as
    linear in dB over power, which holds into mild compression.
    """
    if not powers or len(powers) != len(ratios):
        raise MeasureError("headroom needs one set of ratios for each power")
    if power <= powers[0]:
        return dict(ratios[0])
    if power >= powers[-1]:
        return dict(ratios[-1])
    upper = next(index for index, step in enumerate(powers) if step >= power)
    lower = upper - 1
    share = (power - powers[lower]) / (powers[upper] - powers[lower])
    found = {}
    for side in ratios[lower]:
        low, high = 20 * math.log10(ratios[lower][side]), 20 * math.log10(ratios[upper][side])
        found[side] = 10 ** ((low + share * (high - low)) / 20)
    return found


# ------------------------------------------------------------------------------
# Baseband blocks
# ------------------------------------------------------------------------------

def post_tia_loop(folder):
    margins = {}
    for loop in ("dm", "cm"):
        data = measure.read_columns(Path(folder) / f"loop_{loop}.txt", 3)
        margin, peak = measure.phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])
        margins[loop] = margin
        say(f"{loop}_margin_deg", margin, "no unity-gain crossing, counted as 180" if peak < 1 else "")
        say(f"{loop}_peak_gain", peak)
    loop, margin = measure.least(margins)
    say("phase_margin_deg", margin, f"lesser is the {loop.upper()} loop")


def post_gain_step(folder):
    data = measure.read_columns(Path(folder) / "gain_step.txt", 2)
    codes = data[:, 0]
    if sorted(codes) != list(range(16)):
        raise MeasureError("gain_step.txt must hold each of the 16 codes once")
    gains = data[np.argsort(codes), 1]
    steps = np.diff(20 * np.log10(gains))
    say("max_step_db", measure.largest_step_db(gains))
    say("min_step_db", float(steps.min()), "a negative step is a non-monotonic code")
    say("range_db", float(20 * np.log10(gains[-1] / gains[0])))


def post_dac(folder):
    data = measure.read_columns(Path(folder) / "dac.txt", 2)
    mean, largest, smallest = measure.dac_steps(data[:, 0], data[:, 1])
    say("lsb_mv", mean * 1e3, "mean step from code -16 to 15, signed")
    say("max_step_mv", largest * 1e3)
    say("min_step_mv", smallest * 1e3)


BENCHES = {"conv": post_conv, "ifbw": post_ifbw, "p1db": post_p1db, "tia_loop": post_tia_loop,
           "gain_step": post_gain_step, "dac": post_dac}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        sys.exit(f"usage: python3 -m atavist.post {{{','.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        BENCHES[arguments[0]](folder)
    except MeasureError as error:
        sys.exit(f"error: {arguments[0]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
