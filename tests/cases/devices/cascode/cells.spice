* An input core with a cascoded mirror output and the pull-down of s, drain and source of MC4 swapped
.subckt input_core vdd vss inp inn vg vbp o1 vc pd
XMT s vbp vdd vdd sg13_lv_pmos w=128u l=1u ng=8 m=1
XM1 o1 vg s inp sg13_lv_pmos w=250u l=1u ng=8 m=1
XM2 m vg s inn sg13_lv_pmos w=250u l=1u ng=8 m=1
XM4 d4 m vss vss sg13_lv_nmos w=80u l=2u ng=4 m=1
XM3 m m vss vss sg13_lv_nmos w=80u l=2u ng=4 m=1
XMC4 d4 vc o1 vss sg13_lv_nmos w=640u l=4u ng=32 m=1
XMSD s pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMD3 vss vss vss vss sg13_lv_nmos w=20u l=2u ng=1 m=1
.ends
