# ------------------------------------------------------------------------------
# trim_shared.py    trim results shared between corners of one process
# ------------------------------------------------------------------------------

import fcntl
import hashlib
import json
import os
import re
from pathlib import Path

from .measure import MeasureError

FOLDER = Path("build") / "trim_shared"

# header lines that the trim overrides or that carry no circuit
COMMENT     = re.compile(r"^\s*\*")
TEMPERATURE = re.compile(r"^\s*\.temp\s+\S+\s*$", re.IGNORECASE)
SUPPLY      = re.compile(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", re.IGNORECASE)
INCLUDE     = re.compile(r"^\s*\.(?:include|inc|lib)\s+[\"']?([^\"'\s]+)[\"']?", re.IGNORECASE)


class StoreError(MeasureError):
    """A stored trim cannot be read or does not belong to the run."""


def process_lines(header):
    """The header lines that the trim depends on, without comments, temperature or supply."""
    return [line.rstrip() for line in header.splitlines()
            if line.strip() and not (COMMENT.match(line) or TEMPERATURE.match(line) or SUPPLY.match(line))]


def included_text(lines, base=Path("."), seen=None):
    """The contents of every file that the lines include, nested includes too, in order of first use."""
    seen = set() if seen is None else seen
    digest = hashlib.sha256()
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            continue
        path = (base / match[1]).resolve()
        # a .lib line inside a library names a section, not a file
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        text = path.read_bytes()
        digest.update(f"{path}\n".encode())
        digest.update(text)
        nested = text.decode("utf-8", errors="replace").splitlines()
        digest.update(included_text(nested, path.parent, seen).encode())
    return digest.hexdigest()


def trim_key(netlist, header, seed, version):
    """Hash of all that decides a sample's trim: netlist text, process lines and their files, seed and procedure."""
    lines = process_lines(header)
    digest = hashlib.sha256()
    for part in (version, f"seed {seed}", netlist, "\n".join(lines), included_text(lines)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:32]


class TrimStore:
    """One file for each key, written once under an exclusive lock."""

    def __init__(self, folder=FOLDER):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / f"{key}.json"

    def fetch_or_compute(self, key, compute, validate=lambda result: None):
        """The stored result of key and False, or else compute()'s result, stored, and True.

        Every process holds the key's lock from its look-up to its write, so
        a run that arrives while another computes the key waits for it.
        """
        self.folder.mkdir(parents=True, exist_ok=True)
        with open(self.folder / f"{key}.lock", "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if self.path(key).exists():
                result = self.read(key)
                validate(result)
                return result, False
            result = compute()
            self.write(key, result)
            return result, True

    def read(self, key):
        path = self.path(key)
        try:
            stored = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, ValueError) as failure:
            raise StoreError(f"the stored trim {path} cannot be read ({failure}); remove it to run the trim again")
        if not isinstance(stored, dict) or stored.get("key") != key or not isinstance(stored.get("result"), dict):
            raise StoreError(f"the stored trim {path} is not a trim of key {key}; remove it to run the trim again")
        return stored["result"]

    def write(self, key, result):
        # a reader must never see part of a file, so the file is renamed into place
        path = self.path(key)
        partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
        with open(partial, "w") as handle:
            json.dump({"key": key, "result": result}, handle, indent=1)
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(partial, path)
