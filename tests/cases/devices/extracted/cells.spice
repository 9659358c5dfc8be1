* A small folded core as Magic extracts it: numbered devices, drain and source in either order
.subckt output_stage vdd vss o1 out vbo en pd va
X0 out o1 vdd vdd sg13_lv_pmos w=100u l=0.3u
.ends
.subckt input_core vdd vss inp inn vg vbp vbn vc o1 pd
X0 f2 vg s inn sg13_lv_pmos ad=10.625p pd=63.18u as=5.9375p ps=31.63u w=31.25u l=1u
X1 s vg f1 inp sg13_lv_pmos ad=5.9375p pd=31.63u as=10.625p
+ ps=63.18u w=31.25u l=1u
X2 f1 vg s inp sg13_lv_pmos w=31.25u l=1u
X3 vdd vdd vdd vdd sg13_lv_pmos w=31.25u l=1u
X4 vss vbn f1 vss sg13_lv_nmos w=9.6u l=6u
X5 f2 vbn vss vss sg13_lv_nmos w=9.6u l=6u
X6 s vbp vdd vdd sg13_lv_pmos w=16u l=1u
X7 f1 vc o1 vss sg13_hv_nmos w=12.5u l=1u
X8 m vc f2 vss sg13_hv_nmos w=12.5u l=1u
X9 vdd m m vdd sg13_lv_pmos w=4u l=0.5u
X10 o1 m vdd vdd sg13_lv_pmos w=4u l=0.5u
X11 vss pd s vss sg13_lv_nmos w=1u l=0.13u
X12 f1 pd vss vss sg13_lv_nmos w=1u l=0.13u
X13 vss pd f2 vss sg13_lv_nmos w=1u l=0.13u
X14 vss vss vss vss sg13_hv_nmos w=12.5u l=1u
Cw0 inn f2 6.3e-14
Rfloat0 net_c 0 1e15
.ends
