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
N 20 30 20 80 {lab=out}
N 20 80 20 130 {lab=out}
N -20 0 -20 80 {lab=in}
N -20 80 -20 160 {lab=in}
N 20 80 40 80 {lab=out}
N -20 80 -40 80 {lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P
l=0.13u
w=1.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VDDP}
T {pull-up four times the pull-down, so it
trips high on the falling replica bitline} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {pulls rwl2 down only between
reads, so kept small} 160 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 80 0 1 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} -40 80 0 0 {name=l4 sig_type=std_logic lab=in}
C {ipin.sym} -300 -150 0 0 {name=p1 lab=in}
C {opin.sym} -300 -120 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -90 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -300 -60 0 0 {name=p4 lab=VSS}
