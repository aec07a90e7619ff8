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

LOAD_OHMS    = 100.0

# Odd IF harmonics of a compressed output, through the 21st. At fast_cold and
# -4.5 dBm the 13th to 21st are still -50 to -64 dBc, and a half-period fit
# without them moved by up to 0.2 dB with the start of its window.
IF_HARMONICS = tuple(range(3, 22, 2))


def conditions(folder):
    """The key-value lines that a deck echoes into conditions.txt."""
    return read_pairs(Path(folder) / "conditions.txt")


def read_pairs(path):
    """{name: number} of a file of name and value lines."""
    path = Path(path)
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


def read_samples(folder, corner, count, result):
    """{seed: {name: number}} of the result file of samples 1 to count of one corner's runs."""
    return {seed: read_pairs(Path(folder) / f"{corner}_sample_{seed}" / result) for seed in range(1, count + 1)}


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


def port_impedance(folder, name="conv_rf"):
    """Differential impedance of the RF port at the RF tone, from (time, v_port, i_port) over the window."""
    frf, window = need(conditions(folder), "frf_hz", "window_s")
    data = measure.read_columns(Path(folder) / f"{name}.txt", 3)
    voltage = measure.tone(data[:, 0], data[:, 1], frf, window)
    current = measure.tone(data[:, 0], data[:, 2], frf, window)
    if current == 0:
        raise MeasureError("no RF current flows into the port")
    return voltage / current


def reflection_db(impedance, reference=2 * 50.0):
    """|S11| in dB of an impedance against the differential reference."""
    gamma = abs((impedance - reference) / (impedance + reference))
    if gamma == 0:
        raise MeasureError("the port is matched exactly, so |S11| has no dB value")
    return 20 * math.log10(gamma)


def post_conv(folder):
    gains, phase = conversion(folder)
    worst, value = measure.least(gains)
    say("gain_i_db", gains["i"])
    say("gain_q_db", gains["q"])
    say("gain_db", value, f"lesser of I and Q is {worst.upper()}")
    say("iq_phase_deg", phase)
    say("phase_error_deg", abs(abs(phase) - 90))
    impedance = port_impedance(folder)
    say("rf_port_re_ohm", impedance.real)
    say("rf_port_im_ohm", impedance.imag)
    say("rf_return_db", reflection_db(impedance), "RF port at the RF tone, whole macro")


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

def if_tones(fif, flo, harmonics=()):
    """Components of an IF output with RF on: the IF tone, LO leakage, RF feedthrough and the given IF harmonics."""
    frf = flo + fif
    return (fif, flo, 2 * flo, frf, 2 * flo - frf, 2 * flo + fif) + tuple(order * fif for order in harmonics)


def step_tones(fif, flo, step):
    """Components of an IF output at one step of the p1db run.

    The differential output of a compressed step carries the odd IF
    harmonics. Over half an IF period these are orthogonal to one another, so
    every step after the small-signal one is fitted with them and can be read
    over half a period.
    """
    return if_tones(fif, flo, IF_HARMONICS if step else ())


def emitter_tones(fif, flo, harmonics=4):
    """Components of an emitter current: the RF tone and the LO harmonics with their IF sidebands."""
    tones = [flo + fif]
    for order in range(1, harmonics + 1):
        tones += [order * flo, order * flo - fif] + ([order * flo + fif] if order > 1 else [])
    return tuple(tones)


def component(data, column, frequency, tones, stop, window):
    """DC and one tone of a column over the `window` before `stop`.

    A window of whole periods of the tone is read by the DFT, a shorter one by
    a least-squares fit of the given tones.
    """
    cycles = window * tones[0]
    if cycles >= 1 - 1e-9 and abs(cycles - round(cycles)) < 1e-6:
        inside = data[:, 0] <= stop * (1 + 1e-9)
        time, signal = data[inside, 0], data[inside, column]
        if time[-1] < stop * (1 - 1e-6):
            raise MeasureError(f"the data end at {time[-1]:g} s, before the step's end at {stop:g} s")
        return measure.average(time, signal, window), measure.tone(time, signal, frequency, window)
    fit = measure.fit_tones(data[:, 0], data[:, column], tones, stop - window, stop)
    return fit.dc, fit.tones[frequency]


def post_p1db(folder):
    """P1dB from the power steps of one transient, with the emitter headroom at it and the stress up to it."""
    table = conditions(folder)
    fif, flo, frf, count = need(table, "fif_hz", "flo_hz", "frf_hz", "steps")
    if frf != flo + fif:
        raise MeasureError(f"the RF at {frf:g} Hz is not the LO plus the IF")
    data = measure.read_columns(Path(folder) / "p1db.txt", 3)
    emitter = measure.read_columns(Path(folder) / "emitter.txt", 5)
    powers, outputs, ratios, stress = [], {"i": [], "q": []}, [], []
    for step in range(int(count)):
        prf_dbm, stop, window = need(table, f"prf_{step}", f"stop_{step}", f"window_{step}")
        powers.append(prf_dbm)
        for column, channel in ((1, "i"), (2, "q")):
            _, tone = component(data, column, fif, step_tones(fif, flo, step), stop, window)
            outputs[channel].append(measure.dbm(abs(tone), LOAD_OHMS))
        sides = {}
        for column, side in enumerate(("e_ip", "e_in", "e_qp", "e_qn"), 1):
            standing, tone = component(emitter, column, frf, emitter_tones(fif, flo), stop, window)
            if abs(tone) < 1e-6 * abs(standing):
                raise MeasureError(f"the emitter current of {side} carries no RF at step {step}; were its devices saved?")
            sides[side] = abs(standing) / abs(tone)
        ratios.append(sides)
        vce, mos = need(table, f"vce_max_{step}", f"mos_vmax_{step}")
        stress.append((vce, mos))
    points = {channel: measure.compression_point(powers, outputs[channel], linear=True) for channel in ("i", "q")}
    worst, point = min(points.items(), key=lambda pair: float(pair[1]))
    for channel in ("i", "q"):
        say(f"p1db_{channel}_dbm", points[channel])
    say("p1db_dbm", point, f"lesser of I and Q is {worst.upper()}")

    # headroom at the compression point itself; the stress of each step runs from the start of the transient
    side, ratio = measure.least(headroom_at(powers, ratios, float(point)))
    say("emitter_ratio", ratio, f"least side {side}, at {float(point):.2f} dBm")
    past = next((index for index, power in enumerate(powers) if power >= float(point)), len(powers) - 1)
    say("vce_max_v", stress[past][0])
    say("mos_vmax_v", stress[past][1])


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

LOOP_CODES = (0, 8, 15)


def loop_margin(folder, name):
    """Margin, peak gain and DC gain of one return ratio written as (frequency, Re T, Im T)."""
    data = measure.read_columns(Path(folder) / name, 3)
    loop = data[:, 1] + 1j * data[:, 2]
    margin, peak = measure.phase_margin(data[:, 0], loop)
    return margin, peak, float(loop[0].real)


def post_tia_loop(folder):
    """Both TIA loops at each gain code, from loop_dm_K, loop_cm_K and codes.txt.

    codes.txt holds one row a code: code, Z_T, Z_in, Z_T at the buffer output
    (ohm a side at 1 GHz) and the peaking of the buffer output in dB.
    """
    table = measure.read_columns(Path(folder) / "codes.txt", 5)
    codes = [int(code) for code in table[:, 0]]
    if sorted(codes) != sorted(LOOP_CODES) or np.any(table[:, 0] != np.round(table[:, 0])):
        raise MeasureError(f"codes.txt must hold each of the codes {LOOP_CODES} once")
    margins = {}
    for row in table[np.argsort(table[:, 0])]:
        code = int(row[0])
        for loop in ("dm", "cm"):
            margin, peak, dc_gain = loop_margin(folder, f"loop_{loop}_{code}")
            margins[(loop, code)] = margin
            say(f"{loop}_margin_deg_code{code}", margin, "no unity-gain crossing, counted as 180" if peak < 1 else "")
            say(f"{loop}_peak_gain_code{code}", peak)
            if loop == "dm":
                say(f"dc_loop_gain_code{code}", dc_gain)
        say(f"zt_ohm_code{code}", row[1])
        say(f"zin_ohm_code{code}", row[2], "with the quads' collectors")
        say(f"zbuf_ohm_code{code}", row[3])
        say(f"peaking_db_code{code}", row[4])
    (loop, code), margin = measure.least(margins)
    say("phase_margin_deg", margin, f"least is the {loop.upper()} loop at code {code}")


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


# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

def post_bias_loop(folder):
    """The beta-helper loop on the tail base line, from loop_bias (frequency, Re T, Im T)."""
    margin, peak, dc_gain = loop_margin(folder, "loop_bias")
    say("dc_loop_gain", dc_gain)
    say("peak_gain", peak)
    say("phase_margin_deg", margin, "no unity-gain crossing, counted as 180" if peak < 1 else "")


def post_startup(folder):
    """PTAT restart, supply current and device stress of the power-on ramp, from conditions.txt.

    The PTAT current is V(pe) over one rppd at one temperature in both states,
    so its ratio is the ratio of V(pe).
    """
    names = ("pe_op_v", "pe_end_v", "isup_op_ma", "isup_end_ma", "iref_end_ua", "vce_max_v", "mos_vmax_v")
    pe_op, pe_end, isup_op, isup_end, iref, vce, mos = need(conditions(folder), *names)
    if pe_op <= 0 or isup_op <= 0:
        raise MeasureError("the biased operating point carries no PTAT or supply current")
    if vce <= 0 or mos <= 0:
        raise MeasureError("the stress probes found no device voltage")
    say("ptat_ratio", pe_end / pe_op, "end of the ramp over the biased operating point")
    say("supply_ratio", isup_end / isup_op)
    say("iref_ua", iref, "at the end of the ramp")
    say("vce_max_v", vce)
    say("mos_vmax_v", mos)


# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------

WAKE_SIGNALS = ("tail_ip", "tail_in", "tail_qp", "tail_qn", "tia_tail_i", "tia_tail_q",
                "buffer_tail_ip", "buffer_tail_in", "buffer_tail_qp", "buffer_tail_qn", "if_cm_i", "if_cm_q")
TAIL_TOLERANCE = 0.01
CM_TOLERANCE_V = 0.01
SETTLED_WINDOW = 0.2e-6


def wake_reference(data, window=SETTLED_WINDOW):
    """Time, the last fall of pd, the signals and their levels over the last `window` of a wake run.

    Columns: time, pd, the tails by their emitter levels, then the IF common modes.
    """
    if data.shape[1] != 2 + len(WAKE_SIGNALS):
        raise MeasureError(f"the wake run has {data.shape[1]} columns where {2 + len(WAKE_SIGNALS)} are expected")
    time, pd = data[:, 0], data[:, 1]
    fall = measure.last_falling_edge(time, pd, pd.max() / 2)
    signals = data[:, 2:].T
    finals = np.array([measure.average(time, signal, window) for signal in signals])
    if np.any(finals[:len(WAKE_SIGNALS) - 2] <= 0):
        raise MeasureError("a tail carries no current at the end of the wake run")
    if time[-1] - window <= fall:
        raise MeasureError("the settled window starts before pd falls")
    return time, fall, signals, finals


def wake_time(data, window=SETTLED_WINDOW, reference=None):
    """Seconds from the last fall of pd until every tail is within 1 % and each IF
    common mode within 10 mV of its settled level, and the last to settle.

    reference is wake_reference's result for the same data, where the caller has it.
    """
    time, fall, signals, finals = reference or wake_reference(data, window)
    tails = len(WAKE_SIGNALS) - 2
    tolerances = np.concatenate((TAIL_TOLERANCE * finals[:tails], [CM_TOLERANCE_V] * 2))
    seconds, worst = measure.settling_time(time, signals, finals, tolerances, fall)
    return seconds, (WAKE_SIGNALS[worst] if worst is not None else "none")


def post_pd_states(folder):
    """Current into vdd in each powered-down state, the largest as the figure."""
    names = ("pd_iref_ua", "pd_no_iref_ua", "held_no_iref_ua")
    table = dict(zip(names, need(conditions(folder), *names)))
    states = {"pd high, iref present": table["pd_iref_ua"], "pd high, iref absent": table["pd_no_iref_ua"],
              "pd low, iref absent": table["held_no_iref_ua"]}
    for state, current in states.items():
        print(f"# {state}: {current:.4f} uA")
    state, current = measure.greatest(states)
    say("pd_current_ua", current, f"largest with {state}")


def post_powerdown(folder):
    """Device stress over every state and transition, and the wake time."""
    names = ("pd_tran_ua", "lo_vce_max_v", "lo_mos_vmax_v", "wake_vce_max_v", "wake_mos_vmax_v")
    table = dict(zip(names, need(conditions(folder), *names)))
    if min(table["wake_vce_max_v"], table["wake_mos_vmax_v"]) <= 0:
        raise MeasureError("the stress probes found no device voltage in the wake run")
    seconds, last = wake_time(measure.read_columns(Path(folder) / "wake.txt", 2 + len(WAKE_SIGNALS)))
    say("pd_tran_ua", table["pd_tran_ua"], "pd high with iref present, read in the wake run")
    say("vce_max_v", max(table["lo_vce_max_v"], table["wake_vce_max_v"]),
        f"{table['wake_vce_max_v']:.4f} V over ramp, late iref and pd, {table['lo_vce_max_v']:.4f} V powered down with the LO on")
    say("mos_vmax_v", max(table["lo_mos_vmax_v"], table["wake_mos_vmax_v"]),
        f"{table['wake_mos_vmax_v']:.4f} V over ramp, late iref and pd, {table['lo_mos_vmax_v']:.4f} V powered down with the LO on")
    say("wake_time_ns", seconds * 1e9, f"last to settle: {last}")

# ------------------------------------------------------------------------------
# Slow iref with vdd up
# ------------------------------------------------------------------------------

IREF_RUNS = {"sweep": "held, 0.5 uA steps", "ramps": "ramped up and down over 10 us each"}


def release_current(data):
    """iref at which vddi first rises through half its level at the end of a held sweep.

    Columns: iref, vddi.
    """
    if data.shape[1] != 2:
        raise MeasureError(f"the sweep has {data.shape[1]} columns where 2 are expected")
    iref, vddi = data[:, 0], data[:, 1]
    if np.any(np.diff(iref) <= 0):
        raise MeasureError("the sweep's iref does not rise at every step")
    if vddi[-1] <= 4 * vddi[0]:
        raise MeasureError("vddi never came up over the sweep")
    return measure.first_rising_edge(iref, vddi, vddi[-1] / 2)


def drop_current(data):
    """iref at which vddi last falls through half its highest level in a run of rising and falling iref.

    Columns: time, iref, vddi.
    """
    if data.shape[1] != 3:
        raise MeasureError(f"the ramp run has {data.shape[1]} columns where 3 are expected")
    time, iref, vddi = data.T
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the ramp run's time does not rise at every step")
    if vddi.max() <= 4 * max(vddi[0], vddi[-1]):
        raise MeasureError("vddi never came up and went down again over the ramp run")
    return float(np.interp(measure.last_falling_edge(time, vddi, vddi.max() / 2), time, iref))


def post_iref_sweep(folder):
    """Device stress over a held sweep and two ramps of iref, and the iref levels that release and drop vddi."""
    names = [f"{run}_{stress}" for run in IREF_RUNS for stress in ("vce_max_v", "mos_vmax_v")]
    table = dict(zip(names, need(conditions(folder), *names)))
    if min(table.values()) <= 0:
        raise MeasureError("the stress probes found no device voltage")
    release = release_current(measure.read_columns(Path(folder) / "release.txt", 2))
    drop = drop_current(measure.read_columns(Path(folder) / "drop.txt", 3))
    for stress in ("vce_max_v", "mos_vmax_v"):
        run, value = measure.greatest({run: table[f"{run}_{stress}"] for run in IREF_RUNS})
        others = ", ".join(f"{table[f'{name}_{stress}']:.4f} V {IREF_RUNS[name]}" for name in IREF_RUNS if name != run)
        say(stress, value, f"iref {IREF_RUNS[run]}; {others}")
    say("release_ua", release * 1e6, "held sweep, vddi through half its final level")
    say("drop_ua", drop * 1e6, "falling ramp, vddi through half its highest level")


BENCHES = {"conv": post_conv, "ifbw": post_ifbw, "p1db": post_p1db, "tia_loop": post_tia_loop,
           "gain_step": post_gain_step, "dac": post_dac, "bias_loop": post_bias_loop,
           "startup": post_startup, "pd_states": post_pd_states, "powerdown": post_powerdown,
           "iref_sweep": post_iref_sweep}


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
