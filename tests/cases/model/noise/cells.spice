* the folded input core, for the roles of its devices
.subckt input_core vdd vss inp inn vg vbp vbn vc o1 pd
XMT s vbp vdd vdd sg13_lv_pmos w=160u l=1u ng=10 m=1
XM1 f1 vg s inp sg13_lv_pmos w=250u l=1u ng=8 m=1
XM2 f2 vg s inn sg13_lv_pmos w=250u l=1u ng=8 m=1
XMN1 f1 vbn vss vss sg13_lv_nmos w=57.6u l=6u ng=6 m=1
XMN2 f2 vbn vss vss sg13_lv_nmos w=57.6u l=6u ng=6 m=1
XMC1 o1 vc f1 vss sg13_hv_nmos w=25u l=1u ng=1 m=1
XMC2 m vc f2 vss sg13_hv_nmos w=25u l=1u ng=1 m=1
XMP3 m m vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
XMP4 o1 m vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1
.ends
