# ------------------------------------------------------------------------------
# wiring.py    extracted wiring capacitance of named nets
# ------------------------------------------------------------------------------
# Every capacitor of the netlist that touches a net counts once for it, to
# ground or to another net, since both load the node.

import os
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
COLLECTORS = ["c_ip", "c_in", "c_qp", "c_qn"]


def farads(text):
    match = VALUE.match(text)
    suffix = match.group(2).lower() if match else None
    if suffix is None or suffix.startswith("meg") or suffix[:1] not in SCALE:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[suffix[:1]]


def net_capacitance(lines, nets):
    total = {net: 0.0 for net in nets}
    touched = {net: 0 for net in nets}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor without a value")
        value = farads(fields[3])
        if value < 0:
            raise ValueError(f"line {number}: negative capacitance")
        for net in {fields[1], fields[2]}:
            if net in total:
                total[net] += value
                touched[net] += 1
    missing = [net for net in nets if touched[net] == 0]
    if missing:
        raise ValueError("no capacitor touches " + ", ".join(missing))
    return {net: total[net] * 1e15 for net in nets}


def arguments(argv):
    """(netlist, nets, figure name) from `wiring.py [NETLIST] [--nets A,B,...] [--name NAME]`."""
    path, nets, name = os.environ.get("SIGNOFF_NETLIST", ""), COLLECTORS, "collector"
    words = list(argv[1:])
    while words:
        word = words.pop(0)
        if word in ("--nets", "--name"):
            if not words or not words[0] or words[0].startswith("--"):
                raise ValueError(f"{word} needs a value")
            value = words.pop(0)
            if word == "--nets":
                nets = [net for net in value.lower().split(",") if net]
            else:
                name = value
        else:
            path = word
    return path, nets, name


def main(argv):
    try:
        path, nets, name = arguments(argv)
    except ValueError as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        return 1
    if not path or not os.path.isfile(path):
        print(f"wiring.py: no netlist at {path!r}", file=sys.stderr)
        return 1
    with open(path) as handle:
        try:
            figures = net_capacitance(handle.readlines(), nets)
        except ValueError as error:
            print(f"wiring.py: {error}", file=sys.stderr)
            return 1
    for net, value in figures.items():
        print(f"{net}_ff = {value:.3f}")
    print(f"{name}_max_ff = {max(figures.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
