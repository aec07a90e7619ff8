# ------------------------------------------------------------------------------
# pcells.py    kit PCell shapes for one drawn cell
# ------------------------------------------------------------------------------
# Run by `klayout -zz -rd cell=NAME -r` with KLAYOUT_PATH at the kit's klayout
# folder, so that the SG13_dev library is registered. Each row of
# layout/NAME.pcells (variant, PCell, key=value ...) is copied flat into its own
# cell of build/gds/NAME_pcells.gds, which layout/NAME.py places.

import os
import sys

import pya

CELL = globals().get("cell") or os.environ.get("AQ_CELL", "aq_core")
TABLE = f"layout/{CELL}.pcells"
OUTPUT = f"build/gds/{CELL}_pcells.gds"


def fail(message):
    # KLayout exits 0 on SystemExit with a message, so the code is given
    print(f"pcells.py: {message}", file=sys.stderr)
    sys.exit(1)


def variants(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) < 2 or any("=" not in word for word in words[2:]):
                fail(f"{path}:{number}: expected a variant, a PCell and key=value pairs")
            rows.append((words[0], words[1], dict(word.split("=", 1) for word in words[2:])))
    if not rows:
        fail(f"{path} lists no variant")
    return rows


if os.path.exists(OUTPUT):
    os.remove(OUTPUT)
if not os.path.isfile(TABLE):
    fail(f"no table {TABLE}")
VARIANTS = variants(TABLE)

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("SG13_dev library not found, check KLAYOUT_PATH")

layout = pya.Layout()
layout.dbu = 0.001

for name, pcell, parameters in VARIANTS:
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        fail(f"the kit has no PCell {pcell}")
    variant = layout.cell(layout.add_pcell_variant(library, declaration.id(), parameters))
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    if cell.bbox().empty():
        fail(f"{pcell} {parameters} drew nothing")

for cell in list(layout.each_cell()):
    if cell.name not in {name for name, _, _ in VARIANTS}:
        layout.delete_cell(cell.cell_index())

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
