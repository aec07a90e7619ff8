# ------------------------------------------------------------------------------
# datasheet_plots.py    curves of the datasheet from run folders
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError
from .post import WAKE_SIGNALS, component, conditions, if_tones, need, say, ssb_gain_db, step_tones, wake_reference, wake_time

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
GAIN_LIMIT_DB = 4.0
REFERENCE_OHMS = 100.0
GAIN_CODE_CENTRE = 8
SIGNOFF_NETLIST = "extracted layouts"

COLOURS = {"typical": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red",
           "fast_cold": "tab:cyan", "fast_hot": "tab:orange"}


@contextmanager
def reading(path):
    """Name the file or folder in any error raised while it is read."""
    try:
        yield
    except MeasureError as error:
        if str(path) in str(error):
            raise
        raise MeasureError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def corner_folders(base, bench, corners=CORNERS):
    """{corner: folder} of one bench in a run, which must hold each corner once and nothing else."""
    folder = Path(base) / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing")
    found = {path.name: path for path in sorted(folder.iterdir()) if path.is_dir()}
    unknown = sorted(set(found) - set(corners))
    if unknown:
        raise MeasureError(f"{folder}: {', '.join(unknown)} is not a corner of the datasheet")
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise MeasureError(f"{folder}: the corner {', '.join(missing)} is missing")
    return {corner: found[corner] for corner in corners}


def sample_folders(base, bench="trim", corners=CORNERS):
    """{corner: {sample: folder}} of a sampled bench, with the same samples at every corner."""
    folder = Path(base) / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing")
    found = {corner: {} for corner in corners}
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        match = re.fullmatch(r"(.+)_sample_(\d+)", path.name)
        if not match or match.group(1) not in found:
            raise MeasureError(f"{path} is not a sample folder of a datasheet corner")
        found[match.group(1)][int(match.group(2))] = path
    samples = sorted(found[corners[0]])
    for corner in corners:
        if not found[corner]:
            raise MeasureError(f"{folder}: the corner {corner} has no samples")
        if sorted(found[corner]) != samples:
            raise MeasureError(f"{folder}: {corner} holds samples {sorted(found[corner])}, "
                               f"{corners[0]} holds {samples}")
    return found


def study_folders(outs, bench, required):
    """{corner: folder} from the --out folders of `signoff sim` runs of one study bench."""
    found = {}
    for out in outs:
        folder = Path(out) / "spec" / bench
        if not folder.is_dir():
            raise MeasureError(f"{folder} is missing")
        for path in sorted(folder.iterdir()):
            if not path.is_dir():
                continue
            if path.name not in CORNERS:
                raise MeasureError(f"{path} is not a corner of the datasheet")
            if path.name in found:
                raise MeasureError(f"{path}: {path.name} is also in {found[path.name]}")
            found[path.name] = path
    missing = [corner for corner in required if corner not in found]
    if missing:
        raise MeasureError(f"no {bench} run at {', '.join(missing)} in {', '.join(str(out) for out in outs)}")
    return {corner: found[corner] for corner in CORNERS if corner in found}


# ------------------------------------------------------------------------------
# IF response, compression and trims
# ------------------------------------------------------------------------------

def if_response(folder):
    """IF frequencies (Hz) and the I and Q gains (dB) at each, from an ifbw run."""
    with reading(folder):
        prf_dbm, spacing, count, window = need(conditions(folder), "prf_dbm", "spacing_hz", "tones", "window_s")
        data = measure.read_columns(Path(folder) / "ifbw.txt", 3)
        frequencies = spacing * np.arange(1, int(count) + 1)
        gains = [[ssb_gain_db(measure.tone(data[:, 0], data[:, column], frequency, window), prf_dbm)
                  for frequency in frequencies] for column in (1, 2)]
    return frequencies, np.array(gains[0]), np.array(gains[1])


def compression(folder):
    """RF powers (dBm) and the I and Q gains (dB) at each step of a p1db run."""
    with reading(folder):
        table = conditions(folder)
        fif, flo, count = need(table, "fif_hz", "flo_hz", "steps")
        data = measure.read_columns(Path(folder) / "p1db.txt", 3)
        powers, gains = [], {1: [], 2: []}
        for step in range(int(count)):
            prf_dbm, stop, window = need(table, f"prf_{step}", f"stop_{step}", f"window_{step}")
            powers.append(prf_dbm)
            for column in (1, 2):
                _, tone = component(data, column, fif, step_tones(fif, flo, step), stop, window)
                gains[column].append(ssb_gain_db(tone, prf_dbm))
    if len(powers) < 2 or np.any(np.diff(powers) <= 0):
        raise MeasureError(f"{folder}: the RF powers must be at least two and rise")
    return np.array(powers), np.array(gains[1]), np.array(gains[2])


def gain_trim(folder):
    """Gain codes 0 to 15 and the I-channel gain in dB relative to the centre code, from gain_step.txt."""
    path = Path(folder) / "gain_step.txt"
    data = measure.read_columns(path, 2)
    if sorted(data[:, 0]) != list(range(16)):
        raise MeasureError(f"{path} must hold each of the 16 codes once")
    if np.any(data[:, 1] <= 0):
        raise MeasureError(f"{path}: a transimpedance is not positive")
    data = data[np.argsort(data[:, 0])]
    return data[:, 0].astype(int), 20 * np.log10(data[:, 1] / data[GAIN_CODE_CENTRE, 1])


def dac_transfer(folder):
    """Offset codes -16 to 15 and the I-channel output offset in volts, from dac.txt."""
    path = Path(folder) / "dac.txt"
    data = measure.read_columns(path, 2)
    if sorted(data[:, 0]) != list(range(-16, 16)):
        raise MeasureError(f"{path} must hold each of the codes -16 to 15 once")
    data = data[np.argsort(data[:, 0])]
    return data[:, 0].astype(int), data[:, 1]


# ------------------------------------------------------------------------------
# Trim samples
# ------------------------------------------------------------------------------

SAMPLE_LINE = re.compile(r"# sample (\d+) ([IQ]): untrimmed offset ([-+0-9.eE]+) mV at 27 C,")
IMBALANCE_LINE = re.compile(r"imbalance_before_db = (\S+)")


def trim_spread(folder, sample):
    """Untrimmed I and Q offsets (mV, at 27 C) and the imbalance before trim (dB) of one trim sample."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    offsets, imbalance = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if re.match(r"# sample \d+ [IQ]:", line):
            match = SAMPLE_LINE.match(line)
            if not match or int(match.group(1)) != sample or match.group(2) in offsets:
                raise MeasureError(f"{path}:{number}: {line.strip()!r} is not one untrimmed offset of sample {sample}")
            offsets[match.group(2)] = measure.finite_number(match.group(3), f"{path}:{number}")
        elif line.startswith("imbalance_before_db"):
            match = IMBALANCE_LINE.fullmatch(line.split("#")[0].strip())
            if not match:
                raise MeasureError(f"{path}:{number}: {line.strip()!r} is not a figure")
            imbalance.append(measure.finite_number(match.group(1), f"{path}:{number}"))
    if sorted(offsets) != ["I", "Q"]:
        raise MeasureError(f"{path} lacks the untrimmed offset of {' and '.join(sorted({'I', 'Q'} - set(offsets)))}")
    if len(imbalance) != 1:
        raise MeasureError(f"{path} holds {len(imbalance)} imbalance_before_db lines where one is expected")
    if imbalance[0] < 0:
        raise MeasureError(f"{path}: the imbalance before trim is negative")
    return offsets["I"], offsets["Q"], imbalance[0]


# ------------------------------------------------------------------------------
# Study runs and the model
# ------------------------------------------------------------------------------

def lo_power_gains(folder):
    """(LO dBm, I gain dB, Q gain dB) rows of a study_lo_power run, by rising LO power."""
    folder = Path(folder)
    with reading(folder):
        table = conditions(folder)
        prf_dbm, fif, flo, stop, window, steps = need(table, "prf_dbm", "fif_hz", "flo_hz", "stop_s", "window_s", "steps")
        if steps < 2 or steps != int(steps):
            raise MeasureError(f"{folder / 'conditions.txt'}: {steps:g} LO powers where at least 2 are expected")
        rows = []
        for step in range(int(steps)):
            (plo,) = need(table, f"plo_{step}")
            path = folder / f"lo_{step}.txt"
            data = measure.read_columns(path, 3)
            if data[-1, 0] < stop * (1 - 1e-6):
                raise MeasureError(f"{path}: the data end at {data[-1, 0]:g} s, before {stop:g} s")
            gains = []
            for column in (1, 2):
                with reading(path):
                    fit = measure.fit_tones(data[:, 0], data[:, column], if_tones(fif, flo), stop - window, stop)
                gains.append(ssb_gain_db(fit.tones[fif], prf_dbm))
            rows.append((plo, *gains))
    rows.sort()
    if any(low[0] == high[0] for low, high in zip(rows, rows[1:])):
        raise MeasureError(f"{folder / 'conditions.txt'}: an LO power is given twice")
    return rows


def lo_range(curves, limit_db=GAIN_LIMIT_DB):
    """LO power range (low, high) in dBm over which every curve's lesser channel holds `limit_db`.

    `curves` maps a corner to its (LO dBm, I dB, Q dB) rows on one grid of LO
    powers. An end inside the sweep is interpolated linearly in dB, and an end
    at the sweep's edge is a Bound, since the gain beyond it was not run.
    """
    grids = {tuple(row[0] for row in rows) for rows in curves.values()}
    if len(grids) != 1:
        raise MeasureError("the LO sweeps of the corners differ")
    powers = np.array(grids.pop(), float)
    worst = np.min([[min(row[1], row[2]) for row in rows] for rows in curves.values()], axis=0)
    holding = np.flatnonzero(worst >= limit_db)
    if len(holding) == 0:
        raise MeasureError(f"no LO power of the sweep keeps {limit_db:g} dB at every corner")
    first, last = holding[0], holding[-1]
    if np.any(worst[first:last + 1] < limit_db):
        raise MeasureError(f"the gain falls under {limit_db:g} dB inside the sweep and rises again")

    def crossing(inside, outside):
        share = (worst[inside] - limit_db) / (worst[inside] - worst[outside])
        return float(powers[inside] + share * (powers[outside] - powers[inside]))

    if first > 0:
        low = crossing(first, first - 1)
    else:
        low = measure.Bound(float(powers[0]), "below", "the lowest LO power run")
    if last < len(powers) - 1:
        high = crossing(last, last + 1)
    else:
        high = measure.Bound(float(powers[-1]), "above", "the highest LO power run")
    return low, high


def power_label(dbm):
    return f"{'m' if dbm < 0 else ''}{abs(dbm):g}dbm".replace(".", "p")


def post_lo_power(folder):
    for plo, gain_i, gain_q in lo_power_gains(folder):
        say(f"gain_i_db_{power_label(plo)}", gain_i, f"LO {plo:+g} dBm")
        say(f"gain_q_db_{power_label(plo)}", gain_q, f"LO {plo:+g} dBm")


PORT_LINE = re.compile(r"(rf_port_re_ohm|rf_port_im_ohm|rf_return_db) = (\S+)(?:\s+#.*)?")
PORT_NAMES = ("rf_port_re_ohm", "rf_port_im_ohm", "rf_return_db")


def port_reflection(folder):
    """|S11| in dB against 100 ohm differential, and the port impedance, from the post.log of a conv run.

    The reflection that the bench prints must agree with the one computed
    from its impedance, which catches a line that was cut or mixed up.
    """
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = PORT_LINE.fullmatch(line.strip())
        if match:
            if match.group(1) in found:
                raise MeasureError(f"{path}:{number}: {match.group(1)} is printed twice")
            found[match.group(1)] = measure.finite_number(match.group(2), f"{path}:{number}")
        elif line.startswith(("rf_port", "rf_return")):
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is not a figure")
    missing = [name for name in PORT_NAMES if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    impedance = complex(found["rf_port_re_ohm"], found["rf_port_im_ohm"])
    s11_db = 20 * math.log10(abs((impedance - REFERENCE_OHMS) / (impedance + REFERENCE_OHMS)))
    if abs(s11_db - found["rf_return_db"]) > 0.01:
        raise MeasureError(f"{path}: rf_return_db {found['rf_return_db']:g} does not match the impedance {impedance:g}")
    return s11_db, impedance


def evm_samples(path):
    """The EVM before and after trim of each instance in a CSV, in percent.

    The columns are evm_before and evm_after, or the same names with _pct as
    atavist/evm.py writes them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
        fields = reader.fieldnames or []
    columns = {}
    for name in ("evm_before", "evm_after"):
        present = [field for field in (name, f"{name}_pct") if field in fields]
        if len(present) != 1:
            raise MeasureError(f"{path} needs one column {name} or {name}_pct")
        columns[present[0]] = []
    if not rows:
        raise MeasureError(f"{path} holds no instances")
    for number, row in enumerate(rows, 2):
        if None in row or None in row.values():
            raise MeasureError(f"{path}:{number}: the row does not match the header")
        for name, values in columns.items():
            value = measure.finite_number(row[name], f"{path}:{number}")
            if value < 0:
                raise MeasureError(f"{path}:{number}: {name} is negative")
            values.append(value)
    before, after = columns.values()
    return np.array(before), np.array(after)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def new_figure():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    return plt, figure, axes


def finish(plt, figure, output, folders):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    size = output.stat().st_size / 1e3
    print(f"{output.name}: {size:.1f} kB from {', '.join(str(folder) for folder in folders)}")


def corner_legend(axes, channels=True):
    axes.legend(fontsize=7, title="solid I, dashed Q" if channels else None, title_fontsize=7)
    axes.grid(alpha=0.3)


def plot_if_response(run, output):
    folders = corner_folders(run, "ifbw")
    curves = {corner: if_response(folder) for corner, folder in folders.items()}
    plt, figure, axes = new_figure()
    for corner, (frequencies, gain_i, gain_q) in curves.items():
        axes.plot(frequencies / 1e9, gain_i, color=COLOURS[corner], lw=1, label=corner)
        axes.plot(frequencies / 1e9, gain_q, color=COLOURS[corner], lw=1, ls="--")
    axes.set_xlabel("IF frequency (GHz)")
    axes.set_ylabel("SSB conversion gain (dB)")
    axes.set_title(f"IF response, ifbw bench, {SIGNOFF_NETLIST}", fontsize=9)
    corner_legend(axes)
    finish(plt, figure, output, folders.values())


def plot_compression(run, output):
    folders = corner_folders(run, "p1db")
    curves = {corner: compression(folder) for corner, folder in folders.items()}
    plt, figure, axes = new_figure()
    for corner, (powers, gain_i, gain_q) in curves.items():
        axes.plot(powers, gain_i, color=COLOURS[corner], lw=1, marker="o", ms=3, label=corner)
        axes.plot(powers, gain_q, color=COLOURS[corner], lw=1, ls="--", marker="o", ms=3)
    axes.set_xlabel("RF available power (dBm)")
    axes.set_ylabel("SSB conversion gain (dB)")
    axes.set_title(f"Compression at 1 GHz IF, p1db bench, {SIGNOFF_NETLIST}", fontsize=9)
    corner_legend(axes)
    finish(plt, figure, output, folders.values())


def plot_gain_trim(run, output):
    folders = corner_folders(run, "gain_step")
    plt, figure, axes = new_figure()
    for corner, folder in folders.items():
        codes, gain_db = gain_trim(folder)
        axes.plot(codes, gain_db, color=COLOURS[corner], lw=1, marker="o", ms=2.5, label=corner)
    axes.set_xlabel("gain code")
    axes.set_ylabel(f"I gain relative to code {GAIN_CODE_CENTRE} (dB)")
    axes.set_title(f"Gain trim, gain_step bench at 1 GHz, {SIGNOFF_NETLIST}", fontsize=9)
    corner_legend(axes, channels=False)
    finish(plt, figure, output, folders.values())


def plot_dac(run, output):
    folders = corner_folders(run, "dac")
    plt, figure, axes = new_figure()
    for corner, folder in folders.items():
        codes, volts = dac_transfer(folder)
        axes.plot(codes, volts * 1e3, color=COLOURS[corner], lw=1, marker="o", ms=2.5, label=corner)
    axes.set_xlabel("offset code")
    axes.set_ylabel("I output offset (mV)")
    axes.set_title(f"Offset DAC at the IF output, dac bench, {SIGNOFF_NETLIST}", fontsize=9)
    corner_legend(axes, channels=False)
    finish(plt, figure, output, folders.values())


def plot_spreads(run, output):
    folders = sample_folders(run)
    spreads = {corner: [trim_spread(folder, sample) for sample, folder in sorted(samples.items())]
               for corner, samples in folders.items()}
    plt, figure, axes = new_figure()
    figure.clear()
    offset_axes, imbalance_axes = figure.subplots(1, 2, gridspec_kw={"width_ratios": [3, 2]})
    for index, corner in enumerate(CORNERS):
        rows = np.array(spreads[corner])
        shift = np.linspace(-0.12, 0.12, len(rows))
        offset_axes.plot(index + shift - 0.15, rows[:, 0], "o", color=COLOURS[corner], ms=3.5)
        offset_axes.plot(index + shift + 0.15, rows[:, 1], "s", color=COLOURS[corner], ms=3.5, mfc="none")
        imbalance_axes.plot(index + shift, rows[:, 2], "o", color=COLOURS[corner], ms=3.5)
    for axes in (offset_axes, imbalance_axes):
        axes.set_xticks(range(len(CORNERS)), [corner.replace("_", "\n") for corner in CORNERS], fontsize=7)
        axes.grid(alpha=0.3)
    offset_axes.axhline(0, color="grey", lw=0.6)
    offset_axes.set_ylabel("untrimmed offset at 27 C (mV)", fontsize=8)
    offset_axes.set_title("I dots, Q squares", fontsize=8)
    imbalance_axes.set_ylabel("imbalance before trim (dB)", fontsize=8)
    imbalance_axes.set_ylim(bottom=0)
    count = len(next(iter(folders.values())))
    figure.suptitle(f"Trim samples ({count} a corner), trim bench, {SIGNOFF_NETLIST}", fontsize=9)
    every = [folder for samples in folders.values() for _, folder in sorted(samples.items())]
    finish(plt, figure, output, every)


def plot_lo_power(outs, output):
    folders = study_folders(outs, "study_lo_power", CORNERS)
    curves = {corner: lo_power_gains(folder) for corner, folder in folders.items()}
    low, high = lo_range(curves)
    plt, figure, axes = new_figure()
    for corner, rows in curves.items():
        rows = np.array(rows)
        axes.plot(rows[:, 0], rows[:, 1], color=COLOURS[corner], lw=1, marker="o", ms=3, label=corner)
        axes.plot(rows[:, 0], rows[:, 2], color=COLOURS[corner], lw=1, ls="--", marker="o", ms=3)
    axes.axhline(GAIN_LIMIT_DB, color="grey", lw=1, ls=":", label=f"{GAIN_LIMIT_DB:g} dB limit")
    axes.set_xlabel("LO available power per pair (dBm)")
    axes.set_ylabel("SSB conversion gain (dB)")
    axes.set_title(f"Gain against LO power, study_lo_power, {SIGNOFF_NETLIST}", fontsize=9)
    corner_legend(axes)
    finish(plt, figure, output, folders.values())
    print(f"lo_power: the gain of every corner read is {GAIN_LIMIT_DB:g} dB or more "
          f"from {describe(low)} to {describe(high)} of LO power")


def describe(end):
    if isinstance(end, measure.Bound):
        more = "or less" if end.sense == "below" else "or more"
        return f"{float(end):+.2f} dBm {more} ({end.reason})"
    return f"{end:+.2f} dBm"


def plot_rf_reflection(run, output):
    folders = corner_folders(run, "conv")
    ports = {corner: port_reflection(folder) for corner, folder in folders.items()}
    plt, figure, axes = new_figure()
    for index, (corner, (s11_db, impedance)) in enumerate(ports.items()):
        axes.plot(index, s11_db, "o", color=COLOURS[corner], ms=6)
        axes.annotate(f"{impedance.real:.0f} {'+' if impedance.imag >= 0 else '-'} j{abs(impedance.imag):.0f} ohm",
                      (index, s11_db), ha="center", va="bottom", xytext=(0, 6), textcoords="offset points", fontsize=7)
    lowest = min(s11_db for s11_db, _ in ports.values())
    axes.set_xticks(range(len(ports)), list(ports), fontsize=8)
    axes.set_xlim(-0.6, len(ports) - 0.4)
    axes.set_ylim(math.floor(lowest / 5) * 5 - 5, 0)
    axes.set_ylabel("|S11| at 241 GHz (dB)")
    axes.grid(alpha=0.3)
    axes.set_title(f"RF input reflection at 241 GHz, 100 ohm differential, conv, {SIGNOFF_NETLIST}", fontsize=8)
    finish(plt, figure, output, folders.values())


WAKE_SPAN_NS = 1000.0


def wake_curves(folder):
    """Time after pd falls (ns), the least tail in % of its settled level, each IF common mode's
    distance from its settled level (mV), and the wake time (ns), from a powerdown run."""
    path = Path(folder) / "wake.txt"
    with reading(path):
        data = measure.read_columns(path, 2 + len(WAKE_SIGNALS))
        reference = wake_reference(data)
        seconds, _ = wake_time(data, reference=reference)
    time, fall, signals, finals = reference
    shown = (time >= fall) & (time <= fall + WAKE_SPAN_NS * 1e-9)
    tails = len(WAKE_SIGNALS) - 2
    least = 100 * np.min(signals[:tails, shown] / finals[:tails, None], axis=0)
    common = 1e3 * (signals[tails:, shown] - finals[tails:, None])
    return (time[shown] - fall) * 1e9, least, common, seconds * 1e9


def plot_wake(run, output):
    folders = corner_folders(run, "powerdown")
    curves = {corner: wake_curves(folder) for corner, folder in folders.items()}
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 3.2), dpi=100, sharex=True)
    for corner, (time, least, common, wake) in curves.items():
        top.plot(time, least, color=COLOURS[corner], lw=1, label=f"{corner}, {wake:.0f} ns")
        bottom.plot(time, common[0], color=COLOURS[corner], lw=1)
        bottom.plot(time, common[1], color=COLOURS[corner], lw=1, ls="--")
    top.axhline(99, color="grey", lw=1, ls=":")
    bottom.axhline(-10, color="grey", lw=1, ls=":")
    bottom.axhline(10, color="grey", lw=1, ls=":")
    top.set_ylim(0, 105)
    bottom.set_ylim(-100, 30)
    top.set_ylabel("least tail (%)", fontsize=8)
    bottom.set_ylabel("IF CM (mV)", fontsize=8)
    bottom.set_xlabel("time after pd falls (ns)")
    top.set_title(f"Wake, powerdown bench, LO off, {SIGNOFF_NETLIST}", fontsize=9)
    top.legend(fontsize=6, title="wake time", title_fontsize=6, loc="lower right")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
    finish(plt, figure, output, folders.values())


def plot_evm(path, output):
    before, after = evm_samples(path)
    plt, figure, axes = new_figure()
    top = max(before.max(), after.max())
    bins = np.linspace(0, top * 1.05 if top > 0 else 1, 25)
    axes.hist(before, bins=bins, color="tab:red", alpha=0.6, label=f"before trim ({len(before)})")
    axes.hist(after, bins=bins, color="tab:blue", alpha=0.6, label=f"after trim ({len(after)})")
    axes.set_xlabel("QPSK EVM (%)")
    axes.set_ylabel("instances")
    axes.set_title("EVM of the trimmed instances, model", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    finish(plt, figure, output, [path])


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def lo_post():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        post_lo_power(folder)
    except MeasureError as error:
        sys.exit(f"error: study_lo_power: {error}")


def main(arguments):
    if arguments == ["lo-post"]:
        lo_post()
        return
    parser = argparse.ArgumentParser(prog="python3 -m atavist.datasheet_plots")
    parser.add_argument("run", nargs="?", default="build/signoff/atavist_quad/spec",
                        help="the sign-off run's spec folder")
    parser.add_argument("out", help="folder for the PNGs")
    parser.add_argument("--lo", nargs="+", default=[], metavar="FOLDER", help="--out folders of study_lo_power")
    parser.add_argument("--evm", metavar="CSV", help="evm_before and evm_after of the model's instances, percent")
    options = parser.parse_args(arguments)

    run, out = Path(options.run), Path(options.out)
    if not run.is_dir():
        sys.exit(f"error: the run folder {run} is missing")
    plots = [("if_response.png", plot_if_response, run), ("compression.png", plot_compression, run),
             ("gain_trim.png", plot_gain_trim, run), ("dac.png", plot_dac, run),
             ("spreads.png", plot_spreads, run),
             ("lo_power.png", plot_lo_power, options.lo),
             ("rf_reflection.png", plot_rf_reflection, run), ("wake.png", plot_wake, run)]
    if options.evm:
        plots.append(("evm.png", plot_evm, Path(options.evm)))

    out.mkdir(parents=True, exist_ok=True)
    for name, plot, source in plots:
        if source == []:
            print(f"{name}: not made, since no study folders were given")
            continue
        try:
            plot(source, out / name)
        except MeasureError as error:
            sys.exit(f"error: {name}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
