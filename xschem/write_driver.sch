v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=VDDP}
N 20 0 40 0 {lab=VDDP}
N 40 0 40 -50 {lab=VDDP}
N 40 -50 20 -50 {lab=VDDP}
N 20 190 20 210 {lab=VSS}
N 20 160 40 160 {lab=VSS}
N 40 160 40 210 {lab=VSS}
N 40 210 20 210 {lab=VSS}
N 20 30 20 80 {lab=dinb}
N 20 80 20 130 {lab=dinb}
N -20 0 -20 80 {lab=din}
N -20 80 -20 160 {lab=din}
N 20 80 40 80 {lab=dinb}
N -20 80 -40 80 {lab=din}
N 520 130 520 150 {lab=VSS}
N 520 100 540 100 {lab=VSS}
N 540 100 540 150 {lab=VSS}
N 540 150 520 150 {lab=VSS}
N 520 30 520 50 {lab=n1}
N 520 50 520 70 {lab=n1}
N 520 50 540 50 {lab=n1}
N 1020 130 1020 150 {lab=VSS}
N 1020 100 1040 100 {lab=VSS}
N 1040 100 1040 150 {lab=VSS}
N 1040 150 1020 150 {lab=VSS}
N 1020 30 1020 50 {lab=n2}
N 1020 50 1020 70 {lab=n2}
N 1020 50 1040 50 {lab=n2}
N 520 -30 520 -50 {lab=bl}
N 480 0 460 0 {lab=wen}
N 520 0 590 0 {lab=VSS}
N 480 100 460 100 {lab=dinb}
N 1020 -30 1020 -50 {lab=blb}
N 980 0 960 0 {lab=wen}
N 1020 0 1090 0 {lab=VSS}
N 980 100 960 100 {lab=din}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PI
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VDDP}
T {small data inverter} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=NI
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {small data inverter} 160 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 80 0 1 {name=l3 sig_type=std_logic lab=dinb}
C {lab_pin.sym} -40 80 0 0 {name=l4 sig_type=std_logic lab=din}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=N1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {1 um stack overpowers
the 0.15 um cell pull-up} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=N2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 150 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {1 um stack overpowers
the 0.15 um cell pull-up} 660 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 50 0 1 {name=l6 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=N3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {1 um stack overpowers
the 0.15 um cell pull-up} 1160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=N4
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 150 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {1 um stack overpowers
the 0.15 um cell pull-up} 1160 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 50 0 1 {name=l8 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 -50 0 1 {name=l9 sig_type=std_logic lab=bl}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=wen}
C {lab_pin.sym} 590 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 100 0 0 {name=l12 sig_type=std_logic lab=dinb}
C {lab_pin.sym} 1020 -50 0 1 {name=l13 sig_type=std_logic lab=blb}
C {lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=wen}
C {lab_pin.sym} 1090 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 100 0 0 {name=l16 sig_type=std_logic lab=din}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=bl}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=blb}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=din}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=wen}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=VSS}
