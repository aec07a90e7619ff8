# ------------------------------------------------------------------------------
# core_devices.py    switch device names of aq_core in a netlist
# ------------------------------------------------------------------------------
"""Extraction renames the switches of aq_core (xq_i_pp_a becomes X76), since
four parallel instances share their nets and no match can tell them apart.
Probes of switch currents are therefore written from whichever netlist is
simulated, schematic or extracted, and every switch must be found. The same
holds for the self-heating nodes of every drawn npn13G2, whose operating-point
hints are written from the drawn cells' netlists.

`python3 -m atavist.core_devices NETLIST FOLDER [NETLIST ...]` writes the
probe includes of the benches into FOLDER from the core's netlist, and the
hints from it and the other drawn cells' netlists.
"""

import sys
from pathlib import Path

from .measure import MeasureError
from .stress import statements

CELL = "aq_core"
CHANNELS = ("i", "q")

# (collector, base, emitter) of each switch of a quad, by role
ROLES = {"pp": ("c_{ch}p", "b_{ch}p", "e_{ch}p"), "pn": ("c_{ch}n", "b_{ch}n", "e_{ch}p"),
         "np": ("c_{ch}p", "b_{ch}n", "e_{ch}n"), "nn": ("c_{ch}n", "b_{ch}p", "e_{ch}n")}
INSTANCES = 4

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def npn_devices(path, cell=CELL):
    """[(instance, collector, base, emitter)] of every npn13G2 in the subcircuit `cell`."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found, inside, seen = [], False, False
    for line in statements(path.read_text()):
        words = [word for word in line.split() if "=" not in word]
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"{path}: a .subckt line without a name")
            inside = words[1] == cell
            seen |= inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and words[-1] == "npn13g2":
            if len(words) != 6:
                raise MeasureError(f"{path}: {line!r} is not an npn13G2 with four nodes")
            found.append((words[0], *words[1:4]))
    if not seen:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    return found


def switches(path, cell=CELL):
    """{(channel, role): [instance, ...]} of the 32 quad switches, each role holding four instances."""
    devices = npn_devices(path, cell)
    table = {}
    for channel in CHANNELS:
        for role, pattern in ROLES.items():
            nets = tuple(net.format(ch=channel) for net in pattern)
            names = [name for name, *terminals in devices if tuple(terminals) == nets]
            if len(names) != INSTANCES:
                raise MeasureError(f"{path}: {len(names)} switches on {'/'.join(nets)}, {INSTANCES} expected")
            table[(channel, role)] = names
    return table


# ------------------------------------------------------------------------------
# Probe includes
# ------------------------------------------------------------------------------

def probe(prefix, instance, quantity):
    return f"@q.{prefix}.{instance}.qnpn13g2[{quantity}]"


def emitter_lines(table, prefix):
    """A save line for every switch's emitter current, and the current out of each emitter node."""
    saves = [probe(prefix, name, "ie") for names in table.values() for name in names]
    sums = []
    for channel in CHANNELS:
        for side, roles in (("p", ("pp", "pn")), ("n", ("np", "nn"))):
            terms = [probe(prefix, name, "ie") for role in roles for name in table[(channel, role)]]
            sums.append(f"let ie_{channel}{side} = -({' + '.join(terms)})")
    return ["save " + " ".join(saves)], sums


def role_lines(table, prefix):
    """Saves of one instance of each switch role, a V_BE vector named after each role, and its temperature.

    The temperature is the device's own, without the rise of its self-heating
    node, because an inner node of a drawn cell cannot be probed by name.
    """
    first = {key: names[0] for key, names in table.items()}
    reference = first[(CHANNELS[0], "pp")]
    saves = ["save " + " ".join(probe(prefix, name, "vbe") for name in first.values())
             + f" {probe(prefix, reference, 'temp')}"]
    lets = [f"let vbe_{channel}_{role} = {probe(prefix, name, 'vbe')}" for (channel, role), name in first.items()]
    lets.append(f"let switch_celsius = {probe(prefix, reference, 'temp')}")
    return saves, lets


HEADER = """\
* ------------------------------------------------------------------------------
* {name}    {what}
* ------------------------------------------------------------------------------
* Written by python3 -m atavist.core_devices from {netlist}.
"""

# (file stem, what it holds, lines) for the macro as xdut and the bare core as xcore
INCLUDES = (("macro_ie", "switch emitter currents of the macro", emitter_lines, "xdut.xcore"),
            ("core_ie", "switch emitter currents of the bare core", emitter_lines, "xcore"),
            ("core_vbe", "one V_BE of each switch of the bare core", role_lines, "xcore"))


# instances of each drawn cell that holds npn13G2, in the decks built from blocks
PLACES = {"aq_core": ("xcore",), "aq_tia": ("xtia_i", "xtia_q"), "aq_buffer": ("xbuf_i", "xbuf_q")}


def nodeset_lines(netlists, prefix=""):
    """.nodeset lines holding every npn13G2 self-heating node of the drawn cells at 5 K.

    netlists maps a cell to the netlist that holds it, and prefix is the
    macro's instance path ("xdut." in the macro decks). The kit's node t holds
    the temperature rise, and Newton from 0 K does not converge at the slow and
    hot corners.
    """
    names = []
    for cell, netlist in netlists.items():
        if cell not in PLACES:
            raise MeasureError(f"{cell} is not a drawn cell with npn13G2")
        devices = npn_devices(netlist, cell)
        if not devices:
            raise MeasureError(f"{netlist} holds no npn13G2 in {cell}")
        names += [f"v({prefix}{place}.{device[0]}.t)=5" for place in PLACES[cell] for device in devices]
    return [".nodeset " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]


def cell_of(netlist):
    """The drawn cell that an extracted netlist holds, by its file name."""
    cell = Path(netlist).stem
    if cell not in PLACES:
        raise MeasureError(f"{netlist} is not the netlist of a drawn cell with npn13G2")
    return cell


def write(netlist, folder, others=()):
    table = switches(netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stem, what, lines_of, prefix in INCLUDES:
        saves, lets = lines_of(table, prefix)
        for part, lines in (("save", saves), ("let", lets)):
            path = folder / f"{stem}_{part}.inc"
            path.write_text(HEADER.format(name=path.name, what=what, netlist=netlist) + "\n".join(lines) + "\n")
    netlists = {CELL: netlist, **{cell_of(other): other for other in others}}
    sources = ", ".join(str(value) for value in netlists.values())
    for stem, prefix in (("block", ""), ("macro", "xdut.")):
        path = folder / f"{stem}_npn_nodesets.inc"
        path.write_text(HEADER.format(name=path.name, what="self-heating hints of the drawn npn13G2", netlist=sources)
                        + "\n".join(nodeset_lines(netlists, prefix)) + "\n")


def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: python3 -m atavist.core_devices NETLIST FOLDER [NETLIST ...]")
    try:
        write(arguments[0], arguments[1], arguments[2:])
    except MeasureError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
