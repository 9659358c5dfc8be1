* Gain candidate 3: candidate 2 with the output stage in weak inversion, o1 re-centred and a
* longer pair

* The driver runs at 0.2 uA/sq on a short channel, where the halo raises its VGS to about what
* the first circuit's driver needs at 2 uA/sq. So o1 stays where the cascode has room, while gm/gds at
* VDS = 0.1 V rises from 1.5 to between 5 and 9. The replica that makes vg now copies the driver
* instead of the mirror diode, so s sits 0.28 V above o1 at every corner, which raises vg by about
* 0.15 V at the slow cold corner. The pair is twice as long to lower gds1, which bounds the first
* stage once the mirror is cascoded.

.subckt input_core vdd vss inp inn vg vbp o1 vc
* tail, eight units of the reference's 16/1 um PMOS, 40 uA
XMT s vbp vdd vdd sg13_lv_pmos w=128u l=1u ng=8 m=1

* pair 250/2 um: W/L 125 is still weak inversion (0.16 uA/sq), gds1 falls to 0.5 to 0.8 times
* and 500 um2 lowers its share of the offset from 0.80 to 0.56 mV at the well
XM1 o1 vg s inp sg13_lv_pmos w=250u l=2u ng=8 m=1
XM2 m vg s inn sg13_lv_pmos w=250u l=2u ng=8 m=1

* mirror 80/2 um, 0.5 uA/sq, 160 um2 each; no degeneration, so that M4's drain can sit at m
* and the mirror pole rises to 45 to 57 MHz
XM3 m m vss vss sg13_lv_nmos w=80u l=2u ng=4 m=1
XM4 d4 m vss vss sg13_lv_nmos w=80u l=2u ng=4 m=1

* cascode 80/2 um at 0.5 uA/sq: VDS,sat 0.10 to 0.15 V, gm/gds 22 to 31 at 0.15 to 0.2 V
XMC4 o1 vc d4 vss sg13_lv_nmos w=80u l=2u ng=4 m=1

* end dummies
XMD1 vdd vdd vdd vdd sg13_lv_pmos w=31.25u l=2u ng=1 m=1
XMD2 vdd vdd vdd vdd sg13_lv_pmos w=31.25u l=2u ng=1 m=1
XMD3 vss vss vss vss sg13_lv_nmos w=20u l=2u ng=1 m=1
XMD4 vss vss vss vss sg13_lv_nmos w=20u l=2u ng=1 m=1
.ends input_core

.subckt output_stage vdd vss o1 out vbp pd
* driver 120/0.2 um: 600 squares at 120 uA is 0.2 uA/sq, gm/ID 19 to 24, VGS 0.28 to 0.47 V,
* gm/gds 5.2 (85 C) to 8.9 (-20 C) at VDS = 0.1 V; 24 um2 of gate against 60 um2 before
XM6 out o1 vss vss sg13_lv_nmos w=120u l=0.2u ng=24 m=1

* load as in the first circuit, 24 units of 16/1 um, 120 uA
XM7 out vbp vdd vdd sg13_lv_pmos w=384u l=1u ng=24 m=1

* compensation and power-down switches as in the first circuit
XCC cz out cap_cmim w=32u l=32u m=1
XRZ o1 cz vss rppd w=1u l=20u m=1 b=0
XMH out pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMO o1 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends output_stage

.subckt bias_reference vdd vss en pd vbp vg vc
* constant-gm core, start-up and switches as in the first circuit
XMSP va pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMSN vsr en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMPA vbn vbp va vdd sg13_lv_pmos w=32u l=1u ng=2 m=1
XMPB vbp vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=2 m=1
XMN1 vbn vbn vsr vss sg13_lv_nmos w=4u l=1u ng=2 m=1
XMSB vbx pd vbp vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMN2 vbx vbn rx vss sg13_lv_nmos w=32u l=1u ng=16 m=1
XR1 rx vsr vss rppd w=1u l=40u m=1 b=0
XMS1 st vss va vdd sg13_lv_pmos w=0.3u l=20u ng=1 m=1
XMS2 st vbn vsr vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMS3 va st vbn vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMU1 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPG vg pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPD vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* holds vc low in power-down, as MPG holds vg
XMPV vc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* vg replica: three units give 15 uA, 10 uA down the driver copy and 5 uA through the pair copy
XMPR b vbp vdd vdd sg13_lv_pmos w=48u l=1u ng=3 m=1
* level shift 17 kohm, 0.17 V at 10 uA; with rr (0.1 V) and the copy's body effect (about 30 mV)
* it places s 0.30 V above the driver's VGS, and 0.28 V above o1 once the driver's DIBL at
* VDS = 0.1 V (about 20 mV) is counted, which still leaves 0.18 V of vdd - s at the top at 1.08 V
XRS b a vss rppd w=1u l=66u m=1 b=0
* driver copy 10/0.2 um: 50 squares at 10 uA, the driver's 0.2 uA/sq
XMRD a a rr vss sg13_lv_nmos w=10u l=0.2u ng=2 m=1
* rr is the bottom of the input range (0.1 V) for the pair copy's well
XRR rr vsr vss rppd w=1u l=38u m=1 b=0
* pair copy 62.5/2 um: a quarter of a pair device at a quarter of its current
XMRP vg vg b rr sg13_lv_pmos w=62.5u l=2u ng=2 m=1
XMNS vg vbn vsr vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XCG vg vss cap_cmim w=26u l=26u m=1

* cascode bias: one unit of 5 uA into a copy of the cascode stacked on a copy of the mirror diode,
* so the cascode's source, M4's drain, sits at the diode's own VGS at every corner
XMPC vc vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=1 m=1
* cascode copy 20/2 um: 10 squares at 5 uA, the cascode's 0.5 uA/sq, bulk on vss as the cascode's
XMCR vc vc c vss sg13_lv_nmos w=20u l=2u ng=2 m=1
* diode copy 20/2 um: a quarter of M3 at a quarter of its current
XMRB c c vsr vss sg13_lv_nmos w=20u l=2u ng=2 m=1
.ends bias_reference

* the amplifier level, with the new bias and its wire
.subckt amplifier vdd vss inp inn out en pd
xbias vdd vss en pd vbp vg vc bias_reference
xcore vdd vss inp inn vg vbp o1 vc input_core
xout vdd vss o1 out vbp pd output_stage
xwell_inp inp vss cparasitic c=220f
xwell_inn inn vss cparasitic c=220f
xwire_vbp vbp vss cparasitic c=50f
xwire_vg vg vss cparasitic c=30f
* vc runs beside vg from the reference to the mirror row, about 150 um
xwire_vc vc vss cparasitic c=30f
xwire_o1 o1 vss cparasitic c=30f
xwire_out out vss cparasitic c=40f
.ends amplifier
