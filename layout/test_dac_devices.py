# ----------------------------------------------------------------------------
# test_dac_devices.py: kit PCells of the test DAC
# ----------------------------------------------------------------------------
# cell name          pcell     parameters
DEVICES = [
    ("dac_pair",       "pmosHV", dict(w="2u",     l="100u", ng="2")),    # dummy and unit source
    ("dac_cascode",    "pmosHV", dict(w="1u",     l="4u",   ng="1")),    # unit cascode
    ("dac_clamp",      "nmosHV", dict(w="1u",     l="1u",   ng="1")),    # one unit clamp
    ("dac_clamp_pair", "nmosHV", dict(w="2u",     l="1u",   ng="2")),    # two unit clamps on one vdd drain
    ("dac_stack_c1",   "pmosHV", dict(w="31u",    l="10u",  ng="31")),   # half of xmc1
    ("dac_stack_c2",   "pmosHV", dict(w="62u",    l="4u",   ng="62")),   # xmc2
    ("dac_switch",     "pmosHV", dict(w="2u",     l="0.45u", ng="1")),   # bit switch
    ("dac_switch_out", "pmosHV", dict(w="4u",     l="0.45u", ng="2")),   # enable and select switch
    ("dac_dump",       "nmosHV", dict(w="4u",     l="1u",   ng="2")),    # xdd1 or xdd2
    ("dac_ntap_half",  "ntap1",  dict(w="203.44u", l="1u")),             # well tie row of one half
    ("dac_ptap_spine", "ptap1",  dict(w="11.5u",  l="1u")),              # substrate tie in the spine
    ("dac_ptap_dump",  "ptap1",  dict(w="1u",     l="2u")),
]
