# ------------------------------------------------------------------------------
# offset_drift.py    move of the untrimmed offset over temperature, and the trim held
# ------------------------------------------------------------------------------
"""Run by signoff as a command bench, once for each mismatch sample, and then
as `python3 -m atavist.offset_drift --summary FOLDER CORNER [SAMPLES]` over the
runs.

Each sample is read as the trim bench reads its offsets (LO on, RF off, gain
codes 8). The offset codes are found at 27 C and 2.5 V on the corner's process
by the trim module's search, whose first trial is code 0. The untrimmed
offset and the offset with those codes held are then read at -20 C and at
85 C, both at the corner's own supply, which are the temperature ends of the
process's corners. The gain codes stay at 8: the offset codes are found there,
and a gain code scales only what the offset trim leaves.
"""

import os
import sys
import time

import numpy as np

from . import trim
from .measure import MeasureError
from .post import read_samples
from .trim_bench import TRIM_TEMP, TRIM_VDD, measure_sample, publish

RESULT = "drift.txt"
ENDS = (-20.0, 85.0)
LIMIT_MV = 10.0


def label(celsius):
    return f"{'minus' if celsius < 0 else ''}{abs(celsius):g}c"


# ------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------

def drift(sample, vdd):
    """Result lines of one sample: offsets in mV at 27 C, the codes, and each end's reads."""
    centre = {channel: trim.GAIN_CENTRE for channel in trim.CHANNELS}
    zero = {channel: 0 for channel in trim.CHANNELS}
    found = trim.offset_search(lambda codes: sample.offsets(codes, TRIM_VDD, TRIM_TEMP, centre))
    first_codes, untrimmed = found.history[0]
    if first_codes != zero:
        raise MeasureError(f"the search began at codes {first_codes}, not at code 0")
    lines = []
    for channel in trim.CHANNELS:
        lines += [f"untrimmed_{channel}_mv {untrimmed[channel] * 1e3:.4f}",
                  f"code_{channel} {found.codes[channel]}",
                  f"residual_{channel}_mv {found.residual_v[channel] * 1e3:.4f}",
                  f"saturated_{channel} {int(found.saturated[channel])}"]
    for celsius in ENDS:
        before = sample.offsets(zero, vdd, celsius, centre)
        after = sample.offsets(found.codes, vdd, celsius, centre)
        for channel in trim.CHANNELS:
            lines += [f"untrimmed_{channel}_mv_{label(celsius)} {before[channel] * 1e3:.4f}",
                      f"move_{channel}_mv_{label(celsius)} {(before[channel] - untrimmed[channel]) * 1e3:.4f}",
                      f"after_{channel}_mv_{label(celsius)} {after[channel] * 1e3:.4f}"]
    return lines


def run():
    started = time.process_time()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        sys.exit(f"offset drift: the signoff environment is incomplete ({missing})")
    folder, lines, analysis = measure_sample("offset drift", "drift", lambda sample: drift(sample, vdd))
    publish(folder, RESULT, lines, started, analysis)


# ------------------------------------------------------------------------------
# Summary over the samples of one corner
# ------------------------------------------------------------------------------

def channel_reads(found, where):
    """[(channel, {name: value}), ...] of one sample's result, every field present."""
    reads = []
    for channel in trim.CHANNELS:
        names = [f"untrimmed_{channel}_mv", f"code_{channel}", f"residual_{channel}_mv"]
        for celsius in ENDS:
            names += [f"{kind}_{channel}_mv_{label(celsius)}" for kind in ("untrimmed", "move", "after")]
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasureError(f"{where} lacks {', '.join(missing)}")
        reads.append((channel, {name: found[name] for name in names}))
    return reads


def worst(entries):
    """The (where, value) entry of largest magnitude; the first of equals is kept."""
    if not entries:
        raise MeasureError("no values to pick from")
    return max(entries, key=lambda entry: abs(entry[1]))


def spread(values):
    """Rms of a list of values about zero."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasureError("no values for an rms")
    return float(np.sqrt(np.mean(values ** 2)))


def summary(folder, corner, count):
    moves = {celsius: [] for celsius in ENDS}
    afters = []
    for seed, found in read_samples(folder, corner, count, RESULT).items():
        for channel, read in channel_reads(found, f"sample {seed}"):
            for celsius in ENDS:
                where = f"sample {seed} {channel.upper()} at {celsius:g} C"
                moves[celsius].append((where, read[f"move_{channel}_mv_{label(celsius)}"]))
                afters.append((where, read[f"after_{channel}_mv_{label(celsius)}"]))
    print(f"{corner}: {count} samples, both channels; codes found at 27 C and 2.5 V, held at the corner's supply")
    for celsius in ENDS:
        where, largest = worst(moves[celsius])
        print(f"{corner}: move of the untrimmed offset from 27 C to {celsius:g} C: rms "
              f"{spread([value for _, value in moves[celsius]]):.2f} mV, largest {largest:+.2f} mV ({where})")
    where, largest = worst(afters)
    missed = sum(abs(value) > LIMIT_MV for _, value in afters)
    print(f"{corner}: offset after trim, codes held: largest {largest:+.2f} mV ({where}); "
          f"{missed} of {len(afters)} reads past {LIMIT_MV:g} mV")


def main(arguments):
    if not arguments:
        run()
        return
    if len(arguments) not in (3, 4) or arguments[0] != "--summary":
        sys.exit("usage: python3 -m atavist.offset_drift [--summary FOLDER CORNER [SAMPLES]]")
    try:
        summary(arguments[1], arguments[2], int(arguments[3]) if len(arguments) == 4 else 40)
    except (MeasureError, ValueError) as failure:
        sys.exit(f"offset drift: {failure}")


if __name__ == "__main__":
    main(sys.argv[1:])
