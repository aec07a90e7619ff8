# ------------------------------------------------------------------------------
# pcells.py    kit PCell shapes for the drawn core
# ------------------------------------------------------------------------------
# Run by `klayout -zz -r` with KLAYOUT_PATH at the kit's klayout folder, so that
# the SG13_dev library is registered. Each variant is copied flat into its own
# cell of build/gds/aq_pcells.gds, which layout/aq_core.py places.

import os
import pya

OUTPUT = os.environ.get("AQ_PCELLS", "build/gds/aq_pcells.gds")

VARIANTS = [
    ("rppd_unit", "rppd",   {"w": "0.5u", "l": "46.9u", "b": "0"}),
    ("pmos_w16",  "pmosHV", {"w": "16u", "l": "0.45u", "ng": "1"}),
    ("pmos_w8",   "pmosHV", {"w": "8u",  "l": "0.45u", "ng": "1"}),
    ("pmos_w4",   "pmosHV", {"w": "4u",  "l": "0.45u", "ng": "1"}),
    ("pmos_w2",   "pmosHV", {"w": "2u",  "l": "0.45u", "ng": "1"}),
    ("ntap",      "ntap1",  {"w": "1u",  "l": "1u"}),
    ("ptap",      "ptap1",  {"w": "1u",  "l": "1u"}),
]

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells.py: SG13_dev library not found, check KLAYOUT_PATH")

layout = pya.Layout()
layout.dbu = 0.001

for name, pcell, parameters in VARIANTS:
    declaration = library.layout().pcell_declaration(pcell)
    variant = layout.cell(layout.add_pcell_variant(library, declaration.id(), parameters))
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    if cell.bbox().empty():
        raise SystemExit(f"pcells.py: {pcell} {parameters} drew nothing")

for cell in list(layout.each_cell()):
    if cell.name not in {name for name, _, _ in VARIANTS}:
        layout.delete_cell(cell.cell_index())

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
