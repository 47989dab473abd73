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
N 370 -30 370 -50 {lab=VDDP}
N 370 0 390 0 {lab=VDDP}
N 390 0 390 -50 {lab=VDDP}
N 390 -50 370 -50 {lab=VDDP}
N 20 290 20 310 {lab=VSS}
N 20 260 40 260 {lab=VSS}
N 40 260 40 310 {lab=VSS}
N 40 310 20 310 {lab=VSS}
N 20 30 20 80 {lab=wlb}
N 20 80 20 130 {lab=wlb}
N 370 30 370 80 {lab=wlb}
N 370 80 20 80 {lab=wlb}
N -20 0 -20 80 {lab=a}
N -20 80 -20 160 {lab=a}
N 370 80 390 80 {lab=wlb}
N -20 80 -40 80 {lab=a}
N 20 190 20 210 {lab=n1}
N 20 210 20 230 {lab=n1}
N 20 210 40 210 {lab=n1}
N 920 -30 920 -50 {lab=VDDP}
N 920 0 940 0 {lab=VDDP}
N 940 0 940 -50 {lab=VDDP}
N 940 -50 920 -50 {lab=VDDP}
N 920 190 920 210 {lab=VSS}
N 920 160 940 160 {lab=VSS}
N 940 160 940 210 {lab=VSS}
N 940 210 920 210 {lab=VSS}
N 920 30 920 80 {lab=wl}
N 920 80 920 130 {lab=wl}
N 880 0 880 80 {lab=wlb}
N 880 80 880 160 {lab=wlb}
N 920 80 940 80 {lab=wl}
N 880 80 860 80 {lab=wlb}
N 1420 190 1420 210 {lab=VSS}
N 1420 160 1440 160 {lab=VSS}
N 1440 160 1440 210 {lab=VSS}
N 1440 210 1420 210 {lab=VSS}
N 330 0 310 0 {lab=b}
N 20 160 90 160 {lab=VSS}
N -20 260 -40 260 {lab=b}
N 1420 130 1420 110 {lab=wl}
N 1380 160 1360 160 {lab=wl_clamp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=NP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VDDP}
T {input nand, sized to drive
the final inverter} -100 -20 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 0 0 0 {name=NP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 -50 0 0 {name=l2 sig_type=std_logic lab=VDDP}
T {input nand, sized to drive
the final inverter} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=NN1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input nand, sized to drive
the final inverter} -100 140 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=NN2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 310 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {input nand, sized to drive
the final inverter} -100 240 0 1 0.2 0.2 {}
C {lab_pin.sym} 390 80 0 1 {name=l4 sig_type=std_logic lab=wlb}
C {lab_pin.sym} -40 80 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 40 210 0 1 {name=l6 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=IP
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -50 0 0 {name=l7 sig_type=std_logic lab=VDDP}
T {2.0/0.8 um drives about
18 fF of wordline} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=IN
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 210 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {2.0/0.8 um drives about
18 fF of wordline} 1060 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 80 0 1 {name=l9 sig_type=std_logic lab=wl}
C {lab_pin.sym} 860 80 0 0 {name=l10 sig_type=std_logic lab=wlb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=C
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 210 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {0.3 um clamp holds wl low
from VDD while VDDP is off} 1560 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 310 0 0 0 {name=l12 sig_type=std_logic lab=b}
C {lab_pin.sym} 90 160 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 260 0 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 110 0 1 {name=l15 sig_type=std_logic lab=wl}
C {lab_pin.sym} 1360 160 0 0 {name=l16 sig_type=std_logic lab=wl_clamp}
C {opin.sym} -400 -200 0 0 {name=p1 lab=wl}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=a}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=b}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=wl_clamp}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}
