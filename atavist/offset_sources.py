# ------------------------------------------------------------------------------
# offset_sources.py    untrimmed offset taken apart by device group
# ------------------------------------------------------------------------------
"""Run by signoff as a command bench. With a mismatch sample (--samples N) the
untrimmed output offset is read as offset_coverage reads it, then again with
the area mismatch of one group of npn13G2 removed at a time. Without a sample
the nominal circuit gives the offset that one device at +10 % area adds.

`python3 -m atavist.offset_sources --summary FOLDER CORNER SEED...` tabulates
the sample runs.
"""

import os
import sys
import time
from pathlib import Path

import numpy as np

from . import core_devices, measure, trim
from .measure import MeasureError
from .ngspice import SpiceError
from .post import read_pairs
from .trim_bench import OFFSET_WINDOW, TRIM_TEMP, TRIM_VDD, Sample, publish, start_sample

RESULT = "sources.txt"

# Each sample costs sixteen offset reads, so a run of --samples N can be held to
# a few seeds picked from offset_coverage. signoff counts the others as failed
# runs, since they read no netlist.
SEEDS_VARIABLE = "OFFSET_SOURCES_SEEDS"
AREAS = "areas.txt"

# (group, what it holds), in the order of the runs and the tables
GROUPS = (("quad_i", "quad I switches"), ("quad_q", "quad Q switches"), ("tia_pairs", "TIA input pairs"),
          ("tia_tails", "TIA tails"), ("buffers", "buffer npn13G2"), ("bias", "aq_bias npn13G2"),
          ("npn", "every npn13G2"))
PAIR_INSTANCES = 4
TEMPERATURES = (-20.0, 85.0)
TEMPERATURE_GROUPS = ("quad_i", "quad_q", "tia_pairs")

# nominal sensitivity runs
LO_DBM         = (0, 3, 6)
TAIL_LO_DBM    = 3
STEP_AREA      = 1.1
TAIL_RESISTORS = ("xrtip", "xrtin", "xrtqp", "xrtqn")
TAIL_PROBE     = "@q.xdut.xbias.xqtip.qnpn13g2[ic]"
BASES          = ("xdut.b_ip", "xdut.b_in")

# The tail emitter resistors are made 1.61 times longer for a tail of about
# three quarters of its current. The extra length covers the lower V_BE at the
# lower density, and the current is read back in the run.
TAIL_LENGTH_SCALE = 1.61

# instance paths of each cell in the macro deck
PLACES = {"aq_core": ("xdut.xcore",), "aq_tia": ("xdut.xtia_i", "xdut.xtia_q"),
          "aq_buffer": ("xdut.xbuf_i", "xdut.xbuf_q"), "aq_bias": ("xdut.xbias",),
          "aq_offset_dac": ("xdut.xdac_i", "xdut.xdac_q"), "aq_match": ("xdut.xmatch",)}


# ------------------------------------------------------------------------------
# Devices of each group
# ------------------------------------------------------------------------------

def placed(cell, names):
    return [core_devices.probe(place, name, "area") for place in PLACES[cell] for name in names]


def device_groups(netlist, tia):
    """{group: [area probe, ...]} from the simulated netlist and the TIA's own file.

    The core's devices are found by their nets, since extraction renames them,
    and each core npn13G2 must be a switch or a TIA pair device.
    """
    core = core_devices.npn_devices(netlist)
    switches = core_devices.switches(netlist)
    groups = {}
    for channel in core_devices.CHANNELS:
        names = [name for (owner, role), found in switches.items() if owner == channel for name in found]
        groups[f"quad_{channel}"] = placed("aq_core", names)

    pairs = []
    for channel in core_devices.CHANNELS:
        for side in "pn":
            nets = (f"t_{channel}{side}", f"c_{channel}{side}", f"tail_{channel}")
            names = [name for name, *terminals in core if tuple(terminals) == nets]
            if len(names) != PAIR_INSTANCES:
                raise MeasureError(f"{netlist}: {len(names)} TIA pair devices on {'/'.join(nets)}, "
                                   f"{PAIR_INSTANCES} expected")
            pairs += names
    known = set(pairs) | {name for found in switches.values() for name in found}
    stray = [name for name, *_ in core if name not in known]
    if stray:
        raise MeasureError(f"{netlist}: aq_core npn13G2 {', '.join(stray)} is neither a switch nor a TIA pair device")
    groups["tia_pairs"] = placed("aq_core", pairs)

    for group, cell, path in (("tia_tails", "aq_tia", tia), ("buffers", "aq_buffer", netlist),
                              ("bias", "aq_bias", netlist)):
        names = [name for name, *_ in core_devices.npn_devices(path, cell)]
        if not names:
            raise MeasureError(f"{path}: no npn13G2 in {cell}")
        groups[group] = placed(cell, names)

    # the DAC and the networks hold no npn13G2 today; any found still joins the last group
    others = [probe for cell in ("aq_offset_dac", "aq_match")
              for probe in placed(cell, [name for name, *_ in core_devices.npn_devices(netlist, cell)])]
    groups["npn"] = [probe for group, _ in GROUPS[:-1] for probe in groups[group]] + others
    return groups


def witnesses(groups):
    """The first and last device of each group, read after every reset."""
    chosen = []
    for group, _ in GROUPS[:-1]:
        for probe in (groups[group][0], groups[group][-1]):
            if probe not in chosen:
                chosen.append(probe)
    return chosen


def tail_netlist(netlist, folder):
    """A copy of the netlist whose quad tail emitter resistors are TAIL_LENGTH_SCALE times longer."""
    lines, inside, changed = [], False, []
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "aq_bias"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0] in TAIL_RESISTORS:
            lengths = [word for word in words if word.startswith("l=")]
            if len(lengths) != 1:
                raise MeasureError(f"{netlist}: {line!r} has no single length")
            if not lengths[0].endswith("u"):
                raise MeasureError(f"{netlist}: {line!r} does not give its length in um")
            try:
                longer = float(lengths[0][2:-1]) * TAIL_LENGTH_SCALE
            except ValueError:
                raise MeasureError(f"{netlist}: {line!r} has an unreadable length") from None
            line = " ".join(word if not word.startswith("l=") else f"l={longer:.4g}u" for word in words)
            changed.append(words[0])
        lines.append(line)
    if sorted(changed) != sorted(TAIL_RESISTORS):
        raise MeasureError(f"{netlist}: found tail resistors {changed}, expected {list(TAIL_RESISTORS)}")
    copy = Path(folder) / "cells_tail_low.spice"
    copy.write_text("\n".join(lines) + "\n")
    return copy


# ------------------------------------------------------------------------------
# A sample with some areas set
# ------------------------------------------------------------------------------

class Altered(Sample):
    """A sample whose listed instance areas are altered again after every reset.

    An alter does not outlive the reset of Sample.apply, which rebuilds every
    instance from its own draw, and neither does a save. The witnesses are read
    after each reset and again after the alters, so the log shows that only the
    listed devices moved.
    """

    def __init__(self, sample, watched, saves=()):
        super().__init__(sample.session, sample.seed, sample.folder, sample.probes)
        self.watched = list(watched)
        self.saves = list(saves)
        self.areas = {}
        self.label = "the sample's draw"
        self.drawn = None
        self.record = []

    def set_areas(self, areas, label):
        self.areas = dict(areas)
        self.label = label
        self.known.clear()

    def read(self, probes):
        found = self.session.values("print " + " ".join(probes))
        missing = [probe for probe in probes if probe not in found]
        if missing:
            raise MeasureError(f"{missing[0]} is not in the circuit")
        return {probe: found[probe] for probe in probes}

    def apply(self, vdd, temp, **parameters):
        super().apply(vdd, temp, **parameters)
        after_reset = self.read(self.watched)
        if self.drawn is None:
            self.drawn = after_reset
        moved = [probe for probe in self.watched if after_reset[probe] != self.drawn[probe]]
        if moved:
            raise MeasureError(f"{moved[0]} reads {after_reset[moved[0]]} after the reset, drawn {self.drawn[moved[0]]}")

        for probe, value in self.areas.items():
            self.session.command(f"alter {probe} = {value}")
        if self.areas:
            set_now = self.read(list(self.areas))
            wrong = [probe for probe, value in self.areas.items() if abs(set_now[probe] - value) > 1e-9]
            if wrong:
                raise MeasureError(f"{wrong[0]} reads {set_now[wrong[0]]} after its alter to {self.areas[wrong[0]]}")
        now = self.read(self.watched)
        for probe in self.watched:
            expected = self.areas.get(probe, self.drawn[probe])
            if abs(now[probe] - expected) > 1e-9:
                raise MeasureError(f"{probe} reads {now[probe]} with {self.label}, expected {expected}")
        if self.saves:
            self.session.command("save " + " ".join(self.saves))
        self.record.append(f"{self.label}, {temp:g} C: " + "  ".join(
            f"{probe} {after_reset[probe]:.5f} -> {now[probe]:.5f}" for probe in self.watched))


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def peak(time, signal, window):
    """Peak of a waveform about its mean over its last `window` seconds."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    mean = measure.average(time, signal, window)
    inside = time >= time[-1] - window
    return float(np.max(np.abs(signal[inside] - mean)))


def shares(readings, group):
    """Offset removed by a group over the offset, per channel, and their rms ratio over all channels.

    `readings` holds one dict a channel with the offset under "none" and under
    each group's name, in any unit.
    """
    if not readings:
        raise MeasureError("no readings to share out")
    offsets = np.array([reading["none"] for reading in readings], float)
    removed = offsets - np.array([reading[group] for reading in readings], float)
    if np.any(offsets == 0):
        raise MeasureError("a channel with no offset has no share")
    return removed / offsets, float(np.sqrt(np.mean(removed ** 2) / np.mean(offsets ** 2)))


def ptat_ratio(celsius):
    return (celsius + 273.15) / (TRIM_TEMP + 273.15)


def temperature_label(celsius):
    return f"{'minus' if celsius < 0 else ''}{abs(celsius):g}c"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment():
    """The simulated netlist (twice, as it holds the TIA too), the run folder and the header."""
    try:
        return (Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]))
    except KeyError as missing:
        sys.exit(f"offset sources: the signoff environment is incomplete ({missing})")


def decompose(sample, groups):
    zero = {channel: 0 for channel in trim.CHANNELS}
    centre = {channel: trim.GAIN_CENTRE for channel in trim.CHANNELS}
    lines = []

    sample.set_areas({}, "the sample's draw")
    for channel, value in sample.offsets(zero, TRIM_VDD, TRIM_TEMP, centre).items():
        lines.append(f"offset_{channel}_mv {value * 1e3:.4f}")
    for group, what in GROUPS:
        sample.set_areas({probe: 1 for probe in groups[group]}, f"{what} at area 1")
        for channel, value in sample.offsets(zero, TRIM_VDD, TRIM_TEMP, centre).items():
            lines.append(f"offset_{channel}_mv_without_{group} {value * 1e3:.4f}")

    # codes held at 0 away from 27 C, whole and with the largest groups removed
    for celsius in TEMPERATURES:
        sample.set_areas({}, "the sample's draw")
        for channel, value in sample.offsets(zero, TRIM_VDD, celsius, centre).items():
            lines.append(f"offset_{channel}_mv_{temperature_label(celsius)} {value * 1e3:.4f}")
        for group in TEMPERATURE_GROUPS:
            sample.set_areas({probe: 1 for probe in groups[group]}, f"{dict(GROUPS)[group]} at area 1")
            for channel, value in sample.offsets(zero, TRIM_VDD, celsius, centre).items():
                lines.append(f"offset_{channel}_mv_without_{group}_{temperature_label(celsius)} {value * 1e3:.4f}")
    return lines


def sensitivities(sample, folder, plan):
    """Nominal offsets and the shift that each step of `plan` makes, one LO power at a time.

    `plan` holds (LO power in dBm, name suffix, {step: probe set to STEP_AREA}).
    """
    zero = {channel: 0 for channel in trim.CHANNELS}
    centre = {channel: trim.GAIN_CENTRE for channel in trim.CHANNELS}
    lines = []
    for plo, suffix, steps in plan:
        sample.session.command(f"alterparam plo_dbm = {plo}")
        sample.set_areas({}, f"nominal, {suffix}")
        base = sample.offsets(zero, TRIM_VDD, TRIM_TEMP, centre)

        # the last transient holds the base nodes (one time column, wr_singlescale)
        path = Path(folder) / "bases.txt"
        sample.session.command(f"wrdata {path} {' '.join(f'v({node})' for node in BASES)}")
        data = measure.read_columns(path, 1 + len(BASES))
        path.unlink()
        swings = [peak(data[:, 0], data[:, index + 1], OFFSET_WINDOW) for index in range(len(BASES))]
        tail = sample.read([TAIL_PROBE])[TAIL_PROBE]

        for channel in trim.CHANNELS:
            lines.append(f"offset_{channel}_mv_{suffix} {base[channel] * 1e3:.4f}")
        for step, probe in steps.items():
            sample.set_areas({probe: STEP_AREA}, f"{probe} at {STEP_AREA}, {suffix}")
            moved = sample.offsets(zero, TRIM_VDD, TRIM_TEMP, centre)
            for channel in trim.CHANNELS:
                lines.append(f"shift_{channel}_mv_{step}_{suffix} {(moved[channel] - base[channel]) * 1e3:.4f}")
        for node, swing in zip(BASES, swings):
            lines.append(f"swing_{node.split('.')[-1]}_v_{suffix} {swing:.4f}")
        lines.append(f"tail_ma_{suffix} {tail * 1e3:.4f}")
    return lines


def nominal_areas(areas):
    """Every area must be 1 or unset; the kit's nominal npn13G2 passes none, and the model then takes 1."""
    drawn = [probe for probe, value in areas.items() if value not in (0, 1)]
    if drawn:
        raise MeasureError(f"{drawn[0]} has area {areas[drawn[0]]}: the nominal run carries a mismatch draw")


def listed(seed, text):
    """Whether a sample is among the comma-separated seeds of `text`; an empty list holds every seed."""
    if not text.strip():
        return True
    try:
        return seed in {int(word) for word in text.split(",")}
    except ValueError:
        raise MeasureError(f"{SEEDS_VARIABLE} = {text!r} is not a list of seeds") from None


def sample_run():
    netlist, tia, _, _ = environment()
    try:
        groups = device_groups(netlist, tia)
    except MeasureError as failure:
        sys.exit(f"offset sources: {failure}")
    folder, base = start_sample("offset sources", "sources.sp")
    sample = Altered(base, witnesses(groups))
    session = sample.session
    try:
        every = sample.read(groups["npn"])
        (folder / AREAS).write_text("".join(f"{probe} {value:.6f}\n" for probe, value in every.items()))
        lines = decompose(sample, groups)
        analysis = [line.strip() for line in session.command("rusage totalcputime") if "elapsed time" in line]
    except (SpiceError, MeasureError) as failure:
        sys.exit(f"offset sources failed: {failure}")
    finally:
        session.close()
        (folder / "sources_session.log").write_text("\n".join(session.log))
        (folder / "areas_by_step.txt").write_text("".join(line + "\n" for line in sample.record))
    return folder, lines, analysis


def nominal_run():
    netlist, tia, folder, header = environment()
    if "mismatch" in header.read_text():
        sys.exit("offset sources: the header of a run without samples loads mismatch models")
    try:
        groups = device_groups(netlist, tia)
        tail_copy = tail_netlist(netlist, folder)
    except MeasureError as failure:
        sys.exit(f"offset sources: {failure}")

    # one quad I instance at every LO power; a quad Q and an I pair instance at +3 dBm
    switch = {"switch_i": groups["quad_i"][0]}
    extra = {"switch_q": groups["quad_q"][0], "pair_i": groups["tia_pairs"][0]}
    runs = (("sensitivity", netlist, [(plo, f"lo{plo:g}dbm", {**switch, **(extra if plo == TAIL_LO_DBM else {})})
                                      for plo in LO_DBM]),
            ("sensitivity_low_tail", tail_copy, [(TAIL_LO_DBM, f"lo{TAIL_LO_DBM:g}dbm_low_tail", switch)]))

    lines, analysis = [], []
    for name, cells, plan in runs:
        os.environ["SIGNOFF_NETLIST"] = str(cells)
        folder, base = start_sample("offset sources", f"{name}.sp")
        sample = Altered(base, witnesses(groups), [f"v({node})" for node in BASES])
        session = sample.session
        try:
            nominal_areas(sample.read(groups["npn"]))
            lines += sensitivities(sample, folder, plan)
            analysis += [line.strip() for line in session.command("rusage totalcputime") if "elapsed time" in line]
        except (SpiceError, MeasureError) as failure:
            sys.exit(f"offset sources failed: {failure}")
        finally:
            session.close()
            (folder / f"{name}_session.log").write_text("\n".join(session.log))
            (folder / f"{name}_areas.txt").write_text("".join(line + "\n" for line in sample.record))
    return folder, lines, analysis


def run():
    started = time.process_time()
    seed = os.environ.get("SIGNOFF_SEED")
    try:
        wanted = not seed or listed(int(seed), os.environ.get(SEEDS_VARIABLE, ""))
    except (MeasureError, ValueError) as failure:
        sys.exit(f"offset sources: {failure}")
    if not wanted:
        print(f"# sample {seed} is not in {SEEDS_VARIABLE}, so it was not read")
        return
    if seed:
        folder, lines, analysis = sample_run()
    else:
        folder, lines, analysis = nominal_run()
    publish(folder, RESULT, lines, started, analysis)


# ------------------------------------------------------------------------------
# Summary over the samples of one corner
# ------------------------------------------------------------------------------

def readings(found, where):
    """{channel: {key: offset in mV}} of one sample's result file.

    The keys are "none" and each group at 27 C, each temperature for the whole
    offset, and (group, temperature) for the groups also read away from 27 C.
    """
    table = {}
    for channel in trim.CHANNELS:
        names = {"none": f"offset_{channel}_mv"}
        names.update({group: f"offset_{channel}_mv_without_{group}" for group, _ in GROUPS})
        for celsius in TEMPERATURES:
            label = temperature_label(celsius)
            names[celsius] = f"offset_{channel}_mv_{label}"
            names.update({(group, celsius): f"offset_{channel}_mv_without_{group}_{label}" for group in TEMPERATURE_GROUPS})
        missing = [name for name in names.values() if name not in found]
        if missing:
            raise MeasureError(f"{where} lacks {', '.join(missing)}")
        table[channel] = {key: found[name] for key, name in names.items()}
    return table


def quads(channel, reading):
    """The channel's reading with its own quad and the other quad named as such."""
    other = [name for name in trim.CHANNELS if name != channel][0]
    return {**reading, "own_quad": reading[f"quad_{channel}"], "other_quad": reading[f"quad_{other}"]}


def part(reading, group, celsius):
    """Offset that a group's mismatch makes at one temperature, in mV."""
    if celsius == TRIM_TEMP:
        return reading["none"] - reading[group]
    return reading[celsius] - reading[(group, celsius)]


def summary(folder, corner, seeds):
    if not seeds:
        raise MeasureError("no seeds given")
    samples = {seed: readings(read_pairs(Path(folder) / f"{corner}_sample_{seed}" / RESULT), f"sample {seed}")
               for seed in seeds}
    channels = [(seed, channel, quads(channel, table[channel])) for seed, table in samples.items()
                for channel in trim.CHANNELS]
    every = [reading for *_, reading in channels]

    print(f"{corner}: untrimmed output offset in mV at 27 C and 2.5 V with each group's area mismatch removed")
    print(f"{'removed':18}" + "".join(f"{f'{seed} {channel.upper()}':>16}" for seed, channel, _ in channels)
          + f"{'rms share':>11}")
    print(f"{'none':18}" + "".join(f"{reading['none']:+16.2f}" for reading in every))
    for group, what in GROUPS + (("own_quad", "own quad"), ("other_quad", "other quad")):
        share, rms = shares(every, group)
        cells = "".join(f"{reading[group]:+9.2f} ({value if abs(value) >= 5e-3 else 0.0:+4.0%})"
                        for reading, value in zip(every, share))
        print(f"{what:18}{cells}{rms:11.0%}")

    print(f"{corner}: offset in mV with the codes at 0, its ratio to 27 C, and the PTAT unit's ratio")
    for celsius in (TEMPERATURES[0], TRIM_TEMP, TEMPERATURES[1]):
        cells = []
        for reading in every:
            value = reading["none"] if celsius == TRIM_TEMP else reading[celsius]
            cells.append(f"{value:+9.2f} ({value / reading['none']:.3f})")
        print(f"{f'{celsius:g} C, PTAT {ptat_ratio(celsius):.3f}':18}" + "".join(cells))
    print(f"{corner}: offset in mV that each group's mismatch makes at -20, 27 and 85 C")
    for group in TEMPERATURE_GROUPS:
        cells = "".join(" " + "/".join(f"{part(reading, group, celsius):+.1f}"
                                       for celsius in (TEMPERATURES[0], TRIM_TEMP, TEMPERATURES[1])).rjust(17)
                        for reading in every)
        print(f"{dict(GROUPS)[group]:18}{cells}")


def main(arguments):
    if not arguments:
        run()
        return
    if len(arguments) < 4 or arguments[0] != "--summary":
        sys.exit("usage: python3 -m atavist.offset_sources [--summary FOLDER CORNER SEED...]")
    try:
        summary(arguments[1], arguments[2], [int(seed) for seed in arguments[3:]])
    except (MeasureError, ValueError) as failure:
        sys.exit(f"offset sources: {failure}")


if __name__ == "__main__":
    main(sys.argv[1:])
