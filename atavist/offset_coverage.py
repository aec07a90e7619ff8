# ------------------------------------------------------------------------------
# offset_coverage.py    untrimmed offset spread against the DAC range
# ------------------------------------------------------------------------------
"""Run by signoff as a command bench, once for each mismatch sample, and then
as `python3 -m atavist.offset_coverage --summary FOLDER CORNER` over the runs.

Each sample is read at 27 C and 2.5 V whatever the corner's own temperature
and supply, with the LO on and the RF off, as the trim bench reads its
offsets. The DAC's reach at codes -16 and +15 is read on the first samples.
"""

import sys
import time

import numpy as np

from . import trim
from .measure import MeasureError
from .post import read_samples
from .trim_bench import TRIM_TEMP, TRIM_VDD, measure_sample, publish

RANGE_SAMPLES = 4
RESULT = "offset.txt"


def reach(sample, untrimmed, centre):
    """Change of each channel's output from code 0 to codes +15 and -16, in volts."""
    high = sample.offsets({channel: trim.OFFSET_HIGH for channel in trim.CHANNELS}, TRIM_VDD, TRIM_TEMP, centre)
    low = sample.offsets({channel: trim.OFFSET_LOW for channel in trim.CHANNELS}, TRIM_VDD, TRIM_TEMP, centre)
    return {channel: (high[channel] - untrimmed[channel], low[channel] - untrimmed[channel])
            for channel in trim.CHANNELS}


def coverage(offsets_mv, reaches_mv):
    """Sigma of the offsets about zero and the smaller one-sided reach of the DAC, in mV."""
    values = np.asarray(offsets_mv, float)
    if values.size < 2:
        raise MeasureError("a spread needs at least two offsets")
    if not reaches_mv:
        raise MeasureError("no DAC reach was measured")
    for up, down in reaches_mv:
        if up <= 0 or down >= 0:
            raise MeasureError(f"the DAC moves the output by {up:+.2f} and {down:+.2f} mV, not up and down")
    sigma = float(np.sqrt(np.mean(values ** 2)))
    span = min(min(up, -down) for up, down in reaches_mv)
    return sigma, span


# ------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------

def untrimmed_and_reach(sample):
    """Result lines of one sample: its untrimmed offsets, and the DAC's reach on the first samples."""
    zero = {channel: 0 for channel in trim.CHANNELS}
    centre = {channel: trim.GAIN_CENTRE for channel in trim.CHANNELS}
    untrimmed = sample.offsets(zero, TRIM_VDD, TRIM_TEMP, centre)
    lines = [f"offset_{channel}_mv {untrimmed[channel] * 1e3:.4f}" for channel in trim.CHANNELS]
    if sample.seed <= RANGE_SAMPLES:
        for channel, (up, down) in reach(sample, untrimmed, centre).items():
            lines += [f"up_{channel}_mv {up * 1e3:.4f}", f"down_{channel}_mv {down * 1e3:.4f}"]
    return lines


def run():
    started = time.process_time()
    folder, lines, analysis = measure_sample("offset coverage", "offset", untrimmed_and_reach)
    publish(folder, RESULT, lines, started, analysis)


# ------------------------------------------------------------------------------
# Summary over the samples of one corner
# ------------------------------------------------------------------------------

def summary(folder, corner, count):
    samples = read_samples(folder, corner, count, RESULT)
    offsets, reaches = [], []
    print(f"{corner}: untrimmed output offset at 27 C and 2.5 V, LO on, RF off, code 0")
    print("sample    I, mV    Q, mV")
    for seed, found in samples.items():
        missing = [name for name in ("offset_i_mv", "offset_q_mv") if name not in found]
        if missing:
            raise MeasureError(f"sample {seed} lacks {', '.join(missing)}")
        offsets += [found["offset_i_mv"], found["offset_q_mv"]]
        print(f"{seed:6d} {found['offset_i_mv']:+8.2f} {found['offset_q_mv']:+8.2f}")
        for channel in trim.CHANNELS:
            if f"up_{channel}_mv" in found:
                reaches.append((found[f"up_{channel}_mv"], found[f"down_{channel}_mv"]))
                print(f"{'':6} {channel.upper()}: code +15 moves the output {reaches[-1][0]:+.2f} mV, "
                      f"code -16 {reaches[-1][1]:+.2f} mV")
    sigma, span = coverage(offsets, reaches)
    largest = max(offsets, key=abs)
    print(f"{corner}: {count} samples, both channels: mean {np.mean(offsets):+.2f} mV, sigma {sigma:.2f} mV, "
          f"largest {largest:+.2f} mV")
    print(f"{corner}: DAC reach from code 0 at least {span:.2f} mV ({len(reaches)} channels), "
          f"reach over sigma {span / sigma:.2f}")


def main(arguments):
    if not arguments:
        run()
        return
    if len(arguments) not in (3, 4) or arguments[0] != "--summary":
        sys.exit("usage: python3 -m atavist.offset_coverage [--summary FOLDER CORNER [SAMPLES]]")
    try:
        summary(arguments[1], arguments[2], int(arguments[3]) if len(arguments) == 4 else 40)
    except (MeasureError, ValueError) as failure:
        sys.exit(f"offset coverage: {failure}")


if __name__ == "__main__":
    main(sys.argv[1:])
