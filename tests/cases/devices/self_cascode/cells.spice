* An input core with a self-cascode mirror, the diode's lower device listed source first
.subckt input_core vdd vss inp inn vg vbp o1
XMT s vbp vdd vdd sg13_lv_pmos w=128u l=1u ng=8 m=1
XM1 o1 vg s inp sg13_lv_pmos w=250u l=1u ng=8 m=1
XM2 m vg s inn sg13_lv_pmos w=250u l=1u ng=8 m=1
XM4U o1 m net1 vss sg13_lv_nmos w=80u l=1u ng=4 m=1
XM4L net1 m vss vss sg13_lv_nmos w=40u l=4u ng=2 m=1
XM3U m m net2 vss sg13_lv_nmos w=80u l=1u ng=4 m=1
XM3L vss m net2 vss sg13_lv_nmos w=40u l=4u ng=2 m=1
.ends
