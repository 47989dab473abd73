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
N 20 30 20 80 {lab=s1}
N 20 80 20 130 {lab=s1}
N -20 0 -20 80 {lab=in}
N -20 80 -20 160 {lab=in}
N 20 80 40 80 {lab=s1}
N -20 80 -40 80 {lab=in}
N 520 -30 520 -50 {lab=VDDP}
N 520 0 540 0 {lab=VDDP}
N 540 0 540 -50 {lab=VDDP}
N 540 -50 520 -50 {lab=VDDP}
N 520 190 520 210 {lab=VSS}
N 520 160 540 160 {lab=VSS}
N 540 160 540 210 {lab=VSS}
N 540 210 520 210 {lab=VSS}
N 520 30 520 80 {lab=s2}
N 520 80 520 130 {lab=s2}
N 480 0 480 80 {lab=s1}
N 480 80 480 160 {lab=s1}
N 520 80 540 80 {lab=s2}
N 480 80 460 80 {lab=s1}
N 1020 -30 1020 -50 {lab=VDDP}
N 1020 0 1040 0 {lab=VDDP}
N 1040 0 1040 -50 {lab=VDDP}
N 1040 -50 1020 -50 {lab=VDDP}
N 1020 190 1020 210 {lab=VSS}
N 1020 160 1040 160 {lab=VSS}
N 1040 160 1040 210 {lab=VSS}
N 1040 210 1020 210 {lab=VSS}
N 1020 30 1020 80 {lab=s3}
N 1020 80 1020 130 {lab=s3}
N 980 0 980 80 {lab=s2}
N 980 80 980 160 {lab=s2}
N 1020 80 1040 80 {lab=s3}
N 980 80 960 80 {lab=s2}
N 1520 -30 1520 -50 {lab=VDDP}
N 1520 0 1540 0 {lab=VDDP}
N 1540 0 1540 -50 {lab=VDDP}
N 1540 -50 1520 -50 {lab=VDDP}
N 1520 190 1520 210 {lab=VSS}
N 1520 160 1540 160 {lab=VSS}
N 1540 160 1540 210 {lab=VSS}
N 1540 210 1520 210 {lab=VSS}
N 1520 30 1520 80 {lab=s4}
N 1520 80 1520 130 {lab=s4}
N 1480 0 1480 80 {lab=s3}
N 1480 80 1480 160 {lab=s3}
N 1520 80 1540 80 {lab=s4}
N 1480 80 1460 80 {lab=s3}
N 2020 -30 2020 -50 {lab=VDDP}
N 2020 0 2040 0 {lab=VDDP}
N 2040 0 2040 -50 {lab=VDDP}
N 2040 -50 2020 -50 {lab=VDDP}
N 2020 190 2020 210 {lab=VSS}
N 2020 160 2040 160 {lab=VSS}
N 2040 160 2040 210 {lab=VSS}
N 2040 210 2020 210 {lab=VSS}
N 2020 30 2020 80 {lab=out}
N 2020 80 2020 130 {lab=out}
N 1980 0 1980 80 {lab=s4}
N 1980 80 1980 160 {lab=s4}
N 2020 80 2040 80 {lab=out}
N 1980 80 1960 80 {lab=s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VDDP}
T {equal to rbl_inverter, same fixed
load on both halves} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=N1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {equal to rbl_inverter, same fixed
load on both halves} 160 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 80 0 1 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} -40 80 0 0 {name=l4 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=P2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -50 0 0 {name=l5 sig_type=std_logic lab=VDDP}
T {light load on stage 1, whose
mismatch dominates the spread} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=N2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 210 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {light load on stage 1, whose
mismatch dominates the spread} 660 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 80 0 1 {name=l7 sig_type=std_logic lab=s2}
C {lab_pin.sym} 460 80 0 0 {name=l8 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=P3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -50 0 0 {name=l9 sig_type=std_logic lab=VDDP}
T {taper of about 2.5} 1160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=N3
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 210 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {taper of about 2.5} 1160 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 80 0 1 {name=l11 sig_type=std_logic lab=s3}
C {lab_pin.sym} 960 80 0 0 {name=l12 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=P4
l=0.13u
w=4.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -50 0 0 {name=l13 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=N4
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 210 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 80 0 1 {name=l15 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1460 80 0 0 {name=l16 sig_type=std_logic lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=P5
l=0.13u
w=10.0u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -50 0 0 {name=l17 sig_type=std_logic lab=VDDP}
T {drives sae, 16 tails and
about 10 fF of wire} 2160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=N5
l=0.13u
w=5.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 210 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {drives sae, 16 tails and
about 10 fF of wire} 2160 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 80 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 1960 80 0 0 {name=l20 sig_type=std_logic lab=s4}
C {ipin.sym} -300 -150 0 0 {name=p1 lab=in}
C {opin.sym} -300 -120 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -90 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=VSS}
