# ----------------------------------------------------------------------------
# devices.py: kit PCells of one drawn block
# ----------------------------------------------------------------------------
# Run as `klayout -zz -r layout/devices.py -rd block=NAME -rd out=FILE` from
# the project's root, with KLAYOUT_PATH on the kit's klayout folder so that
# the SG13_dev library is loaded.
import runpy

import pya

# ---------------------------------------------------------------- devices
# The block's table is layout/BLOCK_devices.py, a list DEVICES of
# (cell name, PCell, parameters).
DEVICES = runpy.run_path(f"layout/{block}_devices.py")["DEVICES"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

# one PCell at a time, each flattened into a plain cell of its own name
for name, pcell, params in DEVICES:
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"no PCell {pcell} in SG13_dev")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    box = cell.dbbox()
    print(f"{name:14s} {box.left:8.3f} {box.bottom:8.3f} {box.right:8.3f} {box.top:8.3f}")

options = pya.SaveLayoutOptions()
options.clear_cells()
for name, _, _ in DEVICES:
    options.add_cell(layout.cell(name).cell_index())
layout.write(out, options)
