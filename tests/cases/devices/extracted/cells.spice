* A small input core as Magic extracts it: numbered devices, drain and source in either order,
* R3 before its partner segment and R4 after it
.subckt output_stage vdd vss o1 out vbp pd
X0 out o1 vss vss sg13_lv_nmos w=60u l=1u
.ends
.subckt input_core vdd vss inp inn vg vbp o1
X0 m vg s inn sg13_lv_pmos ad=10.625p pd=63.18u as=5.9375p ps=31.63u w=31.25u l=1u
X1 s vg o1 inp sg13_lv_pmos ad=5.9375p pd=31.63u as=10.625p
+ ps=63.18u w=31.25u l=1u
X2 o1 vg s inp sg13_lv_pmos w=31.25u l=1u
X3 vdd vdd vdd vdd sg13_lv_pmos w=31.25u l=1u
X4 r4 m o1 vss sg13_lv_nmos w=20u l=2u
X5 m m r3 vss sg13_lv_nmos w=20u l=2u
X6 s vbp vdd vdd sg13_lv_pmos w=16u l=1u
X7 vss net_a vss rppd l=9.5u w=1u
X8 r3 net_a vss rppd l=9.5u w=1u
X9 r4 net_b vss rppd l=9.5u w=1u
X10 vss net_b vss rppd l=9.5u w=1u
X11 vss vss vss rppd l=9.5u w=1u
Cw0 inn m 6.3e-14
Rfloat0 net_c 0 1e15
.ends
