v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -350 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -350 -660 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -350 -620 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -350 -580 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -350 -540 0 0 {name=p5 lab=vg}
C {devices/ipin.sym} -350 -500 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} 1400 -700 0 0 {name=p7 lab=o1}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -660 0 0 {name=MT
l=1u
w=128u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 -690 540 -710 {lab=vdd}
N 540 -630 540 -610 {lab=s}
N 540 -660 620 -660 {lab=vdd}
C {devices/lab_pin.sym} 500 -660 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 -710 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -610 0 1 {name=l3 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 620 -660 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Tail of eight units, 40 uA} 480 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -440 0 0 {name=M1
l=1u
w=250u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 370 -470 370 -490 {lab=s}
N 370 -410 370 -390 {lab=o1}
N 370 -440 450 -440 {lab=inp}
C {devices/lab_pin.sym} 330 -440 0 0 {name=l5 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 370 -490 0 1 {name=l6 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 370 -390 0 1 {name=l7 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 450 -440 0 1 {name=l8 sig_type=std_logic lab=inp}
T {Bulk-driven on inp, W/L for weak inversion, area for offset} 310 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -440 0 0 {name=M2
l=1u
w=250u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 -470 720 -490 {lab=s}
N 720 -410 720 -390 {lab=m}
N 720 -440 800 -440 {lab=inn}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l9 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 720 -490 0 1 {name=l10 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l11 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 800 -440 0 1 {name=l12 sig_type=std_logic lab=inn}
T {Bulk-driven with well on inn, the output in unity gain} 660 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -220 0 0 {name=M3
l=2u
w=80u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 -250 720 -270 {lab=m}
N 720 -190 720 -170 {lab=r3}
N 720 -220 800 -220 {lab=vss}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l13 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l14 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l15 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 800 -220 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Mirror diode, 160 um2 for offset, L 2 um for output resistance} 660 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -220 0 0 {name=M4
l=2u
w=80u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 -250 370 -270 {lab=o1}
N 370 -190 370 -170 {lab=r4}
N 370 -220 450 -220 {lab=vss}
C {devices/lab_pin.sym} 330 -220 0 0 {name=l17 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 370 -270 0 1 {name=l18 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 370 -170 0 1 {name=l19 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 450 -220 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Mirror output, matched to M3} 310 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R3
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 720 -30 720 -50 {lab=r3}
N 720 30 720 50 {lab=vss}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l21 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 720 50 0 1 {name=l22 sig_type=std_logic lab=vss}
T {4.9 kohm, 0.1 V at 20 uA, cuts mirror VT mismatch} 660 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 370 0 0 0 {name=R4
w=1u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 370 -30 370 -50 {lab=r4}
N 370 30 370 50 {lab=vss}
C {devices/lab_pin.sym} 370 -50 0 1 {name=l23 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 370 50 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Identical to R3} 310 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MD1
l=1u
w=31.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -470 20 -490 {lab=vdd}
N 20 -410 20 -390 {lab=vdd}
N 20 -440 100 -440 {lab=vdd}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -440 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {End dummy of the pair array} -40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -440 0 0 {name=MD2
l=1u
w=31.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1070 -470 1070 -490 {lab=vdd}
N 1070 -410 1070 -390 {lab=vdd}
N 1070 -440 1150 -440 {lab=vdd}
C {devices/lab_pin.sym} 1030 -440 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -490 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -390 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 -440 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {Dummy at the far end of the pair array} 1010 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=MD3
l=2u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -250 20 -270 {lab=vss}
N 20 -190 20 -170 {lab=vss}
N 20 -220 100 -220 {lab=vss}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {End dummy of the mirror row} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -220 0 0 {name=MD4
l=2u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1070 -250 1070 -270 {lab=vss}
N 1070 -190 1070 -170 {lab=vss}
N 1070 -220 1150 -220 {lab=vss}
C {devices/lab_pin.sym} 1030 -220 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 -270 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 -170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 -220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Dummy at the far end of the mirror row} 1010 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -660 0 0 {name=MD5
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -690 20 -710 {lab=vdd}
N 20 -630 20 -610 {lab=vdd}
N 20 -660 100 -660 {lab=vdd}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -660 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Dummy finger at the tail's left end, in its diffusion} -40 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -660 0 0 {name=MD6
l=1u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1070 -690 1070 -710 {lab=vdd}
N 1070 -630 1070 -610 {lab=vdd}
N 1070 -660 1150 -660 {lab=vdd}
C {devices/lab_pin.sym} 1030 -660 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -710 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -610 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 -660 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {Dummy finger at the tail's right end} 1010 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=RD1
w=1u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 20 -30 20 -50 {lab=vss}
N 20 30 20 50 {lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l50 sig_type=std_logic lab=vss}
T {Dummy segment at the resistor row's left end} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1070 0 0 0 {name=RD2
w=1u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1070 -30 1070 -50 {lab=vss}
N 1070 30 1070 50 {lab=vss}
C {devices/lab_pin.sym} 1070 -50 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 50 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Dummy segment at the resistor row's right end} 1010 70 0 0 0.2 0.2 {}
