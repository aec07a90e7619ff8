# ------------------------------------------------------------------------------
# measure.py    waveform and response measurements of the benches
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The input cannot give the figure: missing, garbled or too short."""


class Bound:
    """A figure that was not reached inside the data, given as the bound it passed."""

    def __init__(self, value, sense, reason):
        self.value, self.sense, self.reason = value, sense, reason

    def __float__(self):
        return float(self.value)

    def __repr__(self):
        return f"Bound({self.sense} {self.value:g}: {self.reason})"


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------

def read_columns(path, columns):
    """Rows of exactly `columns` numbers from a wrdata or plain text file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("#", "*")):
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: {len(words)} columns where {columns} are expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return np.array(rows)


def finite_number(text, where):
    """A finite float from a word of a file, or a MeasureError naming where it stood."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def tone(time, signal, frequency, window=None):
    """Complex amplitude of one tone over the end of a waveform.

    The result is A*exp(j*phi) for A*cos(2*pi*f*t + phi). The window is the last
    `window` seconds, which must hold whole periods of the tone (give whole IF
    periods to reject the other products), or else every whole period that the
    data holds. The time grid may be uneven, as a transient's is, so the
    integral is taken by trapezoids.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 8:
        raise MeasureError("a tone needs matching time and signal arrays of at least 8 points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise at every point")
    if frequency <= 0:
        raise MeasureError("the tone frequency must be positive")
    span = time[-1] - time[0]
    if window is None:
        window = math.floor(span * frequency + 1e-9) / frequency
    cycles = window * frequency
    if window <= 0 or window > span * (1 + 1e-9) or abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1) or round(cycles) < 1:
        raise MeasureError(f"a window of {window:g} s does not hold whole periods of {frequency:g} Hz within {span:g} s of data")
    start = time[-1] - window
    grid = np.concatenate(([start], time[time > start]))
    values = np.interp(grid, time, signal)
    kernel = values * np.exp(-2j * np.pi * frequency * grid)
    return complex(2.0 * np.trapezoid(kernel, grid) / window)


class Fit:
    """DC level, complex tone amplitudes by frequency and RMS residual of a least-squares fit."""

    def __init__(self, dc, tones, residual):
        self.dc, self.tones, self.residual = dc, tones, residual

    def __repr__(self):
        return f"Fit(dc={self.dc:g}, tones={self.tones}, residual={self.residual:g})"


def fit_tones(time, signal, frequencies, start, stop, condition_limit=1e4):
    """Least-squares fit of a DC level and the given tones to a waveform from `start` to `stop`.

    Tones are returned as A*exp(j*phi) for A*cos(2*pi*f*t + phi), as tone()
    gives them. The stretch need not hold whole periods, but every component
    that is present must be in the model, since the fit is exact only for a
    noiseless signal made of the listed tones. Each point is weighted by its
    share of the time grid, so an uneven transient grid does not bias the fit.
    A model that the stretch cannot separate (too short, or tones too close)
    is refused by its condition number.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    frequencies = [float(frequency) for frequency in frequencies]
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 8:
        raise MeasureError("a fit needs matching time and signal arrays of at least 8 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("a fit needs finite time and signal values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise at every point")
    if any(frequency <= 0 for frequency in frequencies) or len(set(frequencies)) != len(frequencies):
        raise MeasureError("fit frequencies must be positive and distinct")
    if not time[0] - 1e-18 <= start < stop <= time[-1] + 1e-18:
        raise MeasureError(f"the stretch {start:g} to {stop:g} s is not inside {time[0]:g} to {time[-1]:g} s of data")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    if len(grid) < 4 * (2 * len(frequencies) + 1):
        raise MeasureError(f"{len(grid)} points are too few for a fit of {len(frequencies)} tones")
    edges = np.concatenate(([grid[0]], (grid[1:] + grid[:-1]) / 2, [grid[-1]]))
    weights = np.sqrt(np.diff(edges) / (stop - start))
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid)]
    basis = np.stack(columns, axis=1)
    weighted = basis * weights[:, None]
    if np.linalg.cond(weighted) > condition_limit:
        raise MeasureError(f"a stretch of {stop - start:g} s cannot separate DC and tones at {frequencies}")
    solution, *_ = np.linalg.lstsq(weighted, values * weights, rcond=None)
    tones = {frequency: complex(solution[1 + 2 * index], -solution[2 + 2 * index])
             for index, frequency in enumerate(frequencies)}
    residual = float(np.sqrt(np.sum((weights * (values - basis @ solution)) ** 2)))
    return Fit(float(solution[0]), tones, residual)


def phase_difference_deg(lagging, leading):
    """Phase of `leading` relative to `lagging`, in degrees from -180 to 180."""
    if lagging == 0 or leading == 0:
        raise MeasureError("a phase needs two tones of non-zero amplitude")
    return float(np.degrees(np.angle(leading / lagging)))


def dbm(peak_volts, ohms):
    """Power in dBm of a sine of the given peak amplitude into a resistance."""
    if peak_volts <= 0 or ohms <= 0:
        raise MeasureError("a power needs a positive amplitude and resistance")
    return 10 * math.log10(peak_volts ** 2 / (2 * ohms) / 1e-3)


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def corner_frequency(frequency, gain_db, drop_db=3.0):
    """The frequency where the gain first falls `drop_db` below its value at the lowest frequency.

    The crossing is interpolated linearly in dB over log frequency. Where the
    gain never falls that far, a Bound at the highest frequency is returned.
    """
    frequency, gain_db = np.asarray(frequency, float), np.asarray(gain_db, float)
    if len(frequency) < 2 or frequency.shape != gain_db.shape:
        raise MeasureError("a response needs at least two points of frequency and gain")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    target = gain_db[0] - drop_db
    for index in range(1, len(frequency)):
        if gain_db[index] <= target:
            low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
            share = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
            return float(10 ** (low + share * (high - low)))
    return Bound(float(frequency[-1]), "above", f"the gain stays within {drop_db:g} dB up to the last point")


def compression_point(input_dbm, output_dbm, drop_db=1.0, linear=False):
    """Input power where the gain has fallen `drop_db` from its small-signal value at the first point.

    Interpolated linearly in dB, or with `linear` linearly in input power in
    mW, which follows a cubic compression closely across widely spaced steps.
    Where the gain never falls that far, a Bound at the highest input power is
    returned.
    """
    input_dbm, output_dbm = np.asarray(input_dbm, float), np.asarray(output_dbm, float)
    if len(input_dbm) < 2 or input_dbm.shape != output_dbm.shape:
        raise MeasureError("a compression sweep needs at least two input and output powers")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("input powers must rise")
    gain = output_dbm - input_dbm
    target = gain[0] - drop_db
    for index in range(1, len(gain)):
        if gain[index] <= target:
            share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
            if linear:
                low, high = 10 ** (input_dbm[index - 1] / 10), 10 ** (input_dbm[index] / 10)
                return float(10 * np.log10(low + share * (high - low)))
            return float(input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1]))
    return Bound(float(input_dbm[-1]), "above", f"the gain has not fallen {drop_db:g} dB at the last power")


def phase_margin(frequency, loop):
    """Phase margin in degrees of a return ratio T (positive real at DC for negative feedback).

    The phase is unwrapped from the lowest frequency. A loop whose gain never
    reaches 1 has no crossing and counts as 180 degrees. A loop whose gain is
    above 1 at the last frequency has an undecided margin, which is an error.
    Returns (margin, peak gain).
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if len(frequency) < 2 or frequency.shape != loop.shape:
        raise MeasureError("a loop needs at least two points of frequency and gain")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(loop)
    peak = float(magnitude.max())
    if peak < 1:
        return 180.0, peak
    if magnitude[-1] >= 1:
        raise MeasureError("the loop gain is still above 1 at the last frequency, so its margin is undecided")
    if loop[0].real <= 0:
        raise MeasureError("the loop is not negative feedback at the lowest frequency (Re T <= 0)")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = [index for index in range(1, len(loop)) if magnitude[index - 1] >= 1 > magnitude[index]]
    margins = []
    for index in crossings:
        share = np.log10(magnitude[index - 1]) / (np.log10(magnitude[index - 1]) - np.log10(magnitude[index]))
        phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
        margins.append(180.0 + phase_at)
    return float(min(margins)), peak


# ------------------------------------------------------------------------------
# Worst of
# ------------------------------------------------------------------------------

def least(named):
    """The (name, value) pair with the lowest value."""
    if not named:
        raise MeasureError("no values to pick from")
    return min(named.items(), key=lambda pair: pair[1])


def greatest(named):
    """The (name, value) pair with the highest value."""
    if not named:
        raise MeasureError("no values to pick from")
    return max(named.items(), key=lambda pair: pair[1])


def largest_step_db(values):
    """The largest magnitude of the step in dB between neighbouring entries of a list of gains."""
    values = np.asarray(values, float)
    if len(values) < 2 or np.any(values <= 0):
        raise MeasureError("steps need at least two positive gains")
    steps = np.abs(np.diff(20 * np.log10(values)))
    return float(steps.max())


def dac_steps(codes, volts):
    """Mean step, largest and smallest step of a DAC's output over rising codes (signed, output units)."""
    codes, volts = np.asarray(codes, float), np.asarray(volts, float)
    if len(codes) < 2 or codes.shape != volts.shape:
        raise MeasureError("a DAC needs at least two codes with outputs")
    order = np.argsort(codes)
    codes, volts = codes[order], volts[order]
    if np.any(np.diff(codes) != 1):
        raise MeasureError("the DAC codes must be consecutive, each once")
    steps = np.diff(volts)
    mean = (volts[-1] - volts[0]) / (codes[-1] - codes[0])
    return float(mean), float(steps.max()), float(steps.min())


def average(time, signal, window):
    """Mean of a waveform over its last `window` seconds, on an uneven grid."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasureError("an average needs matching time and signal arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise at every point")
    if not 0 < window <= (time[-1] - time[0]) * (1 + 1e-9):
        raise MeasureError(f"a window of {window:g} s is not inside {time[-1] - time[0]:g} s of data")
    start = time[-1] - window
    grid = np.concatenate(([start], time[time > start]))
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / window)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def crossings(scale, signal, level, rising):
    """Scale values at which a waveform rises (or falls) through `level`, interpolated."""
    scale, signal = np.asarray(scale, float), np.asarray(signal, float)
    if scale.ndim != 1 or scale.shape != signal.shape or len(scale) < 2:
        raise MeasureError("an edge needs matching scale and signal arrays")
    if rising:
        found = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    else:
        found = np.nonzero((signal[:-1] > level) & (signal[1:] <= level))[0]
    if not len(found):
        raise MeasureError(f"the waveform never {'rises' if rising else 'falls'} through {level:g}")
    return scale[found] + (level - signal[found]) * (scale[found + 1] - scale[found]) / (signal[found + 1] - signal[found])


def last_falling_edge(time, signal, level):
    """Time of the last fall of a waveform through `level`, interpolated."""
    return float(crossings(time, signal, level, rising=False)[-1])


def first_rising_edge(scale, signal, level):
    """Scale value of the first rise of a waveform through `level`, interpolated."""
    return float(crossings(scale, signal, level, rising=True)[0])


def settling_time(time, signals, finals, tolerances, start):
    """Seconds after `start` from which every signal stays within its tolerance of its final value.

    Returns the time and the index of the last signal to settle. A signal
    still outside its band at the last sample has not settled, which is an error.
    """
    time = np.asarray(time, float)
    signals = np.atleast_2d(np.asarray(signals, float))
    finals, tolerances = np.asarray(finals, float), np.asarray(tolerances, float)
    if time.ndim != 1 or signals.shape[1:] != time.shape or len(time) < 2:
        raise MeasureError("settling needs one row of samples for each signal on the time axis")
    if finals.shape != (len(signals),) or tolerances.shape != finals.shape or np.any(tolerances <= 0):
        raise MeasureError("settling needs one final value and one positive tolerance for each signal")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise at every point")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start:g} s is not inside the data")
    after = time >= start
    settled, worst = start, None
    for index, (signal, final, tolerance) in enumerate(zip(signals, finals, tolerances)):
        outside = np.nonzero(after & (np.abs(signal - final) > tolerance))[0]
        if not len(outside):
            continue
        if outside[-1] == len(time) - 1:
            raise MeasureError(f"signal {index} is still outside its band at the end of the data")
        when = time[outside[-1] + 1]
        if when > settled:
            settled, worst = when, index
    return float(settled - start), worst
