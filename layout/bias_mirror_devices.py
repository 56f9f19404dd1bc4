# ----------------------------------------------------------------------------
# bias_mirror_devices.py: kit PCells of the bias mirror
# ----------------------------------------------------------------------------
# cell name            pcell     parameters
DEVICES = [
    ("bias_prec_7",      "nmosHV", dict(w="84u",  l="8u",  ng="7")),    # xmref units beside the DAC outputs
    ("bias_prec_9",      "nmosHV", dict(w="108u", l="8u",  ng="9")),    # xmref units beside xmfeed
    ("bias_prec_5",      "nmosHV", dict(w="60u",  l="8u",  ng="5")),    # xmdcas, half of xmfeed
    ("bias_prec_4",      "nmosHV", dict(w="48u",  l="8u",  ng="4")),    # xmdac
    ("bias_prec_1",      "nmosHV", dict(w="12u",  l="8u",  ng="1")),    # end dummy
    ("bias_pcas_25",     "nmosHV", dict(w="100u", l="2u",  ng="25")),   # half of xmcref
    ("bias_pcas_10",     "nmosHV", dict(w="40u",  l="2u",  ng="10")),   # xmcfeed
    ("bias_pcas_5",      "nmosHV", dict(w="20u",  l="2u",  ng="5")),    # xmcdcas
    ("bias_pcas_4",      "nmosHV", dict(w="16u",  l="2u",  ng="4")),    # xmcdac
    ("bias_scas_20",     "nmosHV", dict(w="80u",  l="1u",  ng="20")),   # xmcout
    ("bias_scas_10",     "nmosHV", dict(w="40u",  l="1u",  ng="10")),   # xmctia1, xmctia2
    ("bias_scas_4",      "nmosHV", dict(w="16u",  l="1u",  ng="4")),    # xmscref
    ("bias_scas_1",      "nmosHV", dict(w="4u",   l="1u",  ng="1")),    # xmcdcr1, xmcdcr2
    ("bias_short_20",    "nmosHV", dict(w="80u",  l="4u",  ng="20")),   # xmout
    ("bias_short_10",    "nmosHV", dict(w="40u",  l="4u",  ng="10")),   # xmtia1, xmtia2
    ("bias_short_4",     "nmosHV", dict(w="16u",  l="4u",  ng="4")),    # xmsref
    ("bias_short_1",     "nmosHV", dict(w="4u",   l="4u",  ng="1")),    # xmdcr1, xmdcr2
    ("bias_clamp",       "nmosHV", dict(w="1u",   l="8u",  ng="1")),    # xmclamp
    ("bias_replica",     "nmosHV", dict(w="10u",  l="2u",  ng="1")),    # xmrep, as the tia_half sink
    ("bias_pmos_5",      "pmosHV", dict(w="60u",  l="8u",  ng="5")),    # half of xmpref
    ("bias_pmos_2",      "pmosHV", dict(w="24u",  l="8u",  ng="2")),    # xmpin, half of xmpslave
    ("bias_pmos_1",      "pmosHV", dict(w="12u",  l="8u",  ng="1")),    # xmprep
    ("bias_r_prec",      "rppd",   dict(w="1u",   l="42.575u", b="0")), # xrdac, xrdcas, xrfeed unit
    ("bias_r_ref",       "rppd",   dict(w="4u",   l="41.52u",  b="0")), # a 13th of xrref
    ("bias_r_short",     "rppd",   dict(w="1u",   l="19.2u",   b="0")), # short-channel unit, xrrep
    ("bias_r_cas",       "rppd",   dict(w="1u",   l="19.4u",   b="0")), # a fifth of xrcas
    ("bias_r_vref",      "rppd",   dict(w="2u",   l="38.5u",   b="0")), # half a vref string unit
    ("bias_cmim_2p",     "cmim",   dict(w="36.5u", l="36.5u")),         # xcref, xcdcr
    ("bias_cmim_4p",     "cmim",   dict(w="52u",  l="52u")),            # xcrep
    ("bias_ptap_rail",   "ptap1",  dict(w="294u", l="1u")),
    ("bias_ptap_mirror", "ptap1",  dict(w="214u", l="1u")),
    ("bias_ntap_row",    "ntap1",  dict(w="146u", l="1u")),             # 1 um across for NBL.a
]
