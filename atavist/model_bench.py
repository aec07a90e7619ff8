# ------------------------------------------------------------------------------
# model_bench.py    model parameters from block runs, checked on transistors
# ------------------------------------------------------------------------------
"""Run by signoff as a command bench, once for each corner. The model is
written to model.json in the run folder. With --dac it makes the offset runs
alone and prints the model's DAC step, the short bench of the planted DAC
fault.
"""

import math
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import core_devices, measure, model, trim_bench
from .measure import MeasureError
from .ngspice import Session, SpiceError
from .post import if_tones, ssb_gain_db
from .stress import statements

FLO, FIF     = 240e9, 1e9
FRF          = FLO + FIF
PRF_DBM      = -30.0
STEP_DBM     = (-9.0,)
BASEBAND_DBM = (-30.0, -15.0, -9.0)
CHANNELS     = model.CHANNELS

# ------------------------------------------------------------------------------
# Sweeps, fits and timing
# ------------------------------------------------------------------------------
# The small-signal step settles for 0.3 ns and is fitted over 0.25 ns. At
# typical and slow_hot the quads' IF current and the macro's gain then read
# within 0.01 dB of a 0.4 ns settle, and a longer run wanders by as much. The
# power step settles within 0.05 ns and is fitted over 0.4 ns. Its current
# carries the third and fifth IF harmonics, which the fit leaves out, so the
# reading moves by up to 0.06 dB with the part of the IF cycle that the window
# spans. The step's RF phase is therefore advanced so that its window opens
# 0.25 ns into an IF period of the unshifted drive. The quads' current is a
# cubic in the drive to 3e-5 from -30 to -9 dBm, so the two steps fix its k3
# and give the baseband's test current at -15 dBm. The baseband steps have no
# LO, so they take a 10 ps step and a whole IF period each.

AC_START        = 0.1e9
AC_STOP         = 100e9
AC_PER_DECADE   = 20
FIT_SPAN        = 1.5
FIT_REACH       = 2.0
FIT_TOLERANCE   = 0.1
FIT_ORDERS      = ((0, 1), (0, 2), (1, 2), (0, 3), (1, 3), (2, 3), (2, 4))
LO_HOLD_V       = 0.19
SETTLE          = 0.3e-9
WINDOW          = 0.25e-9
STEP_SETTLE     = 0.1e-9
STEP_WINDOW     = 0.4e-9
STEP_OPENING    = 0.25e-9
IF_HARMONICS    = (3, 5)
TIME_STEP       = 0.1e-12
BASEBAND_STEP   = 10e-12
BASEBAND_SETTLE = 0.3e-9
BASEBAND_WINDOW = 1 / FIF

# ------------------------------------------------------------------------------
# Names in the decks
# ------------------------------------------------------------------------------

# Rf of the I TIA, rppd devices from out_p to fb_p, whose share of the output
# noise must not be zero; their names come from the simulated netlist
RF_NOISE      = "onoise_n.xtia_i.{device}.nr1"
SOURCE_NOISE  = ("onoise_rrfp", "onoise_rrfn")
NOISE_INPUT   = {"i": "itip", "q": "itqp"}
TEST_PAIRS    = {"i": ("itip", "itin"), "q": ("itqp", "itqn")}
GAIN_SOURCES  = {"i": ("vgi3", "vgi2", "vgi1", "vgi0"), "q": ("vgq3", "vgq2", "vgq1", "vgq0")}
OUTPUTS       = {"i": ("if_ip", "if_in"), "q": ("if_qp", "if_qn")}
STEPPING      = re.compile(r"(?i)\b(gmin|source) stepping\b")

QUADS_DECK = """model quads: front end, quads and TIAs, SSB conversion into the TIA inputs
{header}
.param prf_dbm = {prf}
.param frf     = {frf}
.include {netlist}
.include {root}/benches/model_quads.inc

{nodesets}
.end
"""

BLOCK_DECK = """model: macro from its blocks, test currents at the TIA inputs
{header}
.include {netlist}
.include {root}/benches/model_blocks.inc

xmatch rfp rfn lo_ip lo_in lo_qp lo_qn vb_lo e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn 0 aq_match

{nodesets}
.end
"""

NOISE_DECK = """model noise: macro from its blocks, LO parked in one switching state
{header}
.include {netlist}
.include {root}/benches/model_blocks.inc

* The quads cannot switch in .noise, so each quad is parked in one switching
* state. DC sources placed in this deck alone, between aq_match's base ports
* and the core's bases, hold b_ip and b_qp lo_hold above their rest and b_in
* and b_qn lo_hold below it, the peak LO swing at the bases. White tail noise
* times a +-1 square wave keeps its density, so the tails' noise reaches the
* output as it does through hard switching. The estimate leaves out the noise
* of the switching transitions, flicker noise, LO noise, and the noise of the
* RF network folded down from the LO harmonics.
.param lo_hold = {hold}

xmatch rfp rfn lo_ip lo_in lo_qp lo_qn vb_lo e_ip e_in e_qp e_qn bm_ip bm_in bm_qp bm_qn 0 aq_match
vhold_ip  b_ip  bm_ip  dc {{lo_hold}}
vhold_in  b_in  bm_in  dc {{-lo_hold}}
vhold_qp  b_qp  bm_qp  dc {{lo_hold}}
vhold_qn  b_qn  bm_qn  dc {{-lo_hold}}

{nodesets}
.end
"""


# ------------------------------------------------------------------------------
# Transimpedance fit
# ------------------------------------------------------------------------------

@dataclass
class RationalFit:
    zt_ohm: float
    zeros_hz: list
    poles_hz: list
    error_db: float
    corner_hz: float

    def channel(self):
        """A model channel holding this response alone, for evaluating it."""
        return model.Channel(conversion_s=1.0, conversion_deg=0.0, zt_ohm=self.zt_ohm,
                             poles_hz=self.poles_hz, zeros_hz=self.zeros_hz)


def fit_rational(frequency, response, zeros, poles, iterations=40):
    """Z0, zeros and poles (Hz) of a real rational fitted to a complex response.

    The fit is Sanathanan-Koerner iteration on the relative error, so every
    point weighs alike in dB. The response is Z0 * prod(1 - jf/z) / prod(1 - jf/p)
    as model.Channel takes it.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < zeros + poles + 2:
        raise MeasureError(f"a fit of {zeros} zeros and {poles} poles needs more than {len(frequency)} points")
    if np.any(frequency <= 0) or not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("a rational fit needs positive frequencies and finite, non-zero values")
    scale = float(frequency.max())
    s = 1j * frequency / scale
    numerator_terms = np.stack([s ** power for power in range(zeros + 1)], axis=1)
    denominator_terms = np.stack([-response * s ** power for power in range(1, poles + 1)], axis=1)
    basis = np.concatenate((numerator_terms, denominator_terms), axis=1)
    denominator = np.ones_like(s)
    for _ in range(iterations):
        weights = 1 / np.abs(response * denominator)
        weighted = basis * weights[:, None]
        rows = np.concatenate((weighted.real, weighted.imag))
        target = np.concatenate(((response * weights).real, (response * weights).imag))
        solution, *_ = np.linalg.lstsq(rows, target, rcond=None)
        updated = 1 + sum(solution[zeros + power] * s ** power for power in range(1, poles + 1))
        settled = np.max(np.abs(updated - denominator) / np.abs(updated)) < 1e-12
        denominator = updated
        if settled:
            break
    numerator = solution[:zeros + 1]
    if numerator[0] == 0:
        raise MeasureError("the fitted response is zero at DC")
    found_zeros = np.roots(numerator[::-1]) * scale if zeros else np.array([])
    found_poles = np.roots(np.concatenate((solution[zeros + 1:][::-1], [1.0]))) * scale
    return float(numerator[0]), [complex(zero) for zero in found_zeros], [complex(pole) for pole in found_poles]


def response_error_db(fit_channel, frequency, response):
    """Largest |dB| difference between a model channel's |Z| and a response."""
    level = 20 * np.log10(np.abs(fit_channel.transimpedance(frequency)))
    return float(np.max(np.abs(level - 20 * np.log10(np.abs(response)))))


def mirrored(roots):
    """Roots with any in the right half plane reflected across the imaginary axis."""
    return [complex(-abs(root.real), root.imag) for root in roots]


def fit_transimpedance(frequency, response, span=FIT_SPAN, reach=FIT_REACH, tolerance=FIT_TOLERANCE,
                       orders=FIT_ORDERS):
    """The simplest fit of Z(f) within `tolerance` dB up to `span` times the 3 dB frequency.

    Each order is fitted to the points up to `reach` times the 3 dB frequency.
    The complex fit finds a right-half-plane zero near 250 GHz at typical,
    while the model takes left-half-plane roots alone, so a root on the right
    is mirrored to the left. That keeps |Z| at every frequency and moves only
    the phase, by 0.5 degrees at 1 GHz.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    corner = measure.corner_frequency(frequency, 20 * np.log10(np.abs(response)))
    if isinstance(corner, measure.Bound):
        raise MeasureError(f"|Z| does not fall 3 dB inside the sweep: {corner.reason}")
    judged = frequency <= span * corner
    fitted = frequency <= reach * corner
    tried = []
    for zeros, poles in orders:
        if np.count_nonzero(fitted) < zeros + poles + 2:
            continue
        zt_ohm, found_zeros, found_poles = fit_rational(frequency[fitted], response[fitted], zeros, poles)
        if zt_ohm <= 0:
            tried.append(f"{zeros}/{poles}: a negative DC value")
            continue
        candidate = RationalFit(zt_ohm, mirrored(found_zeros), mirrored(found_poles), 0.0, float(corner))
        candidate.error_db = response_error_db(candidate.channel(), frequency[judged], response[judged])
        if candidate.error_db <= tolerance:
            return candidate
        tried.append(f"{zeros}/{poles}: {candidate.error_db:.3f} dB")
    raise MeasureError(f"no fit of |Z| within {tolerance} dB up to {span} x {corner / 1e9:.2f} GHz ({'; '.join(tried)})")


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def compression_fit(drives, amplitudes):
    """(small-signal gain, k3) of amplitude = gain * a * (1 - k3 a^2), least squares on amplitude over a."""
    drives, amplitudes = np.asarray(drives, float), np.asarray(amplitudes, float)
    if drives.ndim != 1 or drives.shape != amplitudes.shape or len(set(drives)) < 2:
        raise MeasureError("compression needs amplitudes at two or more distinct drives")
    if np.any(drives <= 0) or np.any(amplitudes <= 0) or not np.all(np.isfinite(amplitudes)):
        raise MeasureError("compression needs positive drives and amplitudes")
    basis = np.stack((np.ones_like(drives), -drives ** 2), axis=1)
    (gain, product), *_ = np.linalg.lstsq(basis, amplitudes / drives, rcond=None)
    if gain <= 0:
        raise MeasureError("the fitted small-signal gain is not positive")
    return float(gain), float(product / gain)


# ------------------------------------------------------------------------------
# Quad currents
# ------------------------------------------------------------------------------

def collector_tones(fif=FIF, flo=FLO, harmonics=4):
    """Components of a quad's collector current: the IF and each LO harmonic with its IF sidebands."""
    tones = [fif]
    for order in range(1, harmonics + 1):
        tones += [order * flo - fif, order * flo, order * flo + fif]
    return tuple(tones)


def current_lines(table, prefix):
    """Save and let lines of each quad's differential IF current, id_i and id_q.

    A collector current is drawn out of its node, as a test current of
    benches/model_blocks.inc is, so id = (sum on c_p) - (sum on c_n) gives
    v(if_p, if_n) = Z * id.
    """
    probes, lets = [], []
    for channel in CHANNELS:
        sides = {"p": [], "n": []}
        for role, (collector, _, _) in core_devices.ROLES.items():
            side = collector.format(ch=channel)[-1]
            sides[side] += [core_devices.probe(prefix, name, "ic") for name in table[(channel, role)]]
        if len(sides["p"]) != len(sides["n"]) or not sides["p"]:
            raise MeasureError(f"quad {channel.upper()} has {len(sides['p'])} switches on c_p and {len(sides['n'])} on c_n")
        probes += sides["p"] + sides["n"]
        lets.append(f"let id_{channel} = ({' + '.join(sides['p'])}) - ({' + '.join(sides['n'])})")
    return "save " + " ".join(probes), lets


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def rf_noise_names(netlist):
    """Noise vector names of the I TIA's Rf devices (rppd from out_p to fb_p of aq_tia) in a netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"{netlist} is missing")
    inside, seen, found = False, False, []
    for line in statements(netlist.read_text()):
        words = [word for word in line.split() if "=" not in word]
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "aq_tia"
            seen |= inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and words[-1] == "rppd" and set(words[1:3]) == {"out_p", "fb_p"}:
            found.append(RF_NOISE.format(device=words[0]))
    if not seen:
        raise MeasureError(f"{netlist} holds no subcircuit aq_tia")
    if not found:
        raise MeasureError(f"{netlist}: aq_tia has no rppd from out_p to fb_p")
    return tuple(found)


def read_noise(path, names):
    """{name: V/sqrt(Hz)} of the named noise densities that an ngspice print wrote, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    wanted = [name.lower() for name in names]
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.rpartition("=")
        name = name.strip().lower()
        if not equals or name not in wanted:
            continue
        if name in found:
            raise MeasureError(f"{path}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number ({value.strip()!r})") from None
        if not math.isfinite(found[name]) or found[name] < 0:
            raise MeasureError(f"{path}: {name} is not a finite density")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return found


def circuit_noise(densities, total="onoise_spectrum", removed=SOURCE_NOISE):
    """Output noise in V^2/Hz with the removed generators' shares taken out."""
    own = densities[total] ** 2 - sum(densities[name] ** 2 for name in removed)
    if not own > 0:
        raise MeasureError(f"the output noise without {', '.join(removed)} is not positive ({own:g} V^2/Hz)")
    return own


# ------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------

def merge_offsets(rising, falling):
    """Offsets in code order -16..15 from two sweeps out of code 0, each as (code, volts) rows."""
    rising, falling = np.asarray(rising, float), np.asarray(falling, float)
    expected_rising = np.arange(0, 16)
    expected_falling = np.arange(0, -17, -1)
    for rows, expected, name in ((rising, expected_rising, "rising"), (falling, expected_falling, "falling")):
        if rows.ndim != 2 or rows.shape != (len(expected), 2) or np.any(np.abs(rows[:, 0] - expected) > 1e-6):
            raise MeasureError(f"the {name} offset sweep does not hold codes {int(expected[0])} to {int(expected[-1])} once each")
    merged = np.concatenate((falling[:0:-1, 1], rising[:, 1]))
    return [float(value) for value in merged]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def core_nodesets(netlist):
    """Self-heating nodes of every drawn npn13G2 at 5 K, named as in the simulated netlist.

    benches/block_nodesets.inc names them as in the schematic. Without them on
    the extracted cells, every operating point falls back to gmin stepping,
    which takes 1.5 s at slow_hot against 0.2 s.
    """
    return "\n".join(core_devices.nodeset_lines({cell: netlist for cell in core_devices.PLACES}))


def operating_levels(path, required=("c_ip", "c_qp", "if_ip", "if_qp")):
    """{node: volts} from an ngspice print of every vector of an operating point, branch currents left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    levels = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or not name or "#" in name or name.startswith("@"):
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name in levels:
            raise MeasureError(f"{path}: {name} is printed twice")
        levels[name] = measure.finite_number(value.strip(), f"{path}: {name}")
    missing = [node for node in required if node not in levels]
    if missing:
        raise MeasureError(f"{path} lacks the levels of {', '.join(missing)}")
    return levels


def hint_lines(levels):
    return "\n".join(f".nodeset v({node})={value:.10g}" for node, value in levels.items())


def stepped(lines):
    """Whether an analysis's output tells of gmin or source stepping."""
    return any(STEPPING.search(line) for line in lines)


def operating_hints(runs):
    """.nodeset lines holding every node at the operating point that the session has just found."""
    path = runs.folder / f"{runs.name}_op.txt"
    runs.session.command(f"print all > {path}")
    return hint_lines(operating_levels(path))


def block_runs(folder, header, netlist, root, nodesets, opened):
    """The blocks deck, loaded again with every node hinted where its operating point needs stepping.

    At slow_hot the partial hints leave every analysis of this deck to
    dynamic gmin stepping, 5.2 s an operating point against 0.5 s from the
    full set. The full set costs 0.5 s against 0.2 s where the partial hints
    converge directly, as at typical, so it is used only where the first
    operating point stepped.
    """
    deck = BLOCK_DECK.format(header=header, netlist=netlist, root=root, nodesets=nodesets)
    blocks = Runs(folder, "model_blocks", deck)
    opened.append(blocks)
    if not stepped(blocks.session.command("op")):
        blocks.part("operating point")
        return blocks
    hints = operating_hints(blocks)
    blocks.part("operating point")
    blocks.close()
    deck = BLOCK_DECK.format(header=header, netlist=netlist, root=root, nodesets=f"{nodesets}\n{hints}")
    hinted = Runs(folder, "model_blocks_hinted", deck)
    opened.append(hinted)
    return hinted


def process_seconds(session):
    """User and system CPU seconds that the session's ngspice process has used so far."""
    stat = Path(f"/proc/{session.process.pid}/stat")
    try:
        fields = stat.read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError) as failure:
        raise MeasureError(f"the CPU time of ngspice cannot be read from {stat} ({failure})") from None


class Runs:
    """One ngspice process on one deck, with the CPU time of each named part."""

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.name = name
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        self.session = Session(deck, self.folder, os.environ)
        self.seconds = {}
        self.mark = 0.0

    def part(self, label):
        now = process_seconds(self.session)
        self.seconds[label] = self.seconds.get(label, 0.0) + now - self.mark
        self.mark = now

    def close(self):
        if self.session.process.poll() is None:
            self.session.close()
            (self.folder / f"{self.name}_session.log").write_text("\n".join(self.session.log))

    def columns(self, stem, vectors, count):
        path = self.folder / f"{stem}.txt"
        self.session.command(f"wrdata {path} {vectors}")
        data = measure.read_columns(path, count)
        return data


def drive_channel(session, channel):
    """AC test current on one channel's pair, +1 drawn from c_p and -1 from c_n, the other pair off."""
    for other in CHANNELS:
        plus, minus = TEST_PAIRS[other]
        on = 1 if other == channel else 0
        session.command(f"alter @{plus}[acmag] = {on}")
        session.command(f"alter @{minus}[acmag] = {-on}")


def set_gain_code(session, code, vdd):
    for channel in CHANNELS:
        for bit, source in zip((3, 2, 1, 0), GAIN_SOURCES[channel]):
            session.command(f"alter {source} dc = {vdd * ((code >> bit) & 1):g}")


def transimpedance_runs(runs, vdd):
    """AC sweep of Z(f) at gain code 8 and |Z| at 1 GHz at every code, each channel driven alone."""
    session = runs.session
    session.command("save " + " ".join(node for pair in OUTPUTS.values() for node in pair))
    session.command("set wr_singlescale")
    sweeps, codes = {}, {channel: [] for channel in CHANNELS}
    set_gain_code(session, model.GAIN_CENTRE, vdd)
    for channel in CHANNELS:
        drive_channel(session, channel)
        session.command(f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}")
        plus, minus = OUTPUTS[channel]
        session.command(f"let zt = (v({plus}) - v({minus})) / 2")
        session.command("let zt_re = real(zt)")
        session.command("let zt_im = imag(zt)")
        data = runs.columns(f"model_ac_{channel}", "zt_re zt_im", 3)
        sweeps[channel] = (data[:, 0], data[:, 1] + 1j * data[:, 2])
        session.command("destroy all")
    runs.part("transimpedance")

    for code in range(model.GAIN_CODES):
        set_gain_code(session, code, vdd)
        for channel in CHANNELS:
            drive_channel(session, channel)
            session.command(f"ac lin 1 {FIF:g} {FIF:g}")
            plus, minus = OUTPUTS[channel]
            session.command(f"let zmag = mag(v({plus}) - v({minus})) / 2")
            found = session.values("print zmag")
            if "zmag" not in found:
                raise MeasureError(f"|Z| of {channel.upper()} at gain code {code} was not printed")
            codes[channel].append(found["zmag"])
            session.command("destroy all")
    set_gain_code(session, model.GAIN_CENTRE, vdd)
    drive_channel(session, None)
    runs.part("gain codes")
    return sweeps, codes


def offset_runs(runs):
    """Differential output at every offset code, I and Q, with the other channel at code 0."""
    session = runs.session
    offsets = {}
    for channel in CHANNELS:
        plus, minus = OUTPUTS[channel]
        sweeps = []
        for stem, sweep in (("up", "0 15 1"), ("down", "0 -16 -1")):
            session.command(f"dc vcode_{channel} {sweep}")
            session.command(f"let vout = v({plus}) - v({minus})")
            sweeps.append(runs.columns(f"model_offset_{channel}_{stem}", "vout", 2))
            session.command("destroy all")
        offsets[channel] = merge_offsets(*sweeps)
    runs.part("offset codes")
    return offsets


def noise_runs(runs, rf_names):
    """Output noise densities of each channel at the IF, from .noise on the parked quads."""
    session = runs.session
    found = {}
    names = ("onoise_spectrum", *SOURCE_NOISE, *rf_names)
    for channel in CHANNELS:
        plus, minus = OUTPUTS[channel]
        session.command(f"noise v({plus},{minus}) {NOISE_INPUT[channel]} lin 1 {FIF:g} {FIF:g} 1")
        path = runs.folder / f"model_noise_{channel}.txt"
        session.command("setplot noise1")
        session.command(f"print {' '.join(names)} > {path}")
        found[channel] = read_noise(path, names)
        session.command("destroy all")
    runs.part("noise")
    return found


@dataclass
class Step:
    """One power step of a transient: complex IF tones by channel, and each output's DC level."""
    prf_dbm: float
    stop: float
    outputs: dict
    currents: dict
    levels: dict


def schedule(powers):
    """(power, stop, window) of each step of a transient that starts at the first power."""
    stops, stop = [], 0.0
    for index, prf_dbm in enumerate(powers):
        window = WINDOW if index == 0 else STEP_WINDOW
        stop += (SETTLE if index == 0 else STEP_SETTLE) + window
        stops.append((prf_dbm, stop, window))
    return stops


def opening_shift(stop, window, opening=STEP_OPENING, frequency=FIF):
    """Phase advance in degrees that gives a window before `stop` the IF phase of one opening at `opening`."""
    if not 0 < window <= stop:
        raise MeasureError(f"a window of {window:g} s does not fit before {stop:g} s")
    return float((360 * frequency * (opening - (stop - window))) % 360)


def stepped_transient(session, stops, sources, level, step=TIME_STEP, shifts=None):
    """One transient through every stop, each step's drive altered in place before it resumes.

    sources maps a source to its frequency and phase in degrees, level(power)
    gives the peak of each source for a step, and shifts, one for each step,
    add to the phase of every source from that step on.
    """
    shifts = shifts or [0.0] * len(stops)
    if len(shifts) != len(stops):
        raise MeasureError(f"{len(shifts)} phase shifts for {len(stops)} steps")
    for index, (prf_dbm, stop, _) in enumerate(stops):
        if index:
            for source, (frequency, phase) in sources.items():
                shifted = (phase + shifts[index]) % 360
                session.command(f"alter @{source}[sin] = [ 0 {level(prf_dbm):.6g} {frequency:g} 0 0 {shifted:g} ]")
            # delete all also clears the save list, so it is given only once the transient runs
            session.command("delete all")
        session.command(f"stop when time > {stop:g}")
        session.command(f"tran {step:g} 10n 0 {step:g}" if index == 0 else "resume")


def quad_runs(runs, netlist):
    """Quad IF currents into the TIA inputs at -30 dBm and each power of STEP_DBM, from the quads deck.

    Each power step's RF phase is advanced so that its window opens at
    STEP_OPENING in the IF cycle.
    """
    session = runs.session
    saves, lets = current_lines(core_devices.switches(netlist), "xcore")
    session.command(saves)
    stops = schedule((PRF_DBM, *STEP_DBM))
    sources = {"vrfp": (FRF, 0), "vrfn": (FRF, 180)}
    shifts = [0.0] + [opening_shift(stop, window) for _, stop, window in stops[1:]]
    stepped_transient(session, stops, sources, lambda prf_dbm: 0.5 * model.drive(prf_dbm), shifts=shifts)
    runs.part("quads")
    for line in lets:
        session.command(line)
    session.command("set wr_singlescale")
    data = runs.columns("model_quads", "id_i id_q", 3)
    return fit_currents(data, stops)


def macro_run(runs):
    """The whole macro's output tones and levels at -30 dBm, against which the model is judged."""
    session = runs.session
    session.command("save v(if_ip) v(if_in) v(if_qp) v(if_qn)")
    stops = schedule((PRF_DBM,))
    stepped_transient(session, stops, {}, None)
    runs.part("macro")
    session.command("let vi = v(if_ip) - v(if_in)")
    session.command("let vq = v(if_qp) - v(if_qn)")
    session.command("set wr_singlescale")
    data = runs.columns("model_macro", "vi vq", 3)
    return fit_outputs(data, stops)[0]


def baseband_runs(runs, currents):
    """Output tones of the TIAs and buffers for 1 GHz test currents of the given differential peaks.

    Each peak is split +i/2 on c_p and -i/2 on c_n, so that the differential
    current id matches that of the quads. The LO is idle, so the step is long.
    """
    session = runs.session
    session.command("save v(if_ip) v(if_in) v(if_qp) v(if_qn)")
    stops, stop = [], 0.0
    for current in currents:
        stop += BASEBAND_SETTLE + BASEBAND_WINDOW
        stops.append((current, stop, BASEBAND_WINDOW))
    sources = {source: (FIF, phase) for pair in TEST_PAIRS.values() for source, phase in zip(pair, (0, 180))}
    for source, (frequency, phase) in sources.items():
        session.command(f"alter @{source}[sin] = [ 0 {currents[0] / 2:.6g} {frequency:g} 0 0 {phase:g} ]")
    stepped_transient(session, stops, sources, lambda current: current / 2, step=BASEBAND_STEP)
    runs.part("baseband")
    session.command("let vi = v(if_ip) - v(if_in)")
    session.command("let vq = v(if_qp) - v(if_qn)")
    session.command("set wr_singlescale")
    data = runs.columns("model_baseband", "vi vq", 3)
    return fit_outputs(data, stops, lo_idle=True)


def baseband_peaks(quads, powers=BASEBAND_DBM):
    """Test currents of the baseband run, the quads' mean IF current at each power from their cubic.

    The quads' own steps fix the cubic exactly, so at those powers the peak is
    the current that the quads carried.
    """
    drives = [model.drive(step.prf_dbm) for step in quads]
    means = [float(np.mean([abs(value) for value in step.currents.values()])) for step in quads]
    gain, k3 = compression_fit(drives, means)
    peaks = [gain * model.drive(power) * (1 - k3 * model.drive(power) ** 2) for power in powers]
    if min(peaks) <= 0:
        raise MeasureError(f"the quads' cubic gives no current at {min(powers):g} to {max(powers):g} dBm")
    return peaks


def checked_end(time, stops):
    if time[-1] < stops[-1][1] * (1 - 1e-6):
        raise MeasureError(f"the transient ends at {time[-1]:g} s, before its last step ends at {stops[-1][1]:g} s")


def fit_outputs(data, stops, lo_idle=False):
    """Output tones and levels at the IF over the window before each step's stop, from (time, v_i, v_q).

    With the LO on, steps after the first are fitted with the odd IF
    harmonics as well. With the LO idle every step is fitted with DC, the IF
    and its odd harmonics alone, since no LO tone is present and on the
    baseband's 10 ps grid each would alias to 19 to 41 GHz.
    """
    time = data[:, 0]
    checked_end(time, stops)
    harmonics = tuple(order * FIF for order in IF_HARMONICS)
    steps = []
    for index, (level, stop, window) in enumerate(stops):
        if lo_idle:
            tones = (FIF, *harmonics)
        else:
            tones = if_tones(FIF, FLO, IF_HARMONICS if index else ())
        outputs, levels = {}, {}
        for column, channel in enumerate(CHANNELS):
            fit = measure.fit_tones(time, data[:, 1 + column], tones, stop - window, stop)
            outputs[channel], levels[channel] = fit.tones[FIF], fit.dc
        steps.append(Step(level, stop, outputs, {}, levels))
    return steps


def fit_currents(data, stops):
    """Quad IF currents over the window before each step's stop, from (time, id_i, id_q)."""
    time = data[:, 0]
    checked_end(time, stops)
    steps = []
    for prf_dbm, stop, window in stops:
        currents = {channel: measure.fit_tones(time, data[:, 1 + column], collector_tones(), stop - window, stop).tones[FIF]
                    for column, channel in enumerate(CHANNELS)}
        steps.append(Step(prf_dbm, stop, {}, currents, {}))
    return steps


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def build_model(corner, fits, codes, offsets, noise, quads, baseband):
    """The model at one corner from the block runs alone.

    The quads' run gives g, phi and the quads' own k3 (on the drive), fitted to
    the sum of the I and Q currents, whose fit errors at the power steps partly
    cancel. The baseband run gives the TIA and buffer's k3 on the differential
    IF current, k3b. With i = g a (1 - k3q a^2) and v = Z i (1 - k3b i^2),
    v = Z g a (1 - (k3q + k3b g^2) a^2) to third order, so the model's k3 is
    k3q + k3b g^2 with g the mean of I and Q. The parts are returned for the
    report.
    """
    drives = [model.drive(step.prf_dbm) for step in quads]
    _, quad_k3 = compression_fit(drives, [sum(abs(value) for value in step.currents.values()) for step in quads])
    peaks = [step.prf_dbm for step in baseband]
    _, baseband_k3 = compression_fit(peaks, [sum(abs(value) for value in step.outputs.values()) for step in baseband])
    small = quads[0]
    # g at the compressed drive of the small-signal step
    squeezed = drives[0] * (1 - quad_k3 * drives[0] ** 2)
    channels, conversions = {}, []
    for channel in CHANNELS:
        fit = fits[channel]
        current = small.currents[channel]
        if current == 0:
            raise MeasureError(f"quad {channel.upper()} carries no IF current")
        conversions.append(abs(current) / squeezed)
        channels[channel] = model.Channel(
            conversion_s=abs(current) / squeezed,
            conversion_deg=math.degrees(np.angle(current)),
            zt_ohm=fit.zt_ohm, poles_hz=fit.poles_hz, zeros_hz=fit.zeros_hz,
            gain_code_db=[20 * math.log10(value) for value in codes[channel]],
            offset_v=offsets[channel],
            noise_v2_hz=circuit_noise(noise[channel]))
    parts = {"quads": quad_k3, "baseband": baseband_k3 * float(np.mean(conversions)) ** 2}
    return model.Macro(corner, parts["quads"] + parts["baseband"], channels), parts


def report(macro, fits, quads, baseband, macro_step, noise, parts):
    """Figures of the model, and the whole macro's transient beside them for model_agreement."""
    transistor = {channel: ssb_gain_db(macro_step.outputs[channel], PRF_DBM) for channel in CHANNELS}
    modelled = {channel: macro.gain_db(channel, PRF_DBM) for channel in CHANNELS}
    errors = {channel: abs(modelled[channel] - transistor[channel]) for channel in CHANNELS}
    for channel in CHANNELS:
        fit = fits[channel]
        roots = ", ".join(f"{root / 1e9:.4g}" for root in fit.poles_hz)
        zeros = ", ".join(f"{root / 1e9:.4g}" for root in fit.zeros_hz) or "none"
        print(f"# {channel.upper()}: Z0 {fit.zt_ohm:.2f} ohm, poles {roots} GHz, zeros {zeros} GHz, "
              f"3 dB at {fit.corner_hz / 1e9:.2f} GHz on the AC run")
        print(f"# {channel.upper()}: output noise {noise[channel]['onoise_spectrum'] * 1e9:.3f} nV/rtHz, "
              f"{macro.channels[channel].noise_v2_hz:.4g} V^2/Hz without the RF source resistors")
        currents = ", ".join(f"{abs(step.currents[channel]) * 1e3:.4f}" for step in quads)
        powers = ", ".join(f"{step.prf_dbm:g}" for step in quads)
        print(f"# {channel.upper()}: quad IF current {currents} mA at {powers} dBm (quads run), "
              f"g {macro.channels[channel].conversion_s * 1e3:.3f} mS")
        print(f"# {channel.upper()}: output offset at code 0, {macro.channels[channel].offset(0) * 1e3:+.3f} mV "
              f"with the LO idle (blocks), {macro_step.levels[channel] * 1e3:+.3f} mV with the LO on (macro run)")
    swings = ", ".join(f"{abs(step.outputs['i']) * 1e3:.2f}" for step in baseband)
    peaks = ", ".join(f"{step.prf_dbm * 1e3:.4f}" for step in baseband)
    print(f"# baseband: I output {swings} mV for {peaks} mA of differential test current")
    print(f"# k3 {macro.compression_v2:.4g} /V^2: quads {parts['quads']:.4g}, TIA and buffer {parts['baseband']:.4g}")
    rf_names = [name for name in noise["i"] if name.startswith(RF_NOISE.split("{")[0])]
    share = sum(noise["i"][name] ** 2 for name in rf_names) / noise["i"]["onoise_spectrum"] ** 2
    if not rf_names or not share > 0:
        raise MeasureError(f"Rf of the I TIA ({', '.join(rf_names) or 'no device'}) makes no noise at the output, "
                           "so the kit's rppd noise is off")
    print(f"rf_noise_share = {share:.4g}    # transistors, Rf of the I TIA (rppd) in the I output noise")

    worst, error = measure.greatest(errors)
    print(f"gain_error_db = {error:.4f}    # model against the whole macro's transient, larger is {worst.upper()}")
    figures = {channel: macro.noise_figure_db(channel) for channel in CHANNELS}
    worst, figure = measure.greatest(figures)
    print(f"nf_ssb_db = {figure:.3f}    # model, larger is {worst.upper()}")
    worst, step = dac_step({channel: macro.channels[channel].offset_v for channel in CHANNELS})
    print(f"dac_lsb_mv = {step:.4f}    # model, larger is {worst.upper()}")
    print(f"model_gain_i_db = {modelled['i']:.4f}    # model")
    print(f"model_gain_q_db = {modelled['q']:.4f}    # model")
    print(f"transistor_gain_i_db = {transistor['i']:.4f}    # transistors, whole macro")
    print(f"transistor_gain_q_db = {transistor['q']:.4f}    # transistors, whole macro")
    bandwidths = {channel: macro.bandwidth_hz(channel) / 1e9 for channel in CHANNELS}
    worst, bandwidth = measure.least(bandwidths)
    print(f"model_bw_ghz = {bandwidth:.3f}    # model, smaller is {worst.upper()}")
    print(f"model_p1db_dbm = {macro.p1db_dbm():.3f}    # model")
    print(f"model_iq_phase_deg = {macro.iq_phase_deg():.3f}    # model, Q behind I")
    phase = math.degrees(np.angle(macro_step.outputs["i"] / macro_step.outputs["q"]))
    print(f"transistor_iq_phase_deg = {phase:.3f}    # transistors, whole macro, Q behind I")
    worst, error = measure.greatest({channel: fits[channel].error_db for channel in CHANNELS})
    print(f"zt_fit_error_db = {error:.4f}    # model against the AC run up to {FIT_SPAN} x f3dB, larger is {worst.upper()}")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER") or "unnamed"
    except (KeyError, ValueError, OSError) as missing:
        sys.exit(f"model bench: the signoff environment is incomplete ({missing})")
    return folder, header, netlist, vdd, corner


def dac_step(offsets):
    """(worse channel, the model's DAC step in mV at the output) from the offset table of each channel."""
    lsb = {channel: (values[-1] - values[0]) / 31 * 1e3 for channel, values in offsets.items()}
    return measure.greatest(lsb)


def dac_only():
    """The model's offset table from its block run, and its DAC step, with nothing else run."""
    folder, header, netlist, _, _ = environment()
    opened = []
    try:
        blocks = block_runs(folder, header, netlist, Path.cwd(), core_nodesets(netlist), opened)
        offsets = offset_runs(blocks)
    except (SpiceError, MeasureError) as failure:
        sys.exit(f"model DAC bench failed: {failure}")
    finally:
        for runs in opened:
            runs.close()
    worst, step = dac_step(offsets)
    print(f"dac_lsb_mv = {step:.4f}    # model, larger is {worst.upper()}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU {children.ru_utime + children.ru_stime:.1f} s in all (rusage)")


def main():
    if sys.argv[1:] == ["--dac"]:
        dac_only()
        return
    folder, header, netlist, vdd, corner = environment()
    root = Path.cwd()
    started = time.process_time()
    seconds = {}
    opened = []
    try:
        nodesets = core_nodesets(netlist)
        deck = QUADS_DECK.format(header=header, netlist=netlist, root=root, prf=PRF_DBM, frf=f"{FRF:g}",
                                 nodesets=nodesets)
        front = Runs(folder, "model_quads", deck)
        opened.append(front)
        quads = quad_runs(front, netlist)
        front.close()

        blocks = block_runs(folder, header, netlist, root, nodesets, opened)
        sweeps, codes = transimpedance_runs(blocks, vdd)
        offsets = offset_runs(blocks)
        baseband = baseband_runs(blocks, baseband_peaks(quads))
        blocks.close()
        fits = {channel: fit_transimpedance(*sweeps[channel]) for channel in CHANNELS}

        parked = Runs(folder, "model_noise", NOISE_DECK.format(header=header, netlist=netlist, root=root,
                                                                hold=LO_HOLD_V, nodesets=nodesets))
        opened.append(parked)
        noise = noise_runs(parked, rf_noise_names(netlist))
        parked.close()

        macro, parts = build_model(corner, fits, codes, offsets, noise, quads, baseband)
        model.save(macro, folder / "model.json")

        # the whole macro, read only to judge the model
        macro_deck = trim_bench.DECK.format(title="model check: whole macro, SSB conversion at -30 dBm",
                                            header=header, netlist=netlist, root=root, prf=PRF_DBM, frf=f"{FRF:g}")
        whole = Runs(folder, "model_macro", macro_deck)
        opened.append(whole)
        macro_step = macro_run(whole)
        whole.close()

        report(macro, fits, quads, baseband, macro_step, noise, parts)
    except (SpiceError, MeasureError, model.ModelError) as failure:
        sys.exit(f"model bench failed: {failure}")
    finally:
        for runs in opened:
            runs.close()
            seconds.update({f"{runs.name}: {label}": value for label, value in runs.seconds.items()})
    parts = ", ".join(f"{label} {value:.1f} s" for label, value in seconds.items())
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU {children.ru_utime + children.ru_stime:.1f} s in all (rusage); {parts}; "
          f"python {time.process_time() - started:.1f} s")


if __name__ == "__main__":
    main()
