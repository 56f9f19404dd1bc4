# ----------------------------------------------------------------------------
# level_shifter_devices.py: kit PCells of the level shifter
# ----------------------------------------------------------------------------
# cell name          pcell     parameters
DEVICES = [
    ("shift_in_n",   "nmos",   dict(w="0.5u",  l="0.13u", ng="1")),   # xmi_n
    ("shift_in_p",   "pmos",   dict(w="1u",    l="0.13u", ng="1")),   # xmi_p
    ("shift_pull",   "nmosHV", dict(w="8u",    l="0.45u", ng="2")),   # xmn1, xmn2
    ("shift_load",   "pmosHV", dict(w="0.5u",  l="2u",    ng="1")),   # xmp1, xmp2
    ("shift_buf_n",  "nmosHV", dict(w="1u",    l="0.45u", ng="1")),   # xmy_n, xmyb_n
    ("shift_buf_p",  "pmosHV", dict(w="3u",    l="0.4u",  ng="1")),   # xmy_p, xmyb_p
    ("shift_ntap",   "ntap1",  dict(w="8u",    l="1u")),              # vddd and vdd rails, NBL.b to the next cell
    ("shift_ptap",   "ptap1",  dict(w="9.4u",  l="1u")),              # vss rail
]
