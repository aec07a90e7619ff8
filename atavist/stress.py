# ------------------------------------------------------------------------------
# stress.py    device stress probes of the whole macro
# ------------------------------------------------------------------------------
"""Writes the control lines that find the highest V_CE of any npn13G2 and the
highest voltage across any two terminals of any sg13_hv MOS in the macro.

`python3 -m atavist.stress` rewrites the generated block of benches/p1db.sp
from the circuits; `--check` fails where that block is out of date.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "* begin generated stress probes (python3 -m atavist.stress)"
END = "* end generated stress probes"
NPN = {"npn13g2"}
MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}


def statements(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(paths):
    """{name: (ports, [(instance, nodes, master)])} of every .subckt in the files."""
    found = {}
    for path in paths:
        current = None
        for line in statements(Path(path).read_text()):
            words = [word for word in line.split() if "=" not in word]
            if words[0] == ".subckt":
                current = words[1]
                found[current] = (words[2:], [])
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                found[current][1].append((words[0], words[1:-1], words[-1]))
    return found


def flatten(cells, top, nets, prefix="xdut"):
    """(kind, instance path, nodes) for every npn13G2 and hv MOS below `top`, with ngspice node names."""
    ports, instances = cells[top]
    mapping = dict(zip(ports, nets))

    def name(node):
        return mapping.get(node, f"{prefix}.{node}")

    for instance, nodes, master in instances:
        outer = [name(node) for node in nodes]
        if master in NPN or master in MOS:
            yield master, f"{prefix}.{instance}", outer
        elif master in cells:
            yield from flatten(cells, master, outer, f"{prefix}.{instance}")


def voltage(node):
    return "0" if node in ("0", "vss", "gnd") else f"v({node})"


def difference(high, low):
    if voltage(low) == "0":
        return voltage(high)
    if voltage(high) == "0":
        return f"-{voltage(low)}"
    return f"{voltage(high)} - {voltage(low)}"


def probe_lines(cells, top, nets):
    lines = ["let vce_max = -10", "let mos_vmax = 0"]
    for master, path, nodes in flatten(cells, top, nets):
        if master in NPN:
            collector, _, emitter = nodes[:3]
            expressions = [("vce_max", f"vecmax({difference(collector, emitter)})")]
        else:
            pairs = [(nodes[a], nodes[b]) for a in range(4) for b in range(a + 1, 4) if nodes[a] != nodes[b]]
            expressions = [("mos_vmax", f"vecmax(abs({difference(high, low)}))") for high, low in pairs]
        lines.append(f"* {path}")
        for target, expression in expressions:
            lines += [f"let stress = {expression}", f"if stress > {target}", f"  let {target} = stress", "end"]
    return lines


def macro_nets(fixture):
    """The bench nets on the macro's ports, from the xdut line of the fixture."""
    for line in statements(Path(fixture).read_text()):
        words = line.split()
        if words[0] == "xdut":
            return words[1:-1]
    raise SystemExit(f"{fixture} has no xdut instance")


def block(root=ROOT):
    cells = subcircuits(sorted((root / "circuits").glob("*.sp")))
    nets = macro_nets(root / "benches/macro_fixture.sp")
    return [BEGIN] + probe_lines(cells, "atavist_quad", nets) + [END]


def replace(text, lines):
    pattern = re.compile(rf"^{re.escape(BEGIN)}$.*?^{re.escape(END)}$", re.S | re.M)
    if not pattern.search(text):
        raise SystemExit("the deck has no generated stress block to replace")
    return pattern.sub(lambda match: "\n".join(lines), text)


def main(arguments):
    deck = ROOT / "benches/p1db.sp"
    text = deck.read_text()
    updated = replace(text, block())
    if "--check" in arguments:
        if updated != text:
            sys.exit("benches/p1db.sp: the stress probes are out of date; run python3 -m atavist.stress")
        return
    deck.write_text(updated)


if __name__ == "__main__":
    main(sys.argv[1:])
