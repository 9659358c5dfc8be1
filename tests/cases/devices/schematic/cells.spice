* The same core as its schematic gives it
.subckt input_core vdd vss inp inn vg vbp o1
XMT s vbp vdd vdd sg13_lv_pmos w=128u l=1u ng=8 m=1
XM1 o1 vg s inp sg13_lv_pmos w=250u l=1u ng=8 m=1
XM2 m vg s inn sg13_lv_pmos w=250u l=1u ng=8 m=1
XM3 m m r3 vss sg13_lv_nmos w=80u l=2u ng=4 m=1
XM4 o1 m r4 vss sg13_lv_nmos w=80u l=2u ng=4 m=1
XR3 r3 vss vss rppd w=1u l=19u m=1 b=0
XR4 r4 vss vss rppd w=1u l=19u m=1 b=0
XMD1 vdd vdd vdd vdd sg13_lv_pmos w=31.25u l=1u ng=1 m=1
XMD2 vdd vdd vdd vdd sg13_lv_pmos w=31.25u l=1u ng=1 m=1
.ends
