* ----------------------------------------------------------------------------
* tia_half.sp: transimpedance half with trimmed feedback and sink
* ----------------------------------------------------------------------------
.subckt tia_half in out vref gate t3 t2 t1 t0 tb3 tb2 tb1 tb0 ibias vdd vss

* bias from ib_tia (10 uA pulled out of ibias)
xm8  ibias ibias vdd vdd sg13_hv_pmos w=28u l=2u     ; diode, gm/ID 8, ID/W 0.36 uA/um at L = 2 um
xm5  tail  ibias vdd vdd sg13_hv_pmos w=112u l=2u ng=4 ; tail 40 uA, 4 x diode
xm7  out   ibias vdd vdd sg13_hv_pmos w=280u l=2u ng=10 ; second-stage load 100 uA, 10 x diode

* input pair, bulk on the common source to drop body effect
xm1  d1 in   tail tail sg13_hv_pmos w=120u l=1u ng=6  ; gm/ID 14, ID/W 0.17 uA/um at L = 1 um, gm 0.28 mS
xm2  d2 vref tail tail sg13_hv_pmos w=120u l=1u ng=6  ; matched to xm1

* mirror load
xm3  d1 d1 vss vss sg13_hv_nmos w=8u l=1u ng=2        ; gm/ID 8, ID/W 2.7 uA/um at L = 1 um
xm4  d2 d1 vss vss sg13_hv_nmos w=8u l=1u ng=2        ; matched to xm3
xmd  d1 vss vss vss sg13_hv_nmos w=8u l=1u ng=2       ; the mirror's two end fingers, off, so xm3 sits at no diffusion end

* second stage
xm6  out d2 vss vss sg13_hv_nmos w=40u l=1u ng=10     ; 5 x xm4 in its 4 um fingers for zero systematic offset, gm 0.8 mS, p2 near 80 MHz

* Miller compensation with nulling resistor
xcc  cc  out cap_cmim w=27.7u l=27.7u                 ; 1.15 pF, GBW = gm1 / (2 pi Cc) near 38 MHz
xrz  d2  cc  vss rppd w=1u l=39u                      ; 10 kOhm, left-half-plane zero near 15 MHz adds phase at the loop crossing, hot with bcs passives

* feedback capacitor
xcf  out in cap_cmim w=23u l=23u                      ; 0.8 pF, Butterworth with Cin 5.3 pF

* feedback resistor, 52 base units and binary segments of one 1.7 kOhm strip
xrf1  out  f1  vss rppd w=2u l=12.9u
xrf2  f1   f2  vss rppd w=2u l=12.9u
xrf3  f2   f3  vss rppd w=2u l=12.9u
xrf4  f3   f4  vss rppd w=2u l=12.9u
xrf5  f4   f5  vss rppd w=2u l=12.9u
xrf6  f5   f6  vss rppd w=2u l=12.9u
xrf7  f6   f7  vss rppd w=2u l=12.9u
xrf8  f7   f8  vss rppd w=2u l=12.9u
xrf9  f8   f9  vss rppd w=2u l=12.9u
xrf10 f9   f10 vss rppd w=2u l=12.9u
xrf11 f10  f11 vss rppd w=2u l=12.9u
xrf12 f11  f12 vss rppd w=2u l=12.9u
xrf13 f12  f13 vss rppd w=2u l=12.9u
xrf14 f13  f14 vss rppd w=2u l=12.9u
xrf15 f14  f15 vss rppd w=2u l=12.9u
xrf16 f15  f16 vss rppd w=2u l=12.9u
xrf17 f16  f17 vss rppd w=2u l=12.9u
xrf18 f17  f18 vss rppd w=2u l=12.9u
xrf19 f18  f19 vss rppd w=2u l=12.9u
xrf20 f19  f20 vss rppd w=2u l=12.9u
xrf21 f20  f21 vss rppd w=2u l=12.9u
xrf22 f21  f22 vss rppd w=2u l=12.9u
xrf23 f22  f23 vss rppd w=2u l=12.9u
xrf24 f23  f24 vss rppd w=2u l=12.9u
xrf25 f24  f25 vss rppd w=2u l=12.9u
xrf26 f25  f26 vss rppd w=2u l=12.9u
xrf27 f26  f27 vss rppd w=2u l=12.9u
xrf28 f27  f28 vss rppd w=2u l=12.9u
xrf29 f28  f29 vss rppd w=2u l=12.9u
xrf30 f29  f30 vss rppd w=2u l=12.9u
xrf31 f30  f31 vss rppd w=2u l=12.9u
xrf32 f31  f32 vss rppd w=2u l=12.9u
xrf33 f32  f33 vss rppd w=2u l=12.9u
xrf34 f33  f34 vss rppd w=2u l=12.9u
xrf35 f34  f35 vss rppd w=2u l=12.9u
xrf36 f35  f36 vss rppd w=2u l=12.9u
xrf37 f36  f37 vss rppd w=2u l=12.9u
xrf38 f37  f38 vss rppd w=2u l=12.9u
xrf39 f38  f39 vss rppd w=2u l=12.9u
xrf40 f39  f40 vss rppd w=2u l=12.9u
xrf41 f40  f41 vss rppd w=2u l=12.9u
xrf42 f41  f42 vss rppd w=2u l=12.9u
xrf43 f42  f43 vss rppd w=2u l=12.9u
xrf44 f43  f44 vss rppd w=2u l=12.9u
xrf45 f44  f45 vss rppd w=2u l=12.9u
xrf46 f45  f46 vss rppd w=2u l=12.9u
xrf47 f46  f47 vss rppd w=2u l=12.9u
xrf48 f47  f48 vss rppd w=2u l=12.9u
xrf49 f48  f49 vss rppd w=2u l=12.9u
xrf50 f49  f50 vss rppd w=2u l=12.9u
xrf51 f50  f51 vss rppd w=2u l=12.9u
xrf52 f51  s3  vss rppd w=2u l=12.9u

* trim segments, 8, 4, 2 and 1 units, each shorted while its bit is 0
xr3a  s3   s3a vss rppd w=2u l=12.9u
xr3b  s3a  s3b vss rppd w=2u l=12.9u
xr3c  s3b  s3c vss rppd w=2u l=12.9u
xr3d  s3c  s3d vss rppd w=2u l=12.9u
xr3e  s3d  s3e vss rppd w=2u l=12.9u
xr3f  s3e  s3f vss rppd w=2u l=12.9u
xr3g  s3f  s3g vss rppd w=2u l=12.9u
xr3h  s3g  s2  vss rppd w=2u l=12.9u
xr2a  s2   s2a vss rppd w=2u l=12.9u
xr2b  s2a  s2b vss rppd w=2u l=12.9u
xr2c  s2b  s2c vss rppd w=2u l=12.9u
xr2d  s2c  s1  vss rppd w=2u l=12.9u
xr1a  s1   s1a vss rppd w=2u l=12.9u
xr1b  s1a  s0  vss rppd w=2u l=12.9u
xr0a  s0   in  vss rppd w=2u l=12.9u

* trim switches, Ron under 50 Ohm at Vgs 1.7 V
xs3  s3 tb3 s2 vss sg13_hv_nmos w=60u l=0.45u ng=6
xs2  s2 tb2 s1 vss sg13_hv_nmos w=60u l=0.45u ng=6
xs1  s1 tb1 s0 vss sg13_hv_nmos w=60u l=0.45u ng=6
xs0  s0 tb0 in vss sg13_hv_nmos w=60u l=0.45u ng=6
xp3  s3 t3 s2 vdd sg13_hv_pmos w=20u l=0.45u ng=2    ; parallel PMOS, holds Ron at 3.0 V and ss
xp2  s2 t2 s1 vdd sg13_hv_pmos w=20u l=0.45u ng=2
xp1  s1 t1 s0 vdd sg13_hv_pmos w=20u l=0.45u ng=2
xp0  s0 t0 in vdd sg13_hv_pmos w=20u l=0.45u ng=2

* ambient sink with source degeneration
xmk  in gate ks vss sg13_hv_nmos w=10u l=2u           ; 1 to 21 uA, gm/ID 18 at the 1 uA pedestal, Vdsat 0.25 V at 21 uA
xrs  ks vss  vss rppd w=1u l=96u                      ; Rs 25 kOhm, Gm = gm / (1 + gm Rs)
.ends tia_half
