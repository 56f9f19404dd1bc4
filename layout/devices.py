# ----------------------------------------------------------------------------
# devices.py: kit PCells of the transimpedance half
# ----------------------------------------------------------------------------
# Run as `klayout -zz -r layout/devices.py -rd out=FILE` with KLAYOUT_PATH on
# the kit's klayout folder, so that the SG13_dev library is loaded.
import pya

# ---------------------------------------------------------------- devices
# cell name          pcell     parameters
DEVICES = [
    ("pmos_bias_1",  "pmosHV", dict(w="28u",  l="2u",    ng="1")),    # xm8
    ("pmos_bias_4",  "pmosHV", dict(w="112u", l="2u",    ng="4")),    # xm5
    ("pmos_bias_10", "pmosHV", dict(w="280u", l="2u",    ng="10")),   # xm7
    ("pmos_pair",    "pmosHV", dict(w="60u",  l="1u",    ng="3")),    # half of xm1 or xm2
    ("pmos_dummy",   "pmosHV", dict(w="20u",  l="1u",    ng="1")),    # pair end dummy
    ("nmos_mirror",  "nmosHV", dict(w="16u",  l="1u",    ng="4")),    # xm3 and xm4, ABBA
    ("nmos_stage",   "nmosHV", dict(w="40u",  l="1u",    ng="4")),    # xm6
    ("nmos_switch",  "nmosHV", dict(w="60u",  l="0.45u", ng="6")),    # xs0 to xs3
    ("pmos_switch",  "pmosHV", dict(w="20u",  l="0.45u", ng="2")),    # xp0 to xp3
    ("nmos_sink",    "nmosHV", dict(w="10u",  l="2u",    ng="1")),    # xmk
    ("rppd_unit",    "rppd",   dict(w="2u",   l="12.9u", b="0")),    # Rf unit
    ("rppd_rz",      "rppd",   dict(w="1u",   l="13u",   b="0")),    # a third of xrz
    ("rppd_rs",      "rppd",   dict(w="1u",   l="24u",   b="0")),    # a quarter of xrs
    ("cmim_cc",      "cmim",   dict(w="27.7u", l="27.7u")),         # xcc
    ("cmim_cf",      "cmim",   dict(w="23u",  l="23u")),            # xcf
    ("ntap",         "ntap1",  dict(w="1u",   l="4u")),             # 1 um across for NBL.a
    ("ntap_row",     "ntap1",  dict(w="40u",  l="1u")),
    ("ptap",         "ptap1",  dict(w="1u",   l="4u")),
    ("ptap_opamp",   "ptap1",  dict(w="18u",  l="1u")),
    ("ptap_switch",  "ptap1",  dict(w="48u",  l="1u")),
]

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
