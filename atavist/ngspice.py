# ------------------------------------------------------------------------------
# ngspice.py    one interactive ngspice process driven over pipes
# ------------------------------------------------------------------------------

import re
import subprocess

VALUE = re.compile(r"^\s*(?:ngspice \d+ -> )?([@\w.\[\]()-]+)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(?i)(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                     r"unable to open|undefined parameter")
MARKER = "atavist-command-done"


class SpiceError(Exception):
    """ngspice reported an error or stopped."""


class Session:
    """ngspice in pipe mode, on one deck. Every command waits for its own output."""

    def __init__(self, deck, folder, environment=None):
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.log = []
        self.command("echo loaded")

    def command(self, line):
        """Run one control line and return its output lines; an error in them raises SpiceError."""
        if self.process.poll() is not None:
            raise SpiceError(f"ngspice has stopped (exit {self.process.returncode})")
        self.process.stdin.write(f"{line}\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise SpiceError(f"ngspice ended during {line!r}:\n" + "".join(lines[-20:]))
            if MARKER in text and not text.rstrip().endswith(f"echo {MARKER}"):
                break
            lines.append(text)
        self.log.append(f"> {line}\n" + "".join(lines))
        failed = [text for text in lines if FAILURE.search(text) and "errors" not in text.lower()]
        if failed:
            raise SpiceError(f"{line!r}: {failed[0].strip()}")
        return lines

    def values(self, line):
        """The name = number pairs that a command prints."""
        found = {}
        for text in self.command(line):
            match = VALUE.match(text)
            if match:
                found[match[1].lower()] = float(match[2])
        return found

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.close()
