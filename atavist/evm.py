# ------------------------------------------------------------------------------
# evm.py    QPSK EVM of trimmed mismatch instances of the model
# ------------------------------------------------------------------------------

import argparse
import copy
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

from . import model, spreads, trim  # noqa: E402
from .measure import MeasureError, greatest  # noqa: E402
from .model import BOLTZMANN, CHANNELS, SOURCE_OHMS, T0, ModelError  # noqa: E402

INSTANCES   = 40
ROLL_OFF    = 0.25
SYMBOLS     = 4096
OVERSAMPLE  = 8
PRF_DBM     = -25.0
RATE_STEP   = 0.5e9
SYMBOL_SEED = 1
DRAW_SEED   = 2
NOISE_SEED  = 3

ZERO   = {channel: 0 for channel in CHANNELS}
CENTRE = {channel: trim.GAIN_CENTRE for channel in CHANNELS}


# ------------------------------------------------------------------------------
# Signal
# ------------------------------------------------------------------------------

@dataclass
class Qpsk:
    symbols: np.ndarray
    envelope: np.ndarray
    symbol_rate: float

    @property
    def sample_rate(self):
        return self.symbol_rate * OVERSAMPLE


def symbol_rate(bandwidth_hz, roll_off=ROLL_OFF):
    """The rate whose RRC spectrum fills the bandwidth, rounded down to a RATE_STEP."""
    rate = math.floor(2 * bandwidth_hz / (1 + roll_off) / RATE_STEP) * RATE_STEP
    if rate <= 0:
        raise MeasureError(f"a bandwidth of {bandwidth_hz:g} Hz holds no symbol rate")
    return rate


def rrc(frequency, rate, roll_off=ROLL_OFF):
    """Root-raised-cosine response, 1 at DC."""
    normal = np.abs(np.asarray(frequency, float)) / rate
    low, high = (1 - roll_off) / 2, (1 + roll_off) / 2
    response = np.where(normal <= low, 1.0, 0.0)
    edge = (normal > low) & (normal < high)
    response[edge] = np.sqrt(0.5 * (1 + np.cos(np.pi / roll_off * (normal[edge] - low))))
    return response


def qpsk(rate, prf_dbm=PRF_DBM, count=SYMBOLS, seed=SYMBOL_SEED):
    """Gray-coded QPSK on RRC pulses as a periodic RF envelope, in volts of open-circuit drive."""
    bits = np.random.default_rng(seed).integers(0, 2, (count, 2))
    symbols = ((1 - 2 * bits[:, 0]) + 1j * (1 - 2 * bits[:, 1])) / math.sqrt(2)
    train = np.zeros(count * OVERSAMPLE, complex)
    train[::OVERSAMPLE] = symbols
    frequency = np.fft.fftfreq(len(train), 1 / (rate * OVERSAMPLE))
    wave = np.fft.ifft(np.fft.fft(train) * rrc(frequency, rate))
    power = 1e-3 * 10 ** (prf_dbm / 10)
    wave *= math.sqrt(8 * SOURCE_OHMS * power / np.mean(np.abs(wave) ** 2))
    return Qpsk(symbols, wave, rate)


def source_noise(count, sample_rate, rng):
    """Open-circuit noise of the 100 ohm source as a complex envelope.

    Its two-sided density of 8 k T0 R puts 2 k T0 Gv of single-sided density
    on each output, signal and image band together, as noise_figure_db counts.
    """
    deviation = math.sqrt(8 * BOLTZMANN * T0 * SOURCE_OHMS * sample_rate / 2)
    return deviation * (rng.normal(size=count) + 1j * rng.normal(size=count))


# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

def receive(outputs, signal, delay_s, sign):
    """Matched-filtered I + jQ (or I - jQ) at the symbol centres, delay_s after each."""
    combined = outputs["i"] + 1j * sign * outputs["q"]
    frequency = np.fft.fftfreq(len(combined), 1 / signal.sample_rate)
    spectrum = np.fft.fft(combined) * rrc(frequency, signal.symbol_rate) * np.exp(2j * np.pi * frequency * delay_s)
    return np.fft.ifft(spectrum)[::OVERSAMPLE]


def evm_percent(received, symbols):
    """RMS error over RMS symbol after one least-squares complex gain."""
    received, symbols = np.asarray(received, complex), np.asarray(symbols, complex)
    if received.shape != symbols.shape or not len(symbols):
        raise MeasureError("the received and sent symbols differ in number")
    gain = np.vdot(symbols, received) / np.vdot(symbols, symbols)
    if not np.isfinite(gain) or gain == 0:
        raise MeasureError("the received symbols do not follow the sent ones")
    error = received / gain - symbols
    return 100 * math.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(symbols) ** 2))


def quadrature_sign(macro):
    return 1 if macro.iq_phase_deg() > 0 else -1


def link_evm(macro, signal, delay_s, gain_codes, offset_codes, noise_seed=None):
    """EVM of one pass of the signal through the macro; a noise seed adds source and circuit noise."""
    envelope, rng = signal.envelope, None
    if noise_seed is not None:
        rng = np.random.default_rng(noise_seed)
        envelope = envelope + source_noise(len(envelope), signal.sample_rate, rng)
    outputs = macro.outputs(envelope, signal.sample_rate, gain_codes, offset_codes, rng)
    return evm_percent(receive(outputs, signal, delay_s, quadrature_sign(macro)), signal.symbols)


def best_delay(macro, signal):
    """Sampling delay of least EVM for the nominal model, free of offset, imbalance, phase error and noise."""
    nominal = adjusted(macro, offsets_v={channel: 0.0 for channel in CHANNELS}, imbalance_db=0.0, phase_error_deg=0.0)
    outputs = nominal.outputs(signal.envelope, signal.sample_rate, CENTRE, ZERO)
    sign = quadrature_sign(nominal)
    period = 1 / signal.symbol_rate

    def search(trials):
        errors = [evm_percent(receive(outputs, signal, delay, sign), signal.symbols) for delay in trials]
        return trials[int(np.argmin(errors))]

    trials = np.arange(-0.5, 2.0, 1 / 16) * period
    coarse = search(trials)
    if coarse in (trials[0], trials[-1]):
        raise MeasureError(f"the best sampling delay lies at the edge of the search, {coarse * 1e12:.1f} ps")
    return float(search(coarse + np.arange(-32, 33) / 512 * period))


# ------------------------------------------------------------------------------
# Mismatch instances
# ------------------------------------------------------------------------------

def adjusted(macro, offsets_v=None, imbalance_db=None, phase_error_deg=None, offset_codes=ZERO, gain_codes=CENTRE):
    """A copy of the macro with new figures; one left at None keeps the macro's own.

    The offsets are set at offset_codes by shifting each table whole, which
    keeps the DAC's steps. The I/Q imbalance at gain_codes is split evenly
    between the two conversions. The phase error, |I/Q phase| - 90 deg, moves
    Q alone.
    """
    result = copy.deepcopy(macro)
    for channel, volts in (offsets_v or {}).items():
        part = result.channels[channel]
        shift = volts - part.offset(offset_codes[channel])
        part.offset_v = [value + shift for value in part.offset_v]
    if imbalance_db is not None:
        step = imbalance_db - result.imbalance_db(gain_codes)
        result.channels["i"].conversion_s *= 10 ** (step / 40)
        result.channels["q"].conversion_s *= 10 ** (-step / 40)
    if phase_error_deg is not None:
        phase = result.iq_phase_deg()
        result.channels["q"].conversion_deg -= math.copysign(phase_error_deg - (abs(phase) - 90), phase)
    return result


@dataclass
class Draw:
    offset_mv: dict
    imbalance_db: float
    phase_error_deg: float


def draw(spread, rng):
    """Untrimmed offsets, imbalance (sign at random) and phase error of one instance."""
    deviation = math.sqrt(spread["sigma_mv"] ** 2 - spread["mean_mv"] ** 2)
    offsets = rng.normal(spread["mean_mv"], deviation, len(CHANNELS))
    return Draw(offset_mv={channel: float(value) for channel, value in zip(CHANNELS, offsets)},
                imbalance_db=float(rng.normal(0.0, spread["imbalance_sigma_db"])),
                phase_error_deg=float(rng.normal(spread["phase_error_mean_deg"], spread["phase_error_sigma_deg"])))


def instance_of(macro, drawn):
    # The drawn figures replace the model's own at codes 0 and 8 rather than add
    # to them, because the spreads were read at the same corner and so already
    # hold its systematic offset, imbalance and phase error.
    return adjusted(macro, offsets_v={channel: value * 1e-3 for channel, value in drawn.offset_mv.items()},
                    imbalance_db=drawn.imbalance_db, phase_error_deg=drawn.phase_error_deg)


def trim_model(macro):
    """Trim the model through the same routine as the transistor bench."""
    def offsets(codes):
        return {channel: macro.channels[channel].offset(codes[channel]) for channel in CHANNELS}

    def ratio(offset_codes, gain_codes):
        return macro.imbalance_db(gain_codes)

    return trim.trim_pair(offsets, ratio)


@dataclass
class Instance:
    number: int
    drawn: Draw
    offset_codes: dict
    gain_codes: dict
    saturated: dict
    clamped: dict
    residual_mv: dict
    residual_db: float
    evm_before: float
    evm_after: float


def run_instance(macro, drawn, signal, delay_s, number):
    """Trim one drawn instance and hold its codes; EVM before (codes 0 and 8) and after trim, on the same noise."""
    part = instance_of(macro, drawn)
    trimmed = trim_model(part)
    codes, gains = trimmed.offset.codes, trimmed.gain_codes
    noise = [NOISE_SEED, number]
    return part, Instance(
        number=number, drawn=drawn, offset_codes=codes, gain_codes=gains,
        saturated=dict(trimmed.offset.saturated),
        clamped={channel: gains[channel] in (trim.GAIN_LOW, trim.GAIN_HIGH) for channel in CHANNELS},
        residual_mv={channel: part.channels[channel].offset(codes[channel]) * 1e3 for channel in CHANNELS},
        residual_db=part.imbalance_db(gains),
        evm_before=link_evm(part, signal, delay_s, CENTRE, ZERO, noise),
        evm_after=link_evm(part, signal, delay_s, gains, codes, noise),
    )


def worst(instances, figure):
    """The instance with the highest value of an EVM figure (evm_before or evm_after)."""
    number, _ = greatest({item.number: getattr(item, figure) for item in instances})
    return next(item for item in instances if item.number == number)


def causes(part, item, signal, delay_s):
    """EVM after trim with the residual offsets, the imbalance or the phase error taken out in turn."""
    noise = [NOISE_SEED, item.number]
    cleared = {
        "residual offset": adjusted(part, offsets_v={channel: 0.0 for channel in CHANNELS},
                                    offset_codes=item.offset_codes),
        "residual imbalance": adjusted(part, imbalance_db=0.0, gain_codes=item.gain_codes),
        "phase error": adjusted(part, phase_error_deg=0.0),
    }
    return {name: link_evm(other, signal, delay_s, item.gain_codes, item.offset_codes, noise)
            for name, other in cleared.items()}


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

COLUMNS = ("instance", "offset_i_mv", "offset_q_mv", "imbalance_db", "phase_error_deg", "offset_code_i",
           "offset_code_q", "gain_code_i", "gain_code_q", "saturated_i", "saturated_q", "clamped_i", "clamped_q",
           "residual_i_mv", "residual_q_mv", "residual_db", "evm_before_pct", "evm_after_pct")


def write_csv(instances, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for item in instances:
            drawn = item.drawn
            writer.writerow([
                item.number, f"{drawn.offset_mv['i']:.3f}", f"{drawn.offset_mv['q']:.3f}",
                f"{drawn.imbalance_db:.4f}", f"{drawn.phase_error_deg:.4f}",
                item.offset_codes["i"], item.offset_codes["q"], item.gain_codes["i"], item.gain_codes["q"],
                int(item.saturated["i"]), int(item.saturated["q"]), int(item.clamped["i"]), int(item.clamped["q"]),
                f"{item.residual_mv['i']:.3f}", f"{item.residual_mv['q']:.3f}", f"{item.residual_db:.4f}",
                f"{item.evm_before:.3f}", f"{item.evm_after:.3f}",
            ])


def write_histogram(instances, corner, path):
    before = [item.evm_before for item in instances]
    after = [item.evm_after for item in instances]
    bins = np.geomspace(0.9 * min(before + after), 1.1 * max(before + after), 31)
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.hist(before, bins=bins, histtype="step", linewidth=1.5, label="before trim")
    axes.hist(after, bins=bins, histtype="stepfilled", alpha=0.5, label="after trim")
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_xlabel("EVM (%)")
    axes.set_ylabel("instances")
    axes.set_title(f"QPSK EVM, {len(instances)} model instances, {corner}", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def saturated(instances):
    found = [f"{item.number} {channel.upper()} ({item.drawn.offset_mv[channel]:+.1f} mV drawn)"
             for item in instances for channel in CHANNELS if item.saturated[channel]]
    return ", ".join(found) or "none"


def clamped(instances):
    found = [f"{item.number} {channel.upper()} ({item.drawn.imbalance_db:+.3f} dB drawn)"
             for item in instances for channel in CHANNELS if item.clamped[channel]]
    return ", ".join(found) or "none"


def summary(macro, model_path, signal, delay_s, floor, instances, reasons):
    before, after = worst(instances, "evm_before"), worst(instances, "evm_after")
    worst_cause = min(reasons, key=reasons.get)

    def median(figure):
        return float(np.median([getattr(item, figure) for item in instances]))

    lines = [
        f"model {macro.corner} ({model_path}), {len(instances)} instances",
        f"QPSK, Gray-coded, RRC roll-off {ROLL_OFF}, {signal.symbol_rate / 1e9:.1f} GBd, {SYMBOLS} symbols, "
        f"{PRF_DBM:.0f} dBm available",
        f"sampling delay {delay_s * 1e12:.2f} ps ({delay_s * signal.symbol_rate:.3f} symbol), from the nominal model",
        f"nominal model, codes 0 and 8, with noise: EVM {floor:.2f} %",
        "",
        "             median    worst   instance",
        f"before trim  {median('evm_before'):6.2f} %  {before.evm_before:6.2f} %   {before.number}",
        f"after trim   {median('evm_after'):6.2f} %  {after.evm_after:6.2f} %   {after.number}",
        "",
        f"worst after trim, instance {after.number}: residual offsets {after.residual_mv['i']:+.2f}/"
        f"{after.residual_mv['q']:+.2f} mV, residual imbalance {after.residual_db:+.3f} dB at codes "
        f"{after.gain_codes['i']}/{after.gain_codes['q']}, phase error {after.drawn.phase_error_deg:+.3f} deg",
        "  EVM without its " + ", without its ".join(f"{name} {value:.2f} %" for name, value in reasons.items()),
        f"  the largest part is its {worst_cause}",
        f"offset trim saturated: {saturated(instances)}",
        f"gain code at 0 or 15: {clamped(instances)}",
    ]
    return "\n".join(lines)


def run(model_path, spreads_path, out, count=INSTANCES):
    macro = model.load(model_path)
    table = spreads.load(spreads_path)
    if macro.corner not in spreads.PROCESSES:
        raise ModelError(f"the model's corner {macro.corner!r} is not one of {', '.join(spreads.PROCESSES)}")
    spread = spreads.process_spread(table, spreads.PROCESSES[macro.corner])

    signal = qpsk(symbol_rate(min(macro.bandwidth_hz(channel) for channel in CHANNELS)))
    delay_s = best_delay(macro, signal)
    floor = link_evm(macro, signal, delay_s, CENTRE, ZERO, [NOISE_SEED, 0])

    parts, instances = {}, []
    for number in range(1, count + 1):
        drawn = draw(spread, np.random.default_rng([DRAW_SEED, number]))
        part, item = run_instance(macro, drawn, signal, delay_s, number)
        parts[number] = part
        instances.append(item)
    after = worst(instances, "evm_after")
    reasons = causes(parts[after.number], after, signal, delay_s)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write_csv(instances, out / "evm.csv")
    write_histogram(instances, macro.corner, out / "evm_histogram.png")
    text = summary(macro, model_path, signal, delay_s, floor, instances, reasons)
    (out / "summary.txt").write_text(text + "\n")
    print(text)
    return instances


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m atavist.evm")
    parser.add_argument("--model", required=True)
    parser.add_argument("--spreads", required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    try:
        run(options.model, options.spreads, options.out)
    except (ModelError, MeasureError) as failure:
        sys.exit(f"evm: {failure}")


if __name__ == "__main__":
    main(sys.argv[1:])
