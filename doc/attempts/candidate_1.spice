* Gain candidate 1: self-cascode mirror in the input core; the other leaves are unchanged

* Each mirror device is split into an upper device over a lower one on a shared gate. The lower
* device has one eighth of the upper's W/L, so that the upper device shields it from o1. In this
* kit the long lower device has the lower VT, so the inner node sits 75 to 123 mV above the
* degeneration rather than UT ln 9, and the structure needs o1 above 0.3 V to gain anything.

.subckt input_core vdd vss inp inn vg vbp o1
* tail, eight units of the reference's 16/1 um PMOS, 40 uA
XMT s vbp vdd vdd sg13_lv_pmos w=128u l=1u ng=8 m=1

* pair as in the first circuit: W/L 250 for weak inversion, 250 um2 for offset
XM1 o1 vg s inp sg13_lv_pmos w=250u l=1u ng=8 m=1
XM2 m vg s inn sg13_lv_pmos w=250u l=1u ng=8 m=1

* mirror diode, composite
* upper 40/1 um: 40 squares at 20 uA is 0.5 uA/sq, gm/ID 23 at 27 C, VDS,sat 0.12 to 0.15 V
XM3U m m x3 vss sg13_lv_nmos w=40u l=1u ng=4 m=1
* lower 20/4 um: 5 squares, ratio 8; 80 um2 carries 8/9 of the composite's VT mismatch
XM3L x3 m r3 vss sg13_lv_nmos w=20u l=4u ng=2 m=1

* mirror output, composite, identical to the diode
XM4U o1 m x4 vss sg13_lv_nmos w=40u l=1u ng=4 m=1
XM4L x4 m r4 vss sg13_lv_nmos w=20u l=4u ng=2 m=1

* degeneration halved to 0.05 V at 20 uA (2.5 kohm at 27 C), which pays for the inner node
XR3 r3 vss vss rppd w=1u l=9.5u m=1 b=0
XR4 r4 vss vss rppd w=1u l=9.5u m=1 b=0

* end dummies of the pair array and of the mirror row (lower-device unit)
XMD1 vdd vdd vdd vdd sg13_lv_pmos w=31.25u l=1u ng=1 m=1
XMD2 vdd vdd vdd vdd sg13_lv_pmos w=31.25u l=1u ng=1 m=1
XMD3 vss vss vss vss sg13_lv_nmos w=10u l=4u ng=1 m=1
XMD4 vss vss vss vss sg13_lv_nmos w=10u l=4u ng=1 m=1
.ends input_core
