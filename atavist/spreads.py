# ------------------------------------------------------------------------------
# spreads.py    mismatch spreads of offset, imbalance and phase
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError
from .post import read_pairs

FORMAT         = "atavist-quad spreads 1"
TABLE          = Path("tables/spreads.json")
PROCESSES      = {"typical": "tt", "slow_cold": "ss", "slow_hot": "ss", "fast_cold": "ff", "fast_hot": "ff"}
OFFSET_CORNERS = ("typical", "slow_cold", "fast_cold")
OFFSET_FILE    = "offset.txt"
OFFSET_KEYS    = ("offset_i_mv", "offset_q_mv")
TRIM_LOG       = "command.log"
OFFSET_RUN     = "signoff sim studies/offset.toml offset_coverage --corner {corner} --samples {samples}"
TRIM_RUN       = "bench trim of signoff/atavist_quad.toml at every corner"

DEFINITIONS = {
    "offset": "untrimmed output offset of both channels at 27 C and 2.5 V with the LO on, the RF off, offset "
              "codes 0 and gain codes 8, with sigma_mv taken about zero as offset_coverage does",
    "imbalance": "the trim log gives the untrimmed imbalance at the corner as a magnitude, so sigma_db is taken "
                 "about zero and atavist.evm draws the sign of each imbalance at random with a fixed seed",
    "phase": "error of the untrimmed I/Q phase P at the corner, |P| - 90 deg, with its mean and its sigma "
             "about the mean",
    "draws": "samples counts the trim runs and draws the distinct seeds, since the corners of one process "
             "share their seeds and so their mismatch draws",
}


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def sample_folders(folder, corner):
    """The folders <corner>_sample_<n> of a run by seed, which must run from 1 without a gap."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    for path in folder.iterdir():
        match = pattern.fullmatch(path.name)
        if match and path.is_dir():
            found[int(match.group(1))] = path
    if not found:
        raise MeasureError(f"{folder} holds no {corner}_sample_N folders")
    gaps = sorted(set(range(1, max(found) + 1)) - set(found))
    if gaps:
        raise MeasureError(f"{folder}: {corner} lacks samples {', '.join(map(str, gaps))}")
    return dict(sorted(found.items()))


# ------------------------------------------------------------------------------
# Untrimmed offsets
# ------------------------------------------------------------------------------

def offset_spread(folder, corner):
    if corner not in OFFSET_CORNERS:
        raise MeasureError(f"offset corner {corner!r} is not one of {', '.join(OFFSET_CORNERS)}")
    values = []
    samples = sample_folders(folder, corner)
    for seed, path in samples.items():
        found = read_pairs(path / OFFSET_FILE)
        missing = [key for key in OFFSET_KEYS if key not in found]
        if missing:
            raise MeasureError(f"{path / OFFSET_FILE} lacks {', '.join(missing)}")
        values += [found[key] for key in OFFSET_KEYS]
    if len(samples) < 2:
        raise MeasureError(f"{corner}: a spread needs at least two samples")
    values = np.asarray(values)
    return {
        "corner": corner, "samples": len(samples), "channels": len(values),
        "mean_mv": round(float(np.mean(values)), 3),
        "sigma_mv": round(float(np.sqrt(np.mean(values ** 2))), 3),
    }


# ------------------------------------------------------------------------------
# Trim logs
# ------------------------------------------------------------------------------

IMBALANCE_LINE = re.compile(r"imbalance_before_db\s*=\s*(\S+)(\s+#.*)?")
PHASE_START    = re.compile(r"# sample (\d+): at the corner, I/Q phase")
PHASE_LINE     = re.compile(r"# sample (\d+): at the corner, I/Q phase before trim (\S+) deg, after (\S+) deg")


def read_trim_log(path, seed):
    """Untrimmed imbalance magnitude (dB) and I/Q phase (deg) at the corner, from one trim log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    imbalances, phases = [], []
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("imbalance_before_db"):
            match = IMBALANCE_LINE.fullmatch(line)
            if not match:
                raise MeasureError(f"{path}: {line!r} is garbled")
            imbalances.append(measure.finite_number(match.group(1), path))
        elif PHASE_START.match(line):
            match = PHASE_LINE.fullmatch(line)
            if not match:
                raise MeasureError(f"{path}: {line!r} is garbled")
            if int(match.group(1)) != seed:
                raise MeasureError(f"{path}: the phase line is of sample {match.group(1)}, not {seed}")
            phases.append(measure.finite_number(match.group(2), path))
    if len(imbalances) != 1:
        raise MeasureError(f"{path}: {len(imbalances)} imbalance_before_db lines, not one")
    if len(phases) != 1:
        raise MeasureError(f"{path}: {len(phases)} I/Q phase lines, not one (a run older than the phase line has none)")
    if imbalances[0] < 0:
        raise MeasureError(f"{path}: imbalance_before_db {imbalances[0]} is a magnitude and cannot be negative")
    return imbalances[0], phases[0]


def trim_spreads(folder):
    """Imbalance and phase spreads of each process, pooled over its corners."""
    pooled = {}
    for corner, process in PROCESSES.items():
        entry = pooled.setdefault(process, {"corners": [], "seeds": set(), "imbalance": [], "phase": []})
        for seed, path in sample_folders(folder, corner).items():
            imbalance, phase = read_trim_log(path / TRIM_LOG, seed)
            entry["imbalance"].append(imbalance)
            entry["phase"].append(abs(phase) - 90)
            entry["seeds"].add(seed)
        entry["corners"].append(corner)
    spreads = {}
    for process, entry in pooled.items():
        imbalance, phase = np.asarray(entry["imbalance"]), np.asarray(entry["phase"])
        if len(phase) < 2:
            raise MeasureError(f"{process}: a spread needs at least two trim samples")
        spreads[process] = {
            "corners": entry["corners"], "samples": len(phase), "draws": len(entry["seeds"]),
            "imbalance_sigma_db": round(float(np.sqrt(np.mean(imbalance ** 2))), 4),
            "phase_error_mean_deg": round(float(np.mean(phase)), 4),
            "phase_error_sigma_deg": round(float(np.std(phase)), 4),
        }
    return spreads


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def load(path, allow_missing=False):
    path = Path(path)
    if not path.is_file():
        if allow_missing:
            return {"format": FORMAT, "generator": {}, "definitions": DEFINITIONS, "processes": {}}
        raise MeasureError(f"{path} is missing")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict) or table.get("format") != FORMAT:
        raise MeasureError(f"{path}: not a spreads table of format {FORMAT!r}")
    for key in ("generator", "processes"):
        if not isinstance(table.get(key), dict):
            raise MeasureError(f"{path}: {key} is missing")
    return table


def save(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    table["definitions"] = DEFINITIONS
    table["processes"] = dict(sorted(table["processes"].items()))
    path.write_text(json.dumps(table, indent=1) + "\n")


def add_offsets(path, folder, corner):
    table = load(path, allow_missing=True)
    spread = offset_spread(folder, corner)
    process = PROCESSES[corner]
    table["processes"].setdefault(process, {})["offset"] = spread
    table["generator"][f"offset {process}"] = {
        "command": f"python3 -m atavist.spreads offsets {folder} {corner}",
        "runs": OFFSET_RUN.format(corner=corner, samples=spread["samples"]),
    }
    save(table, path)
    return process, spread


def add_trim(path, folder):
    table = load(path, allow_missing=True)
    spreads = trim_spreads(folder)
    for process, spread in spreads.items():
        table["processes"].setdefault(process, {})["trim"] = spread
    table["generator"]["trim"] = {"command": f"python3 -m atavist.spreads trim {folder}", "runs": TRIM_RUN}
    save(table, path)
    return spreads


# ------------------------------------------------------------------------------
# One process for the model
# ------------------------------------------------------------------------------

def process_spread(table, process):
    """Offset mean and sigma (mV), imbalance sigma (dB), phase error mean and sigma (deg) of one process."""
    entry = table["processes"].get(process)
    if not isinstance(entry, dict):
        raise MeasureError(f"the spreads table has no process {process!r}")
    figures = {}
    for part, keys in (("offset", ("mean_mv", "sigma_mv")),
                       ("trim", ("imbalance_sigma_db", "phase_error_mean_deg", "phase_error_sigma_deg"))):
        if not isinstance(entry.get(part), dict):
            raise MeasureError(f"process {process} has no {part} spread")
        for key in keys:
            value = entry[part].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"process {process}: {part} {key} is missing or not a number")
            figures[key] = float(value)
    if figures["sigma_mv"] < abs(figures["mean_mv"]):
        raise MeasureError(f"process {process}: an offset sigma about zero below the mean's magnitude is impossible")
    if figures["imbalance_sigma_db"] < 0 or figures["phase_error_sigma_deg"] < 0:
        raise MeasureError(f"process {process}: a negative sigma")
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m atavist.spreads")
    parser.add_argument("--table", default=str(TABLE))
    commands = parser.add_subparsers(dest="command", required=True)
    offsets = commands.add_parser("offsets", help="untrimmed offsets of one offset-coverage corner")
    offsets.add_argument("folder")
    offsets.add_argument("corner", choices=OFFSET_CORNERS)
    trims = commands.add_parser("trim", help="imbalance and phase of the trim samples of a sign-off run")
    trims.add_argument("folder")
    options = parser.parse_args(arguments)
    try:
        if options.command == "offsets":
            process, spread = add_offsets(options.table, options.folder, options.corner)
            print(f"{process}: {spread['samples']} samples, offset mean {spread['mean_mv']:+.2f} mV, "
                  f"sigma {spread['sigma_mv']:.2f} mV, written to {options.table}")
        else:
            for process, spread in add_trim(options.table, options.folder).items():
                print(f"{process}: {spread['samples']} samples ({', '.join(spread['corners'])}), "
                      f"imbalance sigma {spread['imbalance_sigma_db']:.3f} dB, phase error "
                      f"{spread['phase_error_mean_deg']:+.3f} deg mean, {spread['phase_error_sigma_deg']:.3f} deg sigma")
            print(f"written to {options.table}")
    except MeasureError as failure:
        sys.exit(f"spreads: {failure}")


if __name__ == "__main__":
    main(sys.argv[1:])
