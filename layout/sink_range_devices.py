# ----------------------------------------------------------------------------
# sink_range_devices.py: kit PCells of the high-ambient sink
# ----------------------------------------------------------------------------
# cell name          pcell     parameters
DEVICES = [
    ("range_switch", "nmosHV", dict(w="10u",  l="1u",    ng="2")),   # xsw
    ("range_sink",   "nmosHV", dict(w="40u",  l="1u",    ng="4")),   # xmk2
    ("range_rppd",   "rppd",   dict(w="1u",   l="24u",   b="0")),    # Rs2 unit and end dummies
    ("range_ptap",   "ptap1",  dict(w="29u",  l="1u")),              # substrate tie under the vss rail
]
