* ----------------------------------------------------------------------------
* test_dac.sp: 5-bit current-steering DAC for the test inputs
* ----------------------------------------------------------------------------
.subckt test_dac code4 code3 code2 code1 code0 codeb4 codeb3 codeb2 codeb1 codeb0
+ sel selb en enb outa outb ib vcas vdd vss

* ---------------------------------------------------------------- reference
xmr   xr   ib   vdd vdd sg13_hv_pmos w=50u l=100u ng=50 ; 50 unit fingers share the 0.8 uA of ib_dac, 16 nA each
xcr   ib   vcas xr  vdd sg13_hv_pmos w=50u l=4u ng=50   ; 50 unit cascodes, so xr matches the unit source nodes

* ---------------------------------------------------------------- cascode bias
* bias_mirror sinks 1 uA out of vcas through this stack, so vcas sits one Vsg
* of xmc1 plus one cascode Vsg below vdd. The reference and every unit source
* device then work at Vsd = Vsg(xmc1), 0.66 to 0.84 V over corners against a
* Vdsat of 0.21 to 0.30 V. The stack runs at the unit current density.
xmc1  c1   c1   vdd vdd sg13_hv_pmos w=1u l=10u m=62    ; gm/ID 14, Vsg 0.73 V, ID/W 0.02 uA/um from the L = 8 um table scaled to L = 10 um
xmc2  vcas vcas c1  vdd sg13_hv_pmos w=1u l=4u m=62     ; 62 copies of the unit cascode at the unit density

* ---------------------------------------------------------------- unit sources
* Each unit is a long source (xu), a cascode (xc) and a clamp (xk). While
* ib_dac comes down after power-up, xu and xc are both off, and the charge
* that xu's channel takes as it turns on is drawn from the node between
* them, which then had no path and fell to -2.6 V (failure note 23). The
* clamp, an NMOS from vdd with its gate on vcas, holds that node within
* one threshold of vcas. In operation the node sits one Vsg of xc above
* vcas, so the clamp sees Vgs = -Vsg(xc), -0.6 V or less, and its leakage
* stays at fA against the 16 nA unit.
* bit 4, 16 units
xu4_0  x4_0  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_0  d4    vcas x4_0  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_0  vdd   vcas x4_0  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_1  x4_1  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_1  d4    vcas x4_1  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_1  vdd   vcas x4_1  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_2  x4_2  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_2  d4    vcas x4_2  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_2  vdd   vcas x4_2  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_3  x4_3  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_3  d4    vcas x4_3  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_3  vdd   vcas x4_3  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_4  x4_4  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_4  d4    vcas x4_4  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_4  vdd   vcas x4_4  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_5  x4_5  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_5  d4    vcas x4_5  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_5  vdd   vcas x4_5  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_6  x4_6  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_6  d4    vcas x4_6  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_6  vdd   vcas x4_6  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_7  x4_7  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_7  d4    vcas x4_7  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_7  vdd   vcas x4_7  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_8  x4_8  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_8  d4    vcas x4_8  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_8  vdd   vcas x4_8  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_9  x4_9  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_9  d4    vcas x4_9  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_9  vdd   vcas x4_9  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_10 x4_10 ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_10 d4    vcas x4_10 vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_10 vdd   vcas x4_10 vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_11 x4_11 ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_11 d4    vcas x4_11 vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_11 vdd   vcas x4_11 vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_12 x4_12 ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_12 d4    vcas x4_12 vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_12 vdd   vcas x4_12 vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_13 x4_13 ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_13 d4    vcas x4_13 vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_13 vdd   vcas x4_13 vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_14 x4_14 ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_14 d4    vcas x4_14 vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_14 vdd   vcas x4_14 vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu4_15 x4_15 ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc4_15 d4    vcas x4_15 vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk4_15 vdd   vcas x4_15 vss sg13_hv_nmos w=1u l=1u   ; unit clamp
* bit 3, 8 units
xu3_0  x3_0  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc3_0  d3    vcas x3_0  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk3_0  vdd   vcas x3_0  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu3_1  x3_1  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc3_1  d3    vcas x3_1  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk3_1  vdd   vcas x3_1  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu3_2  x3_2  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc3_2  d3    vcas x3_2  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk3_2  vdd   vcas x3_2  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu3_3  x3_3  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc3_3  d3    vcas x3_3  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk3_3  vdd   vcas x3_3  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu3_4  x3_4  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc3_4  d3    vcas x3_4  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk3_4  vdd   vcas x3_4  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu3_5  x3_5  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc3_5  d3    vcas x3_5  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk3_5  vdd   vcas x3_5  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu3_6  x3_6  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc3_6  d3    vcas x3_6  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk3_6  vdd   vcas x3_6  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu3_7  x3_7  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc3_7  d3    vcas x3_7  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk3_7  vdd   vcas x3_7  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
* bit 2, 4 units
xu2_0  x2_0  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc2_0  d2    vcas x2_0  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk2_0  vdd   vcas x2_0  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu2_1  x2_1  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc2_1  d2    vcas x2_1  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk2_1  vdd   vcas x2_1  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu2_2  x2_2  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc2_2  d2    vcas x2_2  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk2_2  vdd   vcas x2_2  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu2_3  x2_3  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc2_3  d2    vcas x2_3  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk2_3  vdd   vcas x2_3  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
* bit 1, 2 units
xu1_0  x1_0  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc1_0  d1    vcas x1_0  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk1_0  vdd   vcas x1_0  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
xu1_1  x1_1  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; unit source
xc1_1  d1    vcas x1_1  vdd sg13_hv_pmos w=1u l=4u   ; unit cascode
xk1_1  vdd   vcas x1_1  vss sg13_hv_nmos w=1u l=1u   ; unit clamp
* bit 0, 1 unit
xu0_0  x0_0  ib   vdd   vdd sg13_hv_pmos w=1u l=100u ; gm/ID 5.5, ID/W 0.2 uA/um from the L = 8 um table, 0.016 uA/um at L = 100 um
xc0_0  d0    vcas x0_0  vdd sg13_hv_pmos w=1u l=4u   ; gm/ID 18, ID/W 0.016 uA/um from the L = 4 um table, Vdsat 0.12 V
xk0_0  vdd   vcas x0_0  vss sg13_hv_nmos w=1u l=1u   ; carries nA only during power-up; L = 1 um keeps its off leakage at fA

* ---------------------------------------------------------------- bit switches
* Each bit goes to the bus while its code is 1 and to the dump otherwise.
xsb4  d4   codeb4 bus  vdd sg13_hv_pmos w=2u l=0.45u ; 20 mV at 256 nA with the gate at vss
xsd4  d4   code4  dump vdd sg13_hv_pmos w=2u l=0.45u ; as xsb4
xsb3  d3   codeb3 bus  vdd sg13_hv_pmos w=2u l=0.45u ; as xsb4
xsd3  d3   code3  dump vdd sg13_hv_pmos w=2u l=0.45u ; as xsb4
xsb2  d2   codeb2 bus  vdd sg13_hv_pmos w=2u l=0.45u ; as xsb4
xsd2  d2   code2  dump vdd sg13_hv_pmos w=2u l=0.45u ; as xsb4
xsb1  d1   codeb1 bus  vdd sg13_hv_pmos w=2u l=0.45u ; as xsb4
xsd1  d1   code1  dump vdd sg13_hv_pmos w=2u l=0.45u ; as xsb4
xsb0  d0   codeb0 bus  vdd sg13_hv_pmos w=2u l=0.45u ; as xsb4
xsd0  d0   code0  dump vdd sg13_hv_pmos w=2u l=0.45u ; as xsb4

* ---------------------------------------------------------------- output switches
* With en = 0 the bus is cut from both outputs and tied to the dump, so the
* units keep their current and ib_dac sees no step.
xsen  bus  enb  bus2 vdd sg13_hv_pmos w=4u l=0.45u      ; 30 mV at the 496 nA full scale
xsoff bus  en   dump vdd sg13_hv_pmos w=4u l=0.45u      ; as xsen
xsa   bus2 sel  outa vdd sg13_hv_pmos w=4u l=0.45u      ; 0.1 V at the full scale and tt
xsb   bus2 selb outb vdd sg13_hv_pmos w=4u l=0.45u      ; as xsa

* ---------------------------------------------------------------- dump
* Two NMOS diodes hold the dump at 1.1 to 1.4 V for 16 to 496 nA at tt
* (1.6 V at ss and -40 C), close to the 1.2 V of the outputs.
xdd1  dump dump dm   vss sg13_hv_nmos w=4u l=1u         ; gm/ID 22 to 29, ID/W 0.004 to 0.12 uA/um from the L = 1 um table
xdd2  dm   dm   vss  vss sg13_hv_nmos w=4u l=1u         ; as xdd1
.ends test_dac
