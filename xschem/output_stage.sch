v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -480 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -440 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -400 0 0 {name=p3 lab=o1}
C {devices/opin.sym} 1050 -480 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -700 -360 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -700 -320 0 0 {name=p6 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -220 0 0 {name=M6
l=1u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 -250 370 -270 {lab=out}
N 370 -190 370 -170 {lab=vss}
N 370 -220 450 -220 {lab=vss}
C {devices/lab_pin.sym} 330 -220 0 0 {name=l1 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 370 -270 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 370 -170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 -220 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Driver VGS at 120 uA equals mirror diode, small offset} 310 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -440 0 0 {name=M7
l=1u
w=384u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 370 -470 370 -490 {lab=vdd}
N 370 -410 370 -390 {lab=out}
N 370 -440 450 -440 {lab=vdd}
C {devices/lab_pin.sym} 330 -440 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 370 -490 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 370 -390 0 1 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 450 -440 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {Load of 24 units, 120 uA, saturated 0.15 V below vdd} 310 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 20 -220 0 0 {name=CC
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X
}
N 20 -250 20 -270 {lab=cz}
N 20 -190 20 -170 {lab=out}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l9 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l10 sig_type=std_logic lab=out}
T {Miller cap, about 1.6 pF for 5 to 15 MHz GBW} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -440 0 0 {name=RZ
w=1u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 20 -470 20 -490 {lab=o1}
N 20 -410 20 -390 {lab=cz}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l11 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l12 sig_type=std_logic lab=cz}
T {5.2 kohm above 1/gm6, moves the RHP zero left} -40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -220 0 0 {name=MH
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 -250 720 -270 {lab=out}
N 720 -190 720 -170 {lab=vss}
N 720 -220 800 -220 {lab=vss}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l13 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -220 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Pulls the output to vss in power-down} 660 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 -220 0 0 {name=MO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -330 -250 -330 -270 {lab=o1}
N -330 -190 -330 -170 {lab=vss}
N -330 -220 -250 -220 {lab=vss}
C {devices/lab_pin.sym} -370 -220 0 0 {name=l17 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -330 -270 0 1 {name=l18 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -330 -170 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -250 -220 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Pulls o1 to vss in power-down, driver off} -390 -150 0 0 0.2 0.2 {}
