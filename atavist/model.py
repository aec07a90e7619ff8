# ------------------------------------------------------------------------------
# model.py    behavioural model of the macro at one corner
# ------------------------------------------------------------------------------
"""One macro at one corner, written as its equations.

The RF drive is the open-circuit differential peak of a 100 ohm source,
a = sqrt(8 * 100 * P) for an available power P. Each channel turns it into an
IF current at the TIA inputs, compressed by a cubic:

    i = g * a * (1 - k3 * a^2) * exp(j * phi)

and the TIA, ladder and buffer turn that current into the voltage across the
100 ohm load:

    v = i * Z(f) * 10^(G[code] / 20) + V_off[offset code]

where Z(f) = Z0 * prod(1 - jf / z) / prod(1 - jf / p) over the zeros z and
poles p (Hz, left half plane). The SSB noise figure counts the source noise
of the signal and the image band, both converted:

    F = (N_out + 2 k T0 Gv) / (k T0 Gv),    Gv = |v|^2 / 2 / P

N_out (noise_v2_hz) is an estimate from .noise at the IF, since the quads
cannot switch in a noise analysis. Each quad is parked in one switching state
by DC sources of the LO's peak base swing (0.19 V) between the LO network and
the bases, so white tail noise reaches the output as it does through hard
switching. The estimate leaves out the noise of the switching transitions,
flicker noise, LO noise and the noise of the RF network folded down from the
LO harmonics. The RF source resistors are taken out of it, because F adds the
source noise of both bands.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 100.0
LOAD_OHMS = 100.0
FIF = 1e9
CHANNELS = ("i", "q")
GAIN_CODES = 16
OFFSET_CODES = tuple(range(-16, 16))
GAIN_CENTRE = 8
FORMAT = "atavist-quad model 1"


def drive(prf_dbm):
    """Open-circuit differential peak of the RF source for an available power in dBm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (prf_dbm / 10))


class ModelError(Exception):
    """A parameter file that is missing, garbled or out of its range."""


@dataclass
class Channel:
    conversion_s: float            # g, IF current per volt of RF drive
    conversion_deg: float          # phi, at 1 GHz IF
    zt_ohm: float                  # Z0, at gain code 8
    poles_hz: list                 # complex, negative real part
    zeros_hz: list = field(default_factory=list)
    gain_code_db: list = field(default_factory=lambda: [0.0] * GAIN_CODES)
    offset_v: list = field(default_factory=lambda: [0.0] * len(OFFSET_CODES))
    noise_v2_hz: float = 0.0       # the circuit's own output noise at the IF

    def transimpedance(self, frequency):
        """Z(f) at gain code 8, complex ohms; frequency may be an array and signed."""
        s = 1j * np.asarray(frequency, float)
        response = np.full(s.shape, complex(self.zt_ohm))
        for zero in self.zeros_hz:
            response = response * (1 - s / zero)
        for pole in self.poles_hz:
            response = response / (1 - s / pole)
        return response

    def gain_code(self, code):
        if not 0 <= code < GAIN_CODES or code != int(code):
            raise ModelError(f"gain code {code} is outside 0..15")
        return 10 ** ((self.gain_code_db[int(code)] - self.gain_code_db[GAIN_CENTRE]) / 20)

    def offset(self, code):
        if code not in OFFSET_CODES:
            raise ModelError(f"offset code {code} is outside -16..15")
        return self.offset_v[OFFSET_CODES.index(code)]


@dataclass
class Macro:
    corner: str
    compression_v2: float          # k3, per square volt of RF drive
    channels: dict

    # --------------------------------------------------------------------------
    # Tones
    # --------------------------------------------------------------------------

    def compressed(self, amplitude):
        return amplitude * (1 - self.compression_v2 * amplitude ** 2)

    def output_tone(self, channel, prf_dbm, fif=FIF, gain_code=GAIN_CENTRE):
        """Complex peak of the IF tone across the load, offset left out."""
        part = self.channels[channel]
        current = part.conversion_s * self.compressed(drive(prf_dbm)) * np.exp(1j * math.radians(part.conversion_deg))
        return complex(current * part.transimpedance(fif) * part.gain_code(gain_code))

    def gain_db(self, channel, prf_dbm=-30.0, fif=FIF, gain_code=GAIN_CENTRE):
        """SSB conversion gain into the 100 ohm load over the available RF power."""
        peak = abs(self.output_tone(channel, prf_dbm, fif, gain_code))
        if peak <= 0:
            raise ModelError("the model gives no output tone")
        return 10 * math.log10(peak ** 2 / (2 * LOAD_OHMS) / 1e-3) - prf_dbm

    def iq_phase_deg(self, fif=FIF):
        """Phase of Q behind I at the outputs, degrees."""
        i, q = (self.output_tone(channel, -30.0, fif) for channel in CHANNELS)
        return math.degrees(np.angle(i / q))

    def imbalance_db(self, gain_codes=None):
        codes = gain_codes or {channel: GAIN_CENTRE for channel in CHANNELS}
        return self.gain_db("i", gain_code=codes["i"]) - self.gain_db("q", gain_code=codes["q"])

    def p1db_dbm(self):
        """Input power at 1 dB of compression of the cubic."""
        if self.compression_v2 <= 0:
            raise ModelError("the compression coefficient must be positive for a 1 dB point")
        amplitude_squared = (1 - 10 ** (-1 / 20)) / self.compression_v2
        return 10 * math.log10(amplitude_squared / (8 * SOURCE_OHMS) / 1e-3)

    def bandwidth_hz(self, channel, drop_db=3.0, top=200e9):
        """First frequency where |Z| falls drop_db below its 1 GHz value."""
        part = self.channels[channel]
        grid = np.geomspace(FIF, top, 4000)
        level = 20 * np.log10(np.abs(part.transimpedance(grid)))
        below = np.nonzero(level <= level[0] - drop_db)[0]
        if not len(below):
            raise ModelError(f"|Z| does not fall {drop_db} dB below 1 GHz up to {top:g} Hz")
        k = below[0]
        return float(np.interp(level[0] - drop_db, [level[k], level[k - 1]], [grid[k], grid[k - 1]]))

    # --------------------------------------------------------------------------
    # Noise
    # --------------------------------------------------------------------------

    def noise_figure_db(self, channel):
        part = self.channels[channel]
        prf_dbm = -30.0
        power = 1e-3 * 10 ** (prf_dbm / 10)
        gain_v2_w = abs(self.output_tone(channel, prf_dbm)) ** 2 / 2 / power
        source = BOLTZMANN * T0 * gain_v2_w
        return 10 * math.log10((part.noise_v2_hz + 2 * source) / source)

    # --------------------------------------------------------------------------
    # Waveforms
    # --------------------------------------------------------------------------

    def outputs(self, envelope, rate, gain_codes, offset_codes, rng=None):
        """I and Q load voltages for a periodic complex RF envelope (volts of drive) sampled at rate.

        Each channel takes Re(g x exp(j phi)) through Z(f) and its gain code,
        then its offset and, given a random generator, its own noise.
        """
        envelope = np.asarray(envelope, complex)
        magnitude = np.abs(envelope)
        squeezed = envelope * (1 - self.compression_v2 * magnitude ** 2)
        frequency = np.fft.fftfreq(len(envelope), 1 / rate)
        result = {}
        for channel in CHANNELS:
            part = self.channels[channel]
            current = np.real(part.conversion_s * squeezed * np.exp(1j * math.radians(part.conversion_deg)))
            spectrum = np.fft.fft(current) * part.transimpedance(frequency) * part.gain_code(gain_codes[channel])
            wave = np.real(np.fft.ifft(spectrum)) + part.offset(offset_codes[channel])
            if rng is not None:
                wave = wave + rng.normal(0.0, math.sqrt(part.noise_v2_hz * rate / 2), len(wave))
            result[channel] = wave
        return result


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def _number(table, key, where):
    if key not in table:
        raise ModelError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} is not a finite number")
    return float(value)


def _roots(table, key, where):
    roots = []
    for index, pair in enumerate(table.get(key, [])):
        if not isinstance(pair, list) or len(pair) != 2:
            raise ModelError(f"{where}: {key}[{index}] is not a [real, imaginary] pair")
        value = complex(_number({"re": pair[0]}, "re", where), _number({"im": pair[1]}, "im", where))
        if value.real >= 0:
            raise ModelError(f"{where}: {key}[{index}] is not in the left half plane")
        roots.append(value)
    return roots


def _list(table, key, length, where):
    values = table.get(key)
    if not isinstance(values, list) or len(values) != length:
        raise ModelError(f"{where}: {key} must list {length} numbers")
    return [_number({"v": value}, "v", f"{where}: {key}") for value in values]


def from_dict(table):
    if not isinstance(table, dict) or table.get("format") != FORMAT:
        raise ModelError(f"not a parameter set of format {FORMAT!r}")
    channels = {}
    for channel in CHANNELS:
        part = table.get("channels", {}).get(channel)
        where = f"channel {channel}"
        if not isinstance(part, dict):
            raise ModelError(f"{where} is missing")
        poles = _roots(part, "poles_hz", where)
        if not poles:
            raise ModelError(f"{where}: at least one pole is needed")
        channels[channel] = Channel(
            conversion_s=_number(part, "conversion_s", where),
            conversion_deg=_number(part, "conversion_deg", where),
            zt_ohm=_number(part, "zt_ohm", where),
            poles_hz=poles,
            zeros_hz=_roots(part, "zeros_hz", where),
            gain_code_db=_list(part, "gain_code_db", GAIN_CODES, where),
            offset_v=_list(part, "offset_v", len(OFFSET_CODES), where),
            noise_v2_hz=_number(part, "noise_v2_hz", where),
        )
        if channels[channel].conversion_s <= 0 or channels[channel].zt_ohm <= 0 or channels[channel].noise_v2_hz < 0:
            raise ModelError(f"{where}: conversion, transimpedance and noise must be positive")
    return Macro(corner=str(table.get("corner", "")), compression_v2=_number(table, "compression_v2", "model"),
                 channels=channels)


def to_dict(macro):
    def roots(values):
        return [[value.real, value.imag] for value in values]
    return {
        "format": FORMAT,
        "corner": macro.corner,
        "compression_v2": macro.compression_v2,
        "channels": {
            channel: {
                "conversion_s": part.conversion_s, "conversion_deg": part.conversion_deg,
                "zt_ohm": part.zt_ohm, "poles_hz": roots(part.poles_hz), "zeros_hz": roots(part.zeros_hz),
                "gain_code_db": list(part.gain_code_db), "offset_v": list(part.offset_v),
                "noise_v2_hz": part.noise_v2_hz,
            } for channel, part in macro.channels.items()
        },
    }


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    return from_dict(table)


def save(macro, path):
    Path(path).write_text(json.dumps(to_dict(macro), indent=1) + "\n")
