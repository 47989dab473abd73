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
N 520 -30 520 -50 {lab=VDDP}
N 520 0 540 0 {lab=VDDP}
N 540 0 540 -50 {lab=VDDP}
N 540 -50 520 -50 {lab=VDDP}
N 20 30 20 50 {lab=bl}
N -20 0 -40 0 {lab=pre_n}
N 520 30 520 50 {lab=blb}
N 480 0 460 0 {lab=pre_n}
N 1020 30 1020 50 {lab=bl}
N 980 0 960 0 {lab=pre_n}
N 1020 -30 1020 -50 {lab=blb}
N 1020 0 1090 0 {lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VDDP}
T {0.5 um restores a 15 fF
bitline within the half cycle} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=P2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -50 0 0 {name=l2 sig_type=std_logic lab=VDDP}
T {0.5 um restores a 15 fF
bitline within the half cycle} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=PE
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {0.3 um equaliser} 1160 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=bl}
C {lab_pin.sym} -40 0 0 0 {name=l4 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 520 50 0 1 {name=l5 sig_type=std_logic lab=blb}
C {lab_pin.sym} 460 0 0 0 {name=l6 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 1020 50 0 1 {name=l7 sig_type=std_logic lab=bl}
C {lab_pin.sym} 960 0 0 0 {name=l8 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 1020 -50 0 1 {name=l9 sig_type=std_logic lab=blb}
C {lab_pin.sym} 1090 0 0 1 {name=l10 sig_type=std_logic lab=VDDP}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=bl}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=blb}
C {ipin.sym} -300 -90 0 0 {name=p3 lab=pre_n}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=VDDP}
