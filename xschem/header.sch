v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=VDD}
N 20 0 40 0 {lab=VDD}
N 40 0 40 -50 {lab=VDD}
N 40 -50 20 -50 {lab=VDD}
N 20 190 20 210 {lab=VSS}
N 20 160 40 160 {lab=VSS}
N 40 160 40 210 {lab=VSS}
N 40 210 20 210 {lab=VSS}
N 20 30 20 80 {lab=hg}
N 20 80 20 130 {lab=hg}
N -20 0 -20 80 {lab=header_on}
N -20 80 -20 160 {lab=header_on}
N 20 80 40 80 {lab=hg}
N -20 80 -40 80 {lab=header_on}
N 520 -30 520 -50 {lab=VDD}
N 520 0 540 0 {lab=VDD}
N 540 0 540 -50 {lab=VDD}
N 540 -50 520 -50 {lab=VDD}
N 520 330 520 350 {lab=VSS}
N 520 300 540 300 {lab=VSS}
N 540 300 540 350 {lab=VSS}
N 540 350 520 350 {lab=VSS}
N 520 30 520 150 {lab=VDDP}
N 520 150 520 270 {lab=VDDP}
N 520 150 540 150 {lab=VDDP}
N 480 0 460 0 {lab=hg}
N 480 300 460 300 {lab=discharge}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=GP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VDD}
T {gate driver on VDD, works
while VDDP is off} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=GN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {gate driver on VDD, works
while VDDP is off} 160 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 80 0 1 {name=l3 sig_type=std_logic lab=hg}
C {lab_pin.sym} -40 80 0 0 {name=l4 sig_type=std_logic lab=header_on}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=H
l=0.13u
w=160u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -50 0 0 {name=l5 sig_type=std_logic lab=VDD}
T {160 um in 32 fingers holds VDDP
within 5 % of VDD while the 16 sense
amplifiers decide, and charges VDDP
within 4 ns} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=D
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 350 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {1 um pull-down empties
VDDP in power-down} 660 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 150 0 1 {name=l7 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 460 0 0 0 {name=l8 sig_type=std_logic lab=hg}
C {lab_pin.sym} 460 300 0 0 {name=l9 sig_type=std_logic lab=discharge}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VDDP}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=header_on}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=discharge}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VSS}
