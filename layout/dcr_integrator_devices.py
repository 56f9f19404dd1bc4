# ----------------------------------------------------------------------------
# dcr_integrator_devices.py: kit PCells of the DC-restore integrator
# ----------------------------------------------------------------------------
# cell name          pcell     parameters
DEVICES = [
    ("pmos_bias",    "pmosHV", dict(w="22u",   l="8u", ng="11")),   # xmb and xmt
    ("pmos_pair",    "pmosHV", dict(w="8u",    l="4u", ng="1")),    # half of xm1 or xm2, dummy
    ("pmos_mirror",  "pmosHV", dict(w="16u",   l="8u", ng="2")),    # xm6 and xm7
    ("pmos_end",     "pmosHV", dict(w="8u",    l="8u", ng="1")),    # mirror end dummy
    ("pmos_switch",  "pmosHV", dict(w="1u",    l="1u", ng="1")),    # xm10
    ("nmos_mirror",  "nmosHV", dict(w="16u",   l="8u", ng="8")),    # half of xm3 or xm4, and xm5 or xm8
    ("nmos_end",     "nmosHV", dict(w="2u",    l="8u", ng="1")),    # mirror end dummy
    ("nmos_switch",  "nmosHV", dict(w="1u",    l="1u", ng="1")),    # xm9 and xm11
    ("cmim_unit",    "cmim",   dict(w="57.7u", l="57.7u")),         # a quarter of C_int
    ("ntap_row",     "ntap1",  dict(w="100u",  l="1u")),            # 1 um across for NBL.a
    ("ptap_row",     "ptap1",  dict(w="100u",  l="1u")),
]
