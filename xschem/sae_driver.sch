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
N 1020 30 1020 80 {lab=out}
N 1020 80 1020 130 {lab=out}
N 980 0 980 80 {lab=s2}
N 980 80 980 160 {lab=s2}
N 1020 80 1040 80 {lab=out}
N 980 80 960 80 {lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VDDP}
T {same as rbl_inverter, so both replica
bitlines carry the same fixed load} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=N1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {high trip point, answers early
on the falling rbl2} 160 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 80 0 1 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} -40 80 0 0 {name=l4 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=P2
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -50 0 0 {name=l5 sig_type=std_logic lab=VDDP}
T {skewed for the falling s2, the
edge that fires sae} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=N2
l=0.13u
w=3.2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 210 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {fanout of about 3 from stage 1} 660 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 80 0 1 {name=l7 sig_type=std_logic lab=s2}
C {lab_pin.sym} 460 80 0 0 {name=l8 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=P3
l=0.13u
w=16.0u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -50 0 0 {name=l9 sig_type=std_logic lab=VDDP}
T {drives sae: 16 tails, 64 reset
gates and about 10 fF of wire} 1160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=N3
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 210 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {only resets sae, so kept small} 1160 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 80 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 960 80 0 0 {name=l12 sig_type=std_logic lab=s2}
C {ipin.sym} -300 -150 0 0 {name=p1 lab=in}
C {opin.sym} -300 -120 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -90 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=VSS}
