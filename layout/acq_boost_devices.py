# ----------------------------------------------------------------------------
# acq_boost_devices.py: kit PCells of the acquisition boost
# ----------------------------------------------------------------------------
# cell name            pcell     parameters
DEVICES = [
    ("boost_unit",       "nmosHV", dict(w="5u",   l="2u",    ng="1")),   # replica unit, end dummy
    ("boost_pair",       "nmosHV", dict(w="5u",   l="1u",    ng="1")),   # half of xm1 or xm2, end dummy
    ("boost_mirror",     "pmosHV", dict(w="4u",   l="4u",    ng="1")),   # xm3 to xm5, xmpd halves, xmpu, xmpn
    ("boost_sink",       "nmosHV", dict(w="2u",   l="4u",    ng="1")),   # xmnd, xmnu
    ("boost_buffer_n",   "nmosHV", dict(w="1u",   l="4u",    ng="1")),   # buffer NMOS
    ("boost_buffer_p",   "pmosHV", dict(w="1u",   l="4u",    ng="1")),   # buffer PMOS
    ("boost_switch_n",   "nmosHV", dict(w="1u",   l="0.45u", ng="1")),   # xe1 to xe4, xoh1, xoh2
    ("boost_switch_p",   "pmosHV", dict(w="1u",   l="0.4u",  ng="1")),   # xe5, xe6, xol1, xol2
    ("boost_output_n",   "nmosHV", dict(w="1u",   l="2u",    ng="1")),   # xsd
    ("boost_output_p",   "pmosHV", dict(w="1u",   l="2u",    ng="1")),   # xsu
    ("boost_rppd",       "rppd",   dict(w="0.5u", l="48u",   b="0")),    # half of a unit's 96 um, an eighth of Rd
    ("boost_ptap",       "ptap1",  dict(w="48u",  l="1u")),
    ("boost_ntap",       "ntap1",  dict(w="48u",  l="1u")),              # 1 um across for NBL.a
    ("boost_ntap_logic", "ntap1",  dict(w="32.5u", l="1u")),
]
