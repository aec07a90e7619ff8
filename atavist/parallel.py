# ------------------------------------------------------------------------------
# parallel.py    an extraction reduced for the macro's simulations
# ------------------------------------------------------------------------------
"""Magic extracts every drawn finger as a device of its own, so the offset DAC's
31 sink units and its dummies reach the simulator as 46 MOS where the
schematic holds 15, and it gives each rppd bar's body a floating node of its
own, held by capacitors alone. Both slow every macro transient, the second by
the sparse solver's ordering round the floating nodes.

`python3 -m atavist.parallel EXTRACTED MERGED` writes a copy of an extracted
netlist in which MOS that share their gate, bulk, length, finger width and
source and drain nets (either way round) are one device of the summed width
and fingers, with the junction areas and perimeters summed on each side, and
in which a MOS whose four terminals sit on one net (a shorted dummy) is left
out. The kit draws the mismatch of a MOS with 1/sqrt(W L), so a merged device
draws as its units would together. Each node that only capacitors and its
Rfloat tie touch is then taken out by the star-mesh transform: its capacitors
C_i to the nets i become C_i C_j / sum(C) between each pair of them, which
leaves the circuit seen from every other node exactly as it was. A pair that
held no capacitor before and gets less than 1 aF is left out, because such
couplings join nets that the solver kept apart and cost it more than the
whole reduction saves (the DAC's divider bars gave 72 of them, 0.55 aF at the
most). Every other line is copied unchanged.
"""

import re
import sys
from pathlib import Path

from .measure import MeasureError

NEGLIGIBLE_F = 1e-18
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
SIDES = {"d": ("ad", "pd"), "s": ("as", "ps")}


def number(text, where):
    match = VALUE.match(text)
    if not match:
        raise MeasureError(f"{where}: {text!r} is not a value")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


class Device:
    def __init__(self, line, where):
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if len(positional) != 6:
            raise MeasureError(f"{where}: a MOS needs four nodes and a model ({line!r})")
        self.name, self.drain, self.gate, self.source, self.bulk, self.model = positional
        self.parameters = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                self.parameters[key.lower()] = value
        for key in ("w", "l"):
            if key not in self.parameters:
                raise MeasureError(f"{where}: {self.name} has no {key}")
        self.where, self.line = where, line
        self.width = number(self.parameters["w"], where)
        self.fingers = int(number(self.parameters.get("ng", "1"), where))
        if self.width <= 0 or self.fingers < 1:
            raise MeasureError(f"{where}: {self.name} has no width")

    @property
    def shorted(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def key(self):
        """Devices that may be merged share this."""
        others = {name: value for name, value in self.parameters.items() if name not in {"w", "ng", *SIDES["d"], *SIDES["s"]}}
        return (self.model.lower(), self.gate, self.bulk, frozenset((self.drain, self.source)),
                round(self.width / self.fingers, 15), tuple(sorted(others.items())))

    def side(self, net):
        """The junction area and perimeter on `net`, as (area, perimeter)."""
        side = "d" if net == self.drain else "s"
        area, perimeter = SIDES[side]
        return (number(self.parameters.get(area, "0"), self.where), number(self.parameters.get(perimeter, "0"), self.where))


def merged_line(devices):
    first = devices[0]
    if len(devices) == 1:
        return first.line
    width = sum(device.width for device in devices)
    fingers = sum(device.fingers for device in devices)
    drain = [device.side(first.drain) for device in devices]
    source = [device.side(first.source) for device in devices]
    parameters = dict(first.parameters)
    parameters.update({"w": f"{width:.6g}", "ng": str(fingers),
                       "ad": f"{sum(area for area, _ in drain):.6g}", "pd": f"{sum(perimeter for _, perimeter in drain):.6g}",
                       "as": f"{sum(area for area, _ in source):.6g}", "ps": f"{sum(perimeter for _, perimeter in source):.6g}"})
    terms = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{first.name} {first.drain} {first.gate} {first.source} {first.bulk} {first.model} {terms}"


def capacitor(line, where):
    """(name, a, b, farads) of a capacitor line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "cC":
        return None
    if len(words) != 4:
        raise MeasureError(f"{where}: {line!r} is not a capacitor between two nets")
    return words[0], words[1], words[2], number(words[3], where)


def floating_nodes(lines, where):
    """Nodes held by an Rfloat tie and otherwise touched by capacitors alone."""
    tied, touched = set(), {}
    for index, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0].lower().startswith("rfloat"):
            tied.add(words[1])
            continue
        kind = "c" if capacitor(line, f"{where}:{index}") else "other"
        for node in [word for word in words[1:] if "=" not in word][:-1 if kind == "other" else 2]:
            touched.setdefault(node, set()).add(kind)
    return sorted(node for node in tied if touched.get(node) == {"c"})


def eliminate(lines, where="netlist"):
    """The lines with every floating capacitive node taken out by the star-mesh transform."""
    floating = floating_nodes(lines, where)
    kept, caps = [], []
    for index, line in enumerate(lines, 1):
        found = capacitor(line, f"{where}:{index}")
        words = line.split()
        if found:
            caps.append(found[1:])
        elif words and words[0].lower().startswith("rfloat") and words[1] in floating:
            continue
        else:
            kept.append(line)
    before = {tuple(sorted((a, b))) for a, b, _ in caps}
    for node in floating:
        star = [(b if a == node else a, farads) for a, b, farads in caps if node in (a, b) and a != b]
        caps = [(a, b, farads) for a, b, farads in caps if node not in (a, b)]
        total = sum(farads for _, farads in star)
        for first in range(len(star)):
            for second in range(first + 1, len(star)):
                (a, ca), (b, cb) = star[first], star[second]
                if a != b:
                    caps.append((a, b, ca * cb / total))
    merged = {}
    for a, b, farads in caps:
        if a != b:
            key = tuple(sorted((a, b)))
            merged[key] = merged.get(key, 0.0) + farads
    merged = {key: farads for key, farads in merged.items() if key in before or farads >= NEGLIGIBLE_F}
    ends = next((index for index in range(len(kept) - 1, -1, -1) if kept[index].lower().startswith(".ends")), len(kept))
    wires = [f"Cw{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(sorted(merged.items()))]
    return kept[:ends] + wires + kept[ends:], len(floating)


def merge(text, where="netlist"):
    """The reduced netlist (MOS merged, dummies and floating nodes out), and (devices in, devices out)."""
    lines = text.splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise MeasureError(f"{where}: continuation lines are not read here")
    groups, output, count = {}, [], 0
    for number_, line in enumerate(lines, 1):
        words = line.split()
        model = next((word for word in reversed(words) if "=" not in word), "") if words else ""
        if words and words[0][0] in "xXmM" and model.lower() in MOS:
            device = Device(line, f"{where}:{number_}")
            count += 1
            if device.shorted:
                continue
            key = device.key()
            if key not in groups:
                groups[key] = []
                output.append(key)
            groups[key].append(device)
        else:
            output.append(line)
    if not count:
        raise MeasureError(f"{where} holds no MOS")
    result = [merged_line(groups[item]) if isinstance(item, tuple) else item for item in output]
    result, _ = eliminate(result, where)
    return "\n".join(result) + "\n", (count, len(groups))


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m atavist.parallel EXTRACTED MERGED")
    source, target = Path(arguments[0]), Path(arguments[1])
    if not source.is_file():
        sys.exit(f"error: {source} is missing")
    try:
        text, (before, after) = merge(source.read_text(), str(source))
    except MeasureError as error:
        sys.exit(f"error: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* Written by python3 -m atavist.parallel from {source}: {before} MOS merged into {after}.\n"
                      + text)
    print(f"{target}: {before} MOS merged into {after}")


if __name__ == "__main__":
    main(sys.argv[1:])
