* Gain candidate 2: low-voltage cascode on the mirror output; the output stage is unchanged

* The mirror is plain and undegenerated (80/2 um), and a cascode of the same size holds M4's drain
* at the diode's VGS, so both mirror devices work at the same VDS at every corner and gds4 is
* divided by the cascode's gm/gds. The cascode gate vc is a new bias made from one unit of the
* reference. m falls by the 0.1 V of the old degeneration and o1 stays the driver's VGS, so vg
* need not be raised and the replica is kept.

.subckt input_core vdd vss inp inn vg vbp o1 vc
* tail, eight units of the reference's 16/1 um PMOS, 40 uA
XMT s vbp vdd vdd sg13_lv_pmos w=128u l=1u ng=8 m=1

* pair as in the first circuit: W/L 250 for weak inversion, 250 um2 for offset
XM1 o1 vg s inp sg13_lv_pmos w=250u l=1u ng=8 m=1
XM2 m vg s inn sg13_lv_pmos w=250u l=1u ng=8 m=1

* mirror 80/2 um, 0.5 uA/sq, 160 um2 each; no degeneration, so that M4's drain can sit at m
* and the mirror pole rises to 45 to 57 MHz
XM3 m m vss vss sg13_lv_nmos w=80u l=2u ng=4 m=1
XM4 d4 m vss vss sg13_lv_nmos w=80u l=2u ng=4 m=1

* cascode 80/2 um at 0.5 uA/sq: VDS,sat 0.10 to 0.15 V, gm/gds 22 to 31 at 0.15 to 0.2 V
XMC4 o1 vc d4 vss sg13_lv_nmos w=80u l=2u ng=4 m=1

* end dummies
XMD1 vdd vdd vdd vdd sg13_lv_pmos w=31.25u l=1u ng=1 m=1
XMD2 vdd vdd vdd vdd sg13_lv_pmos w=31.25u l=1u ng=1 m=1
XMD3 vss vss vss vss sg13_lv_nmos w=20u l=2u ng=1 m=1
XMD4 vss vss vss vss sg13_lv_nmos w=20u l=2u ng=1 m=1
.ends input_core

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

* vg replica as in the first circuit: it copies the degenerated diode, so with the plain mirror it places s
* 0.1 V further above m than before and leaves s - o1 as it was
XMPR b vbp vdd vdd sg13_lv_pmos w=48u l=1u ng=3 m=1
XRS b a vss rppd w=1u l=106u m=1 b=0
XMRN a a rr vss sg13_lv_nmos w=40u l=2u ng=2 m=1
XRR rr vsr vss rppd w=1u l=38u m=1 b=0
XMRP vg vg b rr sg13_lv_pmos w=62.5u l=1u ng=2 m=1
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
