# ----------------------------------------------------------------------------
# tia_half_devices.py: kit PCells of the transimpedance half
# ----------------------------------------------------------------------------
# cell name          pcell     parameters
DEVICES = [
    ("pmos_bias_1",  "pmosHV", dict(w="28u",  l="2u",    ng="1")),    # xm8
    ("pmos_bias_4",  "pmosHV", dict(w="112u", l="2u",    ng="4")),    # xm5
    ("pmos_bias_10", "pmosHV", dict(w="280u", l="2u",    ng="10")),   # xm7
    ("pmos_pair",    "pmosHV", dict(w="60u",  l="1u",    ng="3")),    # half of xm1 or xm2
    ("pmos_dummy",   "pmosHV", dict(w="20u",  l="1u",    ng="1")),    # pair end dummy
    ("nmos_mirror",  "nmosHV", dict(w="24u",  l="1u",    ng="6")),    # xm3 and xm4, ABBA, end dummies
    ("nmos_stage",   "nmosHV", dict(w="40u",  l="1u",    ng="10")),   # xm6, fingers of the mirror width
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
