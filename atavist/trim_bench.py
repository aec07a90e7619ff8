# ------------------------------------------------------------------------------
# trim_bench.py    trim one mismatch sample, then judge it at the corner
# ------------------------------------------------------------------------------
"""Run by signoff as a command bench, once for each corner and sample.

The codes are found at 27 C and 2.5 V on the corner's process and held for
the measurement at the corner's own temperature and supply. Corners that
share a process find the same codes, so the first run of a sample to reach
the trim stores it under build/trim_shared and the others take it from there.
"""

import hashlib
import os
import subprocess
import sys
import time
from pathlib import Path

from . import core_devices, measure, trim
from .measure import MeasureError
from .ngspice import Session, SpiceError
from .post import if_tones, ssb_gain_db
from .trim_shared import StoreError, TrimStore, trim_key

TRIM_VDD, TRIM_TEMP = 2.5, 27.0
FIF, FLO = 1e9, 240e9
PRF_DBM = -30.0

# ------------------------------------------------------------------------------
# Timing of each transient, in seconds of simulated time
# ------------------------------------------------------------------------------
# Every step starts from its own operating point. A code altered in a running
# transient kicks the DAC bias through the switch gates, and the output takes
# well over 0.5 ns to recover, so codes are never changed mid-run. Offsets are
# read with the LO alone, averaged over six LO periods. The I/Q ratio at 27 C
# is read on a 4 GHz IF, so that a fit over 0.4 of its period will do. The
# corner runs keep the 1 GHz IF of the rows. The gain of a channel still moves
# by up to 0.03 dB 0.25 ns after the LO starts, which a fit over part of a
# period cannot average out, so the run after trim settles for 0.3 ns and fits
# over 0.2 ns. The run before trim only prints its figures and settles for 0.2 ns.

OFFSET_SETTLE  = 0.09e-9
OFFSET_WINDOW  = 6 / FLO
RATIO_IF       = 4e9
RATIO_SETTLE   = 0.15e-9
RATIO_WINDOW   = 0.1e-9
BEFORE_SETTLE  = 0.2e-9
BEFORE_WINDOW  = 0.25e-9
AFTER_SETTLE   = 0.3e-9
AFTER_WINDOW   = 0.2e-9

# ------------------------------------------------------------------------------
# Version of the trim procedure
# ------------------------------------------------------------------------------
# Raise REVISION when the steps change. The timings, the simulator release and
# the source of every file that takes part in the trim are in the version too,
# so a stored trim from an older bench is never reused.

REVISION = 1
TRIM_SOURCES = ("atavist/trim.py", "atavist/trim_bench.py", "atavist/measure.py", "atavist/post.py",
                "atavist/ngspice.py", "atavist/core_devices.py", "benches/macro_fixture.sp",
                "benches/macro_nodesets.inc")


def trim_version(root=None):
    root = Path(root or Path(__file__).resolve().parent.parent)
    sources = hashlib.sha256()
    for name in TRIM_SOURCES:
        sources.update((root / name).read_bytes())
    timings = (TRIM_VDD, TRIM_TEMP, FLO, PRF_DBM, OFFSET_SETTLE, OFFSET_WINDOW, RATIO_IF, RATIO_SETTLE,
               RATIO_WINDOW)
    simulator = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    release = next((line.strip("* ") for line in simulator.splitlines() if "ngspice-" in line), None)
    if release is None:
        raise MeasureError("ngspice -v gives no release")
    return (f"trim {REVISION}, timings {' '.join(f'{value:g}' for value in timings)}, "
            f"sources {sources.hexdigest()[:16]}, {release}")


# devices whose mismatch draw must stay the same through every step of a sample,
# by their schematic names; an extracted core numbers them (mismatch_probes)
MISMATCH_PROBES = ("@q.xdut.xcore.xq_i_pp_a.qnpn13g2[area]", "@q.xdut.xcore.xq_q_nn_d.qnpn13g2[area]")


def mismatch_probes(netlist):
    """The area of the first I switch and the last Q switch of aq_core, named as in the simulated netlist."""
    table = core_devices.switches(netlist)
    return (core_devices.probe("xdut.xcore", table[("i", "pp")][0], "area"),
            core_devices.probe("xdut.xcore", table[("q", "nn")][-1], "area"))

DECK = """{title}
{header}
.include {netlist}
.include {root}/benches/macro_fixture.sp
.include {root}/benches/macro_nodesets.inc

.param prf_dbm = {prf}
.param frf     = {frf}
.param rf_on   = 1
.param arf     = {{rf_on*0.5*sqrt(8*100*1e-3*pwr(10, prf_dbm/10))}}

vrfp  rfp_s  0  sin(0 {{arf}} {{frf}} 0 0 0)
vrfn  rfn_s  0  sin(0 {{arf}} {{frf}} 0 0 180)

.end
"""


class Sample:
    """One mismatch sample in one ngspice process."""

    def __init__(self, session, seed, folder, probes):
        self.session, self.seed, self.folder = session, seed, Path(folder)
        self.probes = probes
        self.draw = None
        self.checks = 0
        self.adopted_checks = None
        self.runs = 0
        self.simulated = 0.0
        self.known = {}
        self.phase_deg = None

    def apply(self, vdd, temp, **parameters):
        for name, value in {"vdd": vdd, **parameters}.items():
            self.session.command(f"alterparam {name} = {value}")
        # the seed is set again so that the reset keeps this sample's draw
        self.session.command(f"setseed {self.seed}")
        self.session.command("reset")
        self.session.command(f"option temp={temp}")
        self.check_draw()

    def check_draw(self):
        found = self.session.values("print " + " ".join(self.probes))
        missing = [probe for probe in self.probes if probe not in found]
        if missing:
            raise MeasureError(f"the mismatch probe {missing[0]} is not in the circuit")
        draw = tuple(found[probe] for probe in self.probes)
        if self.draw is None:
            self.draw = draw
        elif draw != self.draw and self.checks == self.adopted_checks:
            raise MeasureError(f"the mismatch draw {draw} is not the draw {self.draw} of the shared trim")
        elif draw != self.draw:
            raise MeasureError(f"the mismatch draw changed within the sample: {self.draw} became {draw}")
        self.checks += 1

    def adopt(self, draw, checks):
        """Go on from a trim found by another run, whose draw this sample must have."""
        self.draw, self.checks, self.adopted_checks = tuple(draw), checks, checks

    def transient(self, stop):
        self.session.command("save v(if_ip) v(if_in) v(if_qp) v(if_qn)")
        self.session.command(f"tran 0.1p {stop:g} 0 0.1p")
        self.simulated += stop
        self.session.command("let vi = v(if_ip) - v(if_in)")
        self.session.command("let vq = v(if_qp) - v(if_qn)")
        self.session.command("set wr_singlescale")
        path = self.folder / f"trim_run_{self.runs}.txt"
        self.runs += 1
        self.session.command(f"wrdata {path} vi vq")
        data = measure.read_columns(path, 3)
        path.unlink()
        return data

    def offsets(self, codes, vdd, temp, gains):
        """Output offset of each channel in volts, LO on and RF off.

        A step that the search repeats is answered from the first run, since
        the simulation is free of noise.
        """
        key = (codes["i"], codes["q"], gains["i"], gains["q"], vdd, temp)
        if key not in self.known:
            self.apply(vdd, temp, offs_i=codes["i"], offs_q=codes["q"], gain_i=gains["i"], gain_q=gains["q"], rf_on=0)
            data = self.transient(OFFSET_SETTLE + OFFSET_WINDOW)
            self.known[key] = {channel: measure.average(data[:, 0], data[:, column], OFFSET_WINDOW)
                               for column, channel in ((1, "i"), (2, "q"))}
        return dict(self.known[key])

    def conversion(self, offsets, gains, vdd, temp, fif=FIF, settle=AFTER_SETTLE, window=AFTER_WINDOW):
        """Gain of each channel in dB and the output offset in volts, from one RF run fitted over its end.

        A run that repeats an earlier one is answered from it, as for the offsets.
        """
        key = ("rf", offsets["i"], offsets["q"], gains["i"], gains["q"], vdd, temp, fif, settle, window)
        if key not in self.known:
            self.apply(vdd, temp, offs_i=offsets["i"], offs_q=offsets["q"], gain_i=gains["i"], gain_q=gains["q"],
                       rf_on=1, frf=f"{FLO + fif:g}")
            data = self.transient(settle + window)
            stop = data[-1, 0]
            gains_db, offsets_v, tones = {}, {}, {}
            for column, channel in ((1, "i"), (2, "q")):
                fit = measure.fit_tones(data[:, 0], data[:, column], if_tones(fif, FLO), stop - window, stop)
                gains_db[channel] = ssb_gain_db(fit.tones[fif], PRF_DBM)
                offsets_v[channel] = fit.dc
                tones[channel] = fit.tones[fif]
            self.known[key] = (gains_db, offsets_v, measure.phase_difference_deg(tones["q"], tones["i"]))
        gains_db, offsets_v, self.phase_deg = self.known[key]
        return dict(gains_db), dict(offsets_v)


def find_trim(sample, corner):
    """Offset codes with RF off and LO on, then gain codes from the I/Q ratio, all at 27 C and 2.5 V."""
    centre = {"i": trim.GAIN_CENTRE, "q": trim.GAIN_CENTRE}

    def ratio(offsets, gains):
        gains_db, _ = sample.conversion(offsets, gains, TRIM_VDD, TRIM_TEMP, fif=RATIO_IF, settle=RATIO_SETTLE,
                                        window=RATIO_WINDOW)
        return gains_db["i"] - gains_db["q"]

    trimmed = trim.trim_pair(lambda codes: sample.offsets(codes, TRIM_VDD, TRIM_TEMP, centre), ratio)
    found = trimmed.offset
    return {
        "corner": corner, "draw": list(sample.draw), "draw_checks": sample.checks, "runs": sample.runs,
        "simulated_ns": sample.simulated * 1e9,
        "untrimmed_mv": {channel: value * 1e3 for channel, value in found.history[0][1].items()},
        "offset_codes": found.codes, "saturated": found.saturated, "ratio_db": trimmed.ratio_db,
        "checked_db": trimmed.checked_db, "gain_codes": trimmed.gain_codes,
    }


TRIM_FIELDS = {"corner": str, "draw": list, "draw_checks": int, "runs": int, "simulated_ns": float,
               "untrimmed_mv": float, "offset_codes": int, "saturated": bool, "ratio_db": float,
               "checked_db": float, "gain_codes": int}
PER_CHANNEL = ("untrimmed_mv", "offset_codes", "saturated", "gain_codes")


def check_trim(stored):
    """Refuse a stored trim that lacks a field or holds one of the wrong type."""

    def fits(value, kind):
        if kind is float:
            return isinstance(value, (int, float)) and not isinstance(value, bool)
        if kind is int:
            return isinstance(value, int) and not isinstance(value, bool)
        return isinstance(value, kind)

    for name, kind in TRIM_FIELDS.items():
        value = stored.get(name)
        if name in PER_CHANNEL:
            good = isinstance(value, dict) and set(value) == set(trim.CHANNELS) and all(
                fits(item, kind) for item in value.values())
        elif name == "draw":
            good = isinstance(value, list) and len(value) == len(MISMATCH_PROBES) and all(
                fits(item, float) for item in value)
        else:
            good = fits(value, kind)
        if not good:
            raise StoreError(f"the stored trim has no valid {name} ({value!r})")


def judge(sample, trimmed, corner_vdd, corner_temp):
    """Before-trim and after-trim runs at the corner, the codes held from the trim."""
    centre = {"i": trim.GAIN_CENTRE, "q": trim.GAIN_CENTRE}
    zero = {"i": 0, "q": 0}
    before_db, before_v = sample.conversion(zero, centre, corner_vdd, corner_temp, settle=BEFORE_SETTLE,
                                            window=BEFORE_WINDOW)
    phase_before = sample.phase_deg
    after_db, after_v = sample.conversion(trimmed["offset_codes"], trimmed["gain_codes"], corner_vdd, corner_temp)
    return {
        **trimmed, "draw_checks": sample.checks, "runs": sample.runs, "simulated_ns": sample.simulated * 1e9,
        "before_db": before_db, "before_mv": {c: v * 1e3 for c, v in before_v.items()},
        "after_db": after_db, "after_mv": {c: v * 1e3 for c, v in after_v.items()},
        "phase_before_deg": phase_before, "phase_after_deg": sample.phase_deg,
    }


def largest_move(untrimmed_mv, corner_mv):
    """(channel, magnitude in mV) of the larger move of the untrimmed offset from 27 C to the corner."""
    missing = [channel for channel in trim.CHANNELS if channel not in untrimmed_mv or channel not in corner_mv]
    if missing:
        raise MeasureError(f"no offset of channel {missing[0].upper()} to take a move from")
    return measure.greatest({channel: abs(corner_mv[channel] - untrimmed_mv[channel]) for channel in trim.CHANNELS})


def report(result, seed, shared=None):
    codes, saturated = result["offset_codes"], result["saturated"]
    for channel in trim.CHANNELS:
        note = " (saturated)" if saturated[channel] else ""
        print(f"# sample {seed} {channel.upper()}: untrimmed offset {result['untrimmed_mv'][channel]:+.2f} mV at 27 C, "
              f"offset code {codes[channel]:+d}{note}, gain code {result['gain_codes'][channel]}")
    print(f"# sample {seed}: I/Q ratio {result['ratio_db']:+.3f} dB at codes 8/8 ({RATIO_IF / 1e9:g} GHz IF), {result['checked_db']:+.3f} dB after the gain codes")
    print(f"# sample {seed}: at the corner, offsets before trim {result['before_mv']['i']:+.2f}/{result['before_mv']['q']:+.2f} mV, "
          f"after {result['after_mv']['i']:+.2f}/{result['after_mv']['q']:+.2f} mV")
    print(f"# sample {seed}: at the corner, I/Q phase before trim {result['phase_before_deg']:.3f} deg, "
          f"after {result['phase_after_deg']:.3f} deg")
    before, after = result["before_db"], result["after_db"]
    print(f"imbalance_before_db = {abs(before['i'] - before['q']):.4f}")
    print(f"imbalance_after_db = {abs(after['i'] - after['q']):.4f}")
    channel, worst = measure.greatest({channel: abs(value) for channel, value in result["after_mv"].items()})
    print(f"offset_after_mv = {worst:.4f}    # larger is {channel.upper()}")
    print(f"gain_after_db = {min(after.values()):.4f}")
    channel, move = largest_move(result["untrimmed_mv"], result["before_mv"])
    print(f"offset_move_mv = {move:.4f}    # larger is {channel.upper()}, codes 0 at the corner against 27 C and 2.5 V")
    print(f"draw_steady = 1    # the mismatch draw was the same at all {result['draw_checks']} steps")
    count = f"# sample {seed}: {result['runs']} transients, {result['simulated_ns']:.3f} ns simulated in this run"
    if shared is None:
        print(f"{count}, trim found here and stored for the other corners")
    else:
        print(f"{count}, trim taken from the shared result of {shared['corner']} "
              f"({shared['runs']} transients, {shared['simulated_ns']:.3f} ns)")


def signoff_environment(bench):
    """Run folder, header text, netlist path and seed that signoff gives a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    except (KeyError, ValueError) as missing:
        sys.exit(f"{bench}: the signoff environment is incomplete ({missing})")
    return folder, header, netlist, seed


def start_sample(bench, deck_name):
    """The run folder and the sample in a new ngspice process, from signoff's environment."""
    folder, header, netlist, seed = signoff_environment(bench)
    deck = folder / deck_name
    deck.write_text(DECK.format(title="trim: whole macro with mismatch, offset and gain trim", header=header, netlist=netlist, root=Path.cwd(), prf=PRF_DBM, frf=FLO + FIF))
    try:
        probes = mismatch_probes(netlist)
    except MeasureError as failure:
        sys.exit(f"{bench}: {failure}")
    session = Session(deck, folder, os.environ)
    return folder, Sample(session, seed, folder, probes)


def measure_sample(bench, name, measure):
    """Run `measure(sample)` on this run's sample; (folder, result lines, ngspice time lines).

    The deck is NAME.sp and the session log NAME_session.log in the run
    folder. A failure of ngspice or of a measurement ends the bench.
    """
    folder, sample = start_sample(bench, f"{name}.sp")
    session = sample.session
    try:
        lines = measure(sample)
        analysis = [line.strip() for line in session.command("rusage totalcputime") if "elapsed time" in line]
    except (SpiceError, MeasureError) as failure:
        sys.exit(f"{bench} failed: {failure}")
    finally:
        session.close()
        (folder / f"{name}_session.log").write_text("\n".join(session.log))
    return folder, lines, analysis


def publish(folder, result, lines, started, analysis):
    """Write the NAME VALUE lines to the result file and print them for signoff, with the CPU time."""
    (Path(folder) / result).write_text("".join(line + "\n" for line in lines))
    for line in lines:
        name, value = line.split()
        print(f"{name} = {value}")
    print(f"# python CPU {time.process_time() - started:.1f} s; ngspice: {'; '.join(analysis) or 'no analysis time reported'}")


def main():
    try:
        corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as missing:
        sys.exit(f"trim bench: the signoff environment is incomplete ({missing})")
    started = time.process_time()
    folder, header, netlist, seed = signoff_environment("trim bench")
    samples = []

    def first_trim():
        samples.append(start_sample("trim bench", "trim.sp")[1])
        return find_trim(samples[0], corner)

    try:
        key = trim_key(netlist.read_text(), header, seed, trim_version())
        trimmed, found_here = TrimStore().fetch_or_compute(key, first_trim, check_trim)

        # the draw is checked against the stored one at the first reset
        if not samples:
            samples.append(start_sample("trim bench", "trim.sp")[1])
            samples[0].adopt(trimmed["draw"], trimmed["draw_checks"])
        sample = samples[0]
        result = judge(sample, trimmed, corner_vdd, corner_temp)
        analysis = [line.strip() for line in sample.session.command("rusage totalcputime") if "elapsed time" in line]
    except (OSError, SpiceError, MeasureError) as failure:
        sys.exit(f"trim bench failed: {failure}")
    finally:
        for opened in samples:
            opened.session.close()
            (folder / "trim_session.log").write_text("\n".join(opened.session.log))
    (folder / "trim_shared.txt").write_text(f"key {key}\n{'stored' if found_here else 'taken'}\n")
    report(result, seed, None if found_here else trimmed)
    print(f"# python CPU {time.process_time() - started:.1f} s; ngspice: {analysis[0] if analysis else 'no analysis time reported'}")


if __name__ == "__main__":
    main()
