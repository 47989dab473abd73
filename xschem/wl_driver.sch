v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=NP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=VDDP}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=VDDP}
N 20 30 20 50 {lab=wlb}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=wlb}
N -20 0 -40 0 {lab=a}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=a}
N 20 0 40 0 {lab=VDDP}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=NP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 320 -30 320 -50 {lab=VDDP}
C {lab_pin.sym} 320 -50 0 1 {name=l5 sig_type=std_logic lab=VDDP}
N 320 30 320 50 {lab=wlb}
C {lab_pin.sym} 320 50 0 1 {name=l6 sig_type=std_logic lab=wlb}
N 280 0 260 0 {lab=b}
C {lab_pin.sym} 260 0 0 0 {name=l7 sig_type=std_logic lab=b}
N 320 0 340 0 {lab=VDDP}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=NP3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -30 620 -50 {lab=VDDP}
C {lab_pin.sym} 620 -50 0 1 {name=l9 sig_type=std_logic lab=VDDP}
N 620 30 620 50 {lab=wlb}
C {lab_pin.sym} 620 50 0 1 {name=l10 sig_type=std_logic lab=wlb}
N 580 0 560 0 {lab=en}
C {lab_pin.sym} 560 0 0 0 {name=l11 sig_type=std_logic lab=en}
N 620 0 640 0 {lab=VDDP}
C {lab_pin.sym} 640 0 0 1 {name=l12 sig_type=std_logic lab=VDDP}
T {1.2 um, raises wlb as soon as
en falls, which ends the wordline} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=NN3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 150 {lab=wlb}
C {lab_pin.sym} 20 150 0 1 {name=l13 sig_type=std_logic lab=wlb}
N 20 230 20 250 {lab=n2}
C {lab_pin.sym} 20 250 0 1 {name=l14 sig_type=std_logic lab=n2}
N -20 200 -40 200 {lab=en}
C {lab_pin.sym} -40 200 0 0 {name=l15 sig_type=std_logic lab=en}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {en next to wlb, so a falling en
leaves n1 and n2 behind and
raises wlb alone} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=NN2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 310 20 290 {lab=n2}
C {lab_pin.sym} 20 290 0 1 {name=l17 sig_type=std_logic lab=n2}
N 20 370 20 390 {lab=n1}
C {lab_pin.sym} 20 390 0 1 {name=l18 sig_type=std_logic lab=n1}
N -20 340 -40 340 {lab=b}
C {lab_pin.sym} -40 340 0 0 {name=l19 sig_type=std_logic lab=b}
N 20 340 40 340 {lab=VSS}
C {lab_pin.sym} 40 340 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {three 1.2 um in series pull wlb
as fast as the two 0.8 um before} 60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=NN1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 450 20 430 {lab=n1}
C {lab_pin.sym} 20 430 0 1 {name=l21 sig_type=std_logic lab=n1}
N 20 510 20 530 {lab=VSS}
C {lab_pin.sym} 20 530 0 1 {name=l22 sig_type=std_logic lab=VSS}
N -20 480 -40 480 {lab=a}
C {lab_pin.sym} -40 480 0 0 {name=l23 sig_type=std_logic lab=a}
N 20 480 40 480 {lab=VSS}
C {lab_pin.sym} 40 480 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=IP
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 -30 1120 -50 {lab=VDDP}
C {lab_pin.sym} 1120 -50 0 1 {name=l25 sig_type=std_logic lab=VDDP}
N 1120 30 1120 50 {lab=wl}
C {lab_pin.sym} 1120 50 0 1 {name=l26 sig_type=std_logic lab=wl}
N 1080 0 1060 0 {lab=wlb}
C {lab_pin.sym} 1060 0 0 0 {name=l27 sig_type=std_logic lab=wlb}
N 1120 0 1140 0 {lab=VDDP}
C {lab_pin.sym} 1140 0 0 1 {name=l28 sig_type=std_logic lab=VDDP}
T {2.0 um raises about
25 fF of wordline} 1160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=IN
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 170 1120 150 {lab=wl}
C {lab_pin.sym} 1120 150 0 1 {name=l29 sig_type=std_logic lab=wl}
N 1120 230 1120 250 {lab=VSS}
C {lab_pin.sym} 1120 250 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1080 200 1060 200 {lab=wlb}
C {lab_pin.sym} 1060 200 0 0 {name=l31 sig_type=std_logic lab=wlb}
N 1120 200 1140 200 {lab=VSS}
C {lab_pin.sym} 1140 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {1.6 um takes the wordline
below 10 % within about
0.1 ns at ss} 1160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=C
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 170 1620 150 {lab=wl}
C {lab_pin.sym} 1620 150 0 1 {name=l33 sig_type=std_logic lab=wl}
N 1620 230 1620 250 {lab=VSS}
C {lab_pin.sym} 1620 250 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1580 200 1560 200 {lab=wl_clamp}
C {lab_pin.sym} 1560 200 0 0 {name=l35 sig_type=std_logic lab=wl_clamp}
N 1620 200 1640 200 {lab=VSS}
C {lab_pin.sym} 1640 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {0.3 um clamp holds wl low
from VDD while VDDP is off} 1660 180 0 0 0.2 0.2 {}
T {wlb = nand(a, b, en), wl = not wlb} -100 -150 0 0 0.2 0.2 {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=wl}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=a}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=b}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=wl_clamp}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}
