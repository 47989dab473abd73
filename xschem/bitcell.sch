v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 580 -30 580 -50 {lab=VDD}
N 580 0 600 0 {lab=VDD}
N 600 0 600 -50 {lab=VDD}
N 600 -50 580 -50 {lab=VDD}
N 580 190 580 210 {lab=VSS}
N 580 160 600 160 {lab=VSS}
N 600 160 600 210 {lab=VSS}
N 600 210 580 210 {lab=VSS}
N 580 30 580 80 {lab=q}
N 580 80 580 130 {lab=q}
N 540 0 540 80 {lab=qb}
N 540 80 540 160 {lab=qb}
N 580 80 600 80 {lab=q}
N 540 80 520 80 {lab=qb}
N 1360 -30 1360 -50 {lab=VDD}
N 1360 0 1340 0 {lab=VDD}
N 1340 0 1340 -50 {lab=VDD}
N 1340 -50 1360 -50 {lab=VDD}
N 1360 190 1360 210 {lab=VSS}
N 1360 160 1340 160 {lab=VSS}
N 1340 160 1340 210 {lab=VSS}
N 1340 210 1360 210 {lab=VSS}
N 1360 30 1360 80 {lab=qb}
N 1360 80 1360 130 {lab=qb}
N 1400 0 1400 80 {lab=q}
N 1400 80 1400 160 {lab=q}
N 1360 80 1340 80 {lab=qb}
N 1400 80 1420 80 {lab=q}
N 20 50 20 30 {lab=bl}
N -20 80 -40 80 {lab=wl}
N 20 110 20 130 {lab=q}
N 20 80 90 80 {lab=VSS}
N 1920 50 1920 30 {lab=blb}
N 1960 80 1980 80 {lab=wl}
N 1920 110 1920 130 {lab=qb}
N 1920 80 1850 80 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=PG1
l=0.13u
w=0.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {pass gate 0.20 um
both cell ratios are set
against it} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=PU1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -50 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {pull-up 0.15 um, weaker than
the pass gate for writability} 720 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=PD1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 210 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {pull-down 0.30 um, cell ratio
1.5 over the pass gate
for read stability} 720 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 80 0 1 {name=l3 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 80 0 0 {name=l4 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 0 0 1 {name=PU2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -50 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {pull-up 0.15 um, weaker than
the pass gate for writability} 1220 -20 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 160 0 1 {name=PD2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 210 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {pull-down 0.30 um, cell ratio
1.5 over the pass gate
for read stability} 1220 140 0 1 0.2 0.2 {}
C {lab_pin.sym} 1340 80 0 0 {name=l7 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 80 0 1 {name=l8 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 80 0 1 {name=PG2
l=0.13u
w=0.20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {pass gate 0.20 um
both cell ratios are set
against it} 1780 60 0 1 0.2 0.2 {}
T {all devices at minimum length} 0 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=bl}
C {lab_pin.sym} -40 80 0 0 {name=l10 sig_type=std_logic lab=wl}
C {lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=q}
C {lab_pin.sym} 90 80 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 30 0 1 {name=l13 sig_type=std_logic lab=blb}
C {lab_pin.sym} 1980 80 0 1 {name=l14 sig_type=std_logic lab=wl}
C {lab_pin.sym} 1920 130 0 1 {name=l15 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1850 80 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=bl}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=blb}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=wl}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=q}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=qb}
C {iopin.sym} -300 -50 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p6 lab=VSS}
