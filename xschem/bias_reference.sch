v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up} -40 -760 0 0 0.4 0.4 {}
T {Constant-gm core} 310 -760 0 0 0.4 0.4 {}
T {Power-down switches} 1010 -760 0 0 0.4 0.4 {}
T {vg replica} 1360 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -350 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -350 -660 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -350 -620 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -350 -580 0 0 {name=p4 lab=pd}
C {devices/opin.sym} 2350 -700 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} 2350 -660 0 0 {name=p6 lab=vg}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -660 0 0 {name=MSP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 370 -690 370 -710 {lab=vdd}
N 370 -630 370 -610 {lab=va}
N 370 -660 450 -660 {lab=vdd}
C {devices/lab_pin.sym} 330 -660 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 370 -710 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 370 -610 0 1 {name=l3 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 450 -660 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Wide pd switch, few mV drop at 10 uA} 310 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 0 0 0 {name=MSN
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 -30 370 -50 {lab=vsr}
N 370 30 370 50 {lab=vss}
N 370 0 450 0 {lab=vss}
C {devices/lab_pin.sym} 330 0 0 0 {name=l5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 370 -50 0 1 {name=l6 sig_type=std_logic lab=vsr}
C {devices/lab_pin.sym} 370 50 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {en switch, drops a few mV at 30 uA} 310 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -440 0 0 {name=MPA
l=1u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 370 -470 370 -490 {lab=va}
N 370 -410 370 -390 {lab=vbn}
N 370 -440 450 -440 {lab=vdd}
C {devices/lab_pin.sym} 330 -440 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 370 -490 0 1 {name=l10 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 370 -390 0 1 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 450 -440 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {Two 16/1 units in weak inversion for headroom} 310 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -660 0 0 {name=MPB
l=1u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 -690 720 -710 {lab=vdd}
N 720 -630 720 -610 {lab=vbp}
N 720 -660 800 -660 {lab=vdd}
C {devices/lab_pin.sym} 680 -660 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -710 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -610 0 1 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 -660 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS mirror diode of two units at 10 uA} 660 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -220 0 0 {name=MN1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 -250 370 -270 {lab=vbn}
N 370 -190 370 -170 {lab=vsr}
N 370 -220 450 -220 {lab=vss}
C {devices/lab_pin.sym} 330 -220 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 370 -270 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 370 -170 0 1 {name=l19 sig_type=std_logic lab=vsr}
C {devices/lab_pin.sym} 450 -220 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Unit device of the beta multiplier} 310 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -440 0 0 {name=MSB
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 -470 720 -490 {lab=vbp}
N 720 -410 720 -390 {lab=vbx}
N 720 -440 800 -440 {lab=vdd}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l94 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 720 -490 0 1 {name=l95 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l96 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 800 -440 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {Cuts branch B on pd, so MN2 cannot leak vbp down} 660 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -220 0 0 {name=MN2
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 -250 720 -270 {lab=vbx}
N 720 -190 720 -170 {lab=rx}
N 720 -220 800 -220 {lab=vss}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l22 sig_type=std_logic lab=vbx}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l23 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 800 -220 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Eight times MN1, sets 10 uA with R1} 660 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1
w=1u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 720 -30 720 -50 {lab=rx}
N 720 30 720 50 {lab=vsr}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l25 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 720 50 0 1 {name=l26 sig_type=std_logic lab=vsr}
T {10.4 kohm for 10 uA at the typical corner} 660 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MS1
l=20u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -470 20 -490 {lab=va}
N 20 -410 20 -390 {lab=st}
N 20 -440 100 -440 {lab=vdd}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l28 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l29 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 100 -440 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {Weak 1 uA pull-up that MS2 overrides} -40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=st}
N 20 30 20 50 {lab=vsr}
N 20 0 100 0 {lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l32 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 20 50 0 1 {name=l33 sig_type=std_logic lab=vsr}
C {devices/lab_pin.sym} 100 0 0 1 {name=l34 sig_type=std_logic lab=vss}
T {Pulls st low once the core conducts} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=MS3
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -250 20 -270 {lab=va}
N 20 -190 20 -170 {lab=vbn}
N 20 -220 100 -220 {lab=vss}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l35 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l36 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Feeds current from va into vbn while st is high} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -660 0 0 {name=MU1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1070 -690 1070 -710 {lab=vdd}
N 1070 -630 1070 -610 {lab=vbp}
N 1070 -660 1150 -660 {lab=vdd}
C {devices/lab_pin.sym} 1030 -660 0 0 {name=l39 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1070 -710 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -610 0 1 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1150 -660 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {Holds vbp high in power-down, mirrors off} 1010 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -440 0 0 {name=MPG
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1070 -470 1070 -490 {lab=vg}
N 1070 -410 1070 -390 {lab=vss}
N 1070 -440 1150 -440 {lab=vss}
C {devices/lab_pin.sym} 1030 -440 0 0 {name=l43 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1070 -490 0 1 {name=l44 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1070 -390 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 -440 0 1 {name=l46 sig_type=std_logic lab=vss}
T {Holds vg low on pd, so the pair drains s into o1} 1010 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -220 0 0 {name=MPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1070 -250 1070 -270 {lab=vbn}
N 1070 -190 1070 -170 {lab=vss}
N 1070 -220 1150 -220 {lab=vss}
C {devices/lab_pin.sym} 1030 -220 0 0 {name=l90 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1070 -270 0 1 {name=l91 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1070 -170 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 -220 0 1 {name=l93 sig_type=std_logic lab=vss}
T {Holds vbn low on pd, so en = pd = 1 leaves the core off} 1010 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -660 0 0 {name=MPR
l=1u
w=48u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 -690 1420 -710 {lab=vdd}
N 1420 -630 1420 -610 {lab=b}
N 1420 -660 1500 -660 {lab=vdd}
C {devices/lab_pin.sym} 1380 -660 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 -710 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -610 0 1 {name=l49 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1500 -660 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {Three units drive 15 uA into the replica} 1360 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 -440 0 0 {name=RS
w=1u
l=106u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1420 -470 1420 -490 {lab=b}
N 1420 -410 1420 -390 {lab=a}
C {devices/lab_pin.sym} 1420 -490 0 1 {name=l51 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l52 sig_type=std_logic lab=a}
T {27.6 kohm at 10 uA lifts b 0.28 V over the replica} 1360 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -220 0 0 {name=MRN
l=2u
w=40u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 -250 1420 -270 {lab=a}
N 1420 -190 1420 -170 {lab=rr}
N 1420 -220 1500 -220 {lab=vss}
C {devices/lab_pin.sym} 1380 -220 0 0 {name=l53 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l54 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l55 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 1500 -220 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Half a mirror device at half the current} 1360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 0 0 0 {name=RR
w=1u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1420 -30 1420 -50 {lab=rr}
N 1420 30 1420 50 {lab=vsr}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l57 sig_type=std_logic lab=rr}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l58 sig_type=std_logic lab=vsr}
T {Twice R3, rr sits 0.1 V up at the input range bottom} 1360 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -440 0 0 {name=MRP
l=1u
w=62.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1770 -470 1770 -490 {lab=b}
N 1770 -410 1770 -390 {lab=vg}
N 1770 -440 1850 -440 {lab=rr}
C {devices/lab_pin.sym} 1730 -440 0 0 {name=l59 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1770 -490 0 1 {name=l60 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1770 -390 0 1 {name=l61 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1850 -440 0 1 {name=l62 sig_type=std_logic lab=rr}
T {Quarter pair device at quarter current, well on rr} 1710 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -220 0 0 {name=MNS
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1770 -250 1770 -270 {lab=vg}
N 1770 -190 1770 -170 {lab=vsr}
N 1770 -220 1850 -220 {lab=vss}
C {devices/lab_pin.sym} 1730 -220 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1770 -270 0 1 {name=l64 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1770 -170 0 1 {name=l65 sig_type=std_logic lab=vsr}
C {devices/lab_pin.sym} 1850 -220 0 1 {name=l66 sig_type=std_logic lab=vss}
T {Draws 5 uA out of the replica} 1710 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 -220 0 0 {name=CG
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
N 2120 -250 2120 -270 {lab=vg}
N 2120 -190 2120 -170 {lab=vss}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l67 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l68 sig_type=std_logic lab=vss}
T {About 1 pF, steadies vg against the pair's gate load} 2060 -150 0 0 0.2 0.2 {}
