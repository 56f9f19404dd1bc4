# ----------------------------------------------------------------------------
# output_stage_devices.py: kit PCells of the output stage
# ----------------------------------------------------------------------------
# cell name               pcell     parameters
DEVICES = [
    ("outstage_pair_a",     "pmosHV", dict(w="400u", l="0.4u", ng="20")),   # half of xmina
    ("outstage_pair_b",     "pmosHV", dict(w="800u", l="0.4u", ng="40")),   # xminb
    ("outstage_pair_dummy", "pmosHV", dict(w="20u",  l="0.4u", ng="1")),    # pair end dummy
    ("outstage_tail",       "pmosHV", dict(w="616u", l="2u",   ng="22")),   # xmtaila, xmtailb, xmbias
    ("outstage_tail_dummy", "pmosHV", dict(w="28u",  l="2u",   ng="1")),    # tail end dummy
    ("outstage_rppd",       "rppd",   dict(w="2u",   l="9.4u", b="0")),     # RL and 2Rs unit
    ("outstage_ntap",       "ntap1",  dict(w="1u",   l="4u")),              # 1 um across for NBL.a
    ("outstage_ntap_pair",  "ntap1",  dict(w="1u",   l="20u")),
    ("outstage_ntap_row",   "ntap1",  dict(w="63.62u", l="1u")),
    ("outstage_ptap",       "ptap1",  dict(w="76u",  l="1u")),
]
