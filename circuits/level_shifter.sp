* ----------------------------------------------------------------------------
* level_shifter.sp: vddd to vdd level shifter with buffered outputs
* ----------------------------------------------------------------------------
.subckt level_shifter a y yb vddd vdd vss

* input inverter on vddd
xmi_n  ab a vss  vss  sg13_lv_nmos w=0.5u l=0.13u     ; minimum logic device, drives one HV gate
xmi_p  ab a vddd vddd sg13_lv_pmos w=1u   l=0.13u     ; 2 x NMOS width for a centred threshold

* pull-downs driven from vddd
* Sized at sf, -40 C and vdd 3.6 V, where the cell still switches with vddd
* down to 0.75 V.
xmn1   n1 a  vss vss sg13_hv_nmos w=8u l=0.45u ng=2   ; 300 uA at Vgs 1.08 V, slow and -40 C, 10 x the PMOS below
xmn2   n2 ab vss vss sg13_hv_nmos w=8u l=0.45u ng=2   ; matched to xmn1

* cross-coupled loads
xmp1   n1 n2 vdd vdd sg13_hv_pmos w=0.5u l=2u         ; weak on purpose, 32 uA at Vsg 3.6 V, fast and -40 C
xmp2   n2 n1 vdd vdd sg13_hv_pmos w=0.5u l=2u         ; matched to xmp1

* output buffers
xmy_n  y  n1 vss vss sg13_hv_nmos w=1u l=0.45u        ; 60 fF load (switch gate and wire) in under 1 ns
xmy_p  y  n1 vdd vdd sg13_hv_pmos w=3u l=0.4u         ; 3 x NMOS width for equal edges
xmyb_n yb n2 vss vss sg13_hv_nmos w=1u l=0.45u        ; matched to xmy_n
xmyb_p yb n2 vdd vdd sg13_hv_pmos w=3u l=0.4u         ; matched to xmy_p
.ends level_shifter
