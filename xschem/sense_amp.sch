v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 620 90 620 70 {lab=VDDP}
N 620 120 640 120 {lab=VDDP}
N 640 120 640 70 {lab=VDDP}
N 640 70 620 70 {lab=VDDP}
N 980 90 980 70 {lab=VDDP}
N 980 120 960 120 {lab=VDDP}
N 960 120 960 70 {lab=VDDP}
N 960 70 980 70 {lab=VDDP}
N 800 590 800 610 {lab=VSS}
N 800 560 820 560 {lab=VSS}
N 820 560 820 610 {lab=VSS}
N 820 610 800 610 {lab=VSS}
N 620 150 620 190 {lab=outm}
N 620 190 620 230 {lab=outm}
N 620 290 620 320 {lab=x1}
N 620 320 620 370 {lab=x1}
N 580 120 580 190 {lab=outp}
N 580 190 580 260 {lab=outp}
N 620 190 640 190 {lab=outm}
N 620 320 640 320 {lab=x1}
N 580 190 560 190 {lab=outp}
N 980 150 980 190 {lab=outp}
N 980 190 980 230 {lab=outp}
N 980 290 980 320 {lab=x2}
N 980 320 980 370 {lab=x2}
N 1020 120 1020 190 {lab=outm}
N 1020 190 1020 260 {lab=outm}
N 980 190 960 190 {lab=outp}
N 980 320 960 320 {lab=x2}
N 1020 190 1040 190 {lab=outm}
N 620 430 620 480 {lab=tail}
N 620 480 800 480 {lab=tail}
N 800 480 800 530 {lab=tail}
N 980 430 980 480 {lab=tail}
N 980 480 800 480 {lab=tail}
N 20 90 20 70 {lab=VDDP}
N 20 120 40 120 {lab=VDDP}
N 40 120 40 70 {lab=VDDP}
N 40 70 20 70 {lab=VDDP}
N 20 370 20 350 {lab=VDDP}
N 20 400 40 400 {lab=VDDP}
N 40 400 40 350 {lab=VDDP}
N 40 350 20 350 {lab=VDDP}
N 1580 90 1580 70 {lab=VDDP}
N 1580 120 1560 120 {lab=VDDP}
N 1560 120 1560 70 {lab=VDDP}
N 1560 70 1580 70 {lab=VDDP}
N 1580 370 1580 350 {lab=VDDP}
N 1580 400 1560 400 {lab=VDDP}
N 1560 400 1560 350 {lab=VDDP}
N 1560 350 1580 350 {lab=VDDP}
N 20 870 20 850 {lab=VDDP}
N 20 900 40 900 {lab=VDDP}
N 40 900 40 850 {lab=VDDP}
N 40 850 20 850 {lab=VDDP}
N 370 870 370 850 {lab=VDDP}
N 370 900 390 900 {lab=VDDP}
N 390 900 390 850 {lab=VDDP}
N 390 850 370 850 {lab=VDDP}
N 20 1190 20 1210 {lab=VSS}
N 20 1160 40 1160 {lab=VSS}
N 40 1160 40 1210 {lab=VSS}
N 40 1210 20 1210 {lab=VSS}
N 20 930 20 980 {lab=q}
N 20 980 20 1030 {lab=q}
N 370 930 370 980 {lab=q}
N 370 980 20 980 {lab=q}
N -20 900 -20 980 {lab=outm}
N -20 980 -20 1060 {lab=outm}
N 370 980 390 980 {lab=q}
N -20 980 -40 980 {lab=outm}
N 20 1090 20 1110 {lab=s1}
N 20 1110 20 1130 {lab=s1}
N 20 1110 40 1110 {lab=s1}
N 920 870 920 850 {lab=VDDP}
N 920 900 940 900 {lab=VDDP}
N 940 900 940 850 {lab=VDDP}
N 940 850 920 850 {lab=VDDP}
N 1270 870 1270 850 {lab=VDDP}
N 1270 900 1290 900 {lab=VDDP}
N 1290 900 1290 850 {lab=VDDP}
N 1290 850 1270 850 {lab=VDDP}
N 1620 870 1620 850 {lab=VDDP}
N 1620 900 1640 900 {lab=VDDP}
N 1640 900 1640 850 {lab=VDDP}
N 1640 850 1620 850 {lab=VDDP}
N 920 1290 920 1310 {lab=VSS}
N 920 1260 940 1260 {lab=VSS}
N 940 1260 940 1310 {lab=VSS}
N 940 1310 920 1310 {lab=VSS}
N 920 930 920 980 {lab=qn}
N 920 980 920 1030 {lab=qn}
N 1270 930 1270 980 {lab=qn}
N 1270 980 920 980 {lab=qn}
N 1620 930 1620 980 {lab=qn}
N 1620 980 1270 980 {lab=qn}
N 880 900 880 980 {lab=outp}
N 880 980 880 1060 {lab=outp}
N 1620 980 1640 980 {lab=qn}
N 880 980 860 980 {lab=outp}
N 920 1090 920 1110 {lab=r1}
N 920 1110 920 1130 {lab=r1}
N 920 1110 940 1110 {lab=r1}
N 920 1190 920 1210 {lab=r2}
N 920 1210 920 1230 {lab=r2}
N 920 1210 940 1210 {lab=r2}
N 2220 870 2220 850 {lab=VDDP}
N 2220 900 2240 900 {lab=VDDP}
N 2240 900 2240 850 {lab=VDDP}
N 2240 850 2220 850 {lab=VDDP}
N 2570 870 2570 850 {lab=VDDP}
N 2570 900 2590 900 {lab=VDDP}
N 2590 900 2590 850 {lab=VDDP}
N 2590 850 2570 850 {lab=VDDP}
N 2220 1190 2220 1210 {lab=VSS}
N 2220 1160 2240 1160 {lab=VSS}
N 2240 1160 2240 1210 {lab=VSS}
N 2240 1210 2220 1210 {lab=VSS}
N 2220 930 2220 980 {lab=done}
N 2220 980 2220 1030 {lab=done}
N 2570 930 2570 980 {lab=done}
N 2570 980 2220 980 {lab=done}
N 2180 900 2180 980 {lab=outm}
N 2180 980 2180 1060 {lab=outm}
N 2570 980 2590 980 {lab=done}
N 2180 980 2160 980 {lab=outm}
N 2220 1090 2220 1110 {lab=d1}
N 2220 1110 2220 1130 {lab=d1}
N 2220 1110 2240 1110 {lab=d1}
N 620 260 690 260 {lab=VSS}
N 580 400 560 400 {lab=bl}
N 620 400 690 400 {lab=VSS}
N 980 260 910 260 {lab=VSS}
N 1020 400 1040 400 {lab=blb}
N 980 400 910 400 {lab=VSS}
N 760 560 740 560 {lab=sae}
N 20 150 20 170 {lab=outm}
N -20 120 -40 120 {lab=sae}
N 20 430 20 450 {lab=x1}
N -20 400 -40 400 {lab=sae}
N 1580 150 1580 170 {lab=outp}
N 1620 120 1640 120 {lab=sae}
N 1580 430 1580 450 {lab=x2}
N 1620 400 1640 400 {lab=sae}
N 330 900 310 900 {lab=qn}
N 20 1060 90 1060 {lab=VSS}
N -20 1160 -40 1160 {lab=qn}
N 1230 900 1210 900 {lab=q}
N 1580 900 1560 900 {lab=rst_n}
N 920 1060 990 1060 {lab=VSS}
N 880 1160 860 1160 {lab=q}
N 920 1160 990 1160 {lab=VSS}
N 880 1260 860 1260 {lab=rst_n}
N 2530 900 2510 900 {lab=outp}
N 2220 1060 2290 1060 {lab=VSS}
N 2180 1160 2160 1160 {lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=P1
l=0.375u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 0 {name=l1 sig_type=std_logic lab=VDDP}
T {3 x 0.375 um, under half the area
of N1, since its offset reaches
the input at lower gain} 500 100 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=N1
l=0.375u
w=6.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6.6 x 0.375 um, most of the area,
since the input pair is in triode
at a vdd input and passes this
offset at full weight} 500 240 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=I1
l=0.36u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input pair 2.2 x 0.36 um, 0.8 um2
holds its own offset near 6 mV, and
its channel charge, which kicks the
bitlines when the x nodes fall,
grows with the area} 500 380 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 1 {name=P2
l=0.375u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 70 0 1 {name=l2 sig_type=std_logic lab=VDDP}
T {3 x 0.375 um, under half the area
of N1, since its offset reaches
the input at lower gain} 1100 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 1 {name=N2
l=0.375u
w=6.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {6.6 x 0.375 um, most of the area,
since the input pair is in triode
at a vdd input and passes this
offset at full weight} 1100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 1 {name=I2
l=0.36u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input pair 2.2 x 0.36 um, 0.8 um2
holds its own offset near 6 mV, and
its channel charge, which kicks the
bitlines when the x nodes fall,
grows with the area} 1100 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 560 0 0 {name=T
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 610 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {2 um tail, sets the load
on sae with R1 to R4} 940 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 190 0 1 {name=l4 sig_type=std_logic lab=outm}
C {lab_pin.sym} 640 320 0 1 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 560 190 0 0 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 190 0 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 320 0 0 {name=l8 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1040 190 0 1 {name=l9 sig_type=std_logic lab=outm}
C {lab_pin.sym} 800 480 0 1 {name=l10 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=R1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l11 sig_type=std_logic lab=VDDP}
T {0.3 um reset, light load
on the latch and on sae} 160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=R3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 350 0 0 {name=l12 sig_type=std_logic lab=VDDP}
T {0.3 um reset, light load
on the latch and on sae} 160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 120 0 1 {name=R2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 70 0 1 {name=l13 sig_type=std_logic lab=VDDP}
T {0.3 um reset, light load
on the latch and on sae} 1440 100 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 1 {name=R4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 350 0 1 {name=l14 sig_type=std_logic lab=VDDP}
T {0.3 um reset, light load
on the latch and on sae} 1440 380 0 1 0.2 0.2 {}
T {sr latch, q = nand(outm, qn)} -100 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=SP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 850 0 0 {name=l15 sig_type=std_logic lab=VDDP}
T {0.3 um, light load
on outm and outp} -100 880 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 900 0 0 {name=SP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 850 0 0 {name=l16 sig_type=std_logic lab=VDDP}
T {0.3 um, light load
on outm and outp} 510 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=SN1
l=0.13u
w=0.18u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {0.18 um, q swings with outm
alone, and this width evens
the two latch loads} -100 1040 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=SN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1210 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {0.3 um, light load
on outm and outp} -100 1140 0 1 0.2 0.2 {}
C {lab_pin.sym} 390 980 0 1 {name=l18 sig_type=std_logic lab=q}
C {lab_pin.sym} -40 980 0 0 {name=l19 sig_type=std_logic lab=outm}
C {lab_pin.sym} 40 1110 0 1 {name=l20 sig_type=std_logic lab=s1}
T {qn = nand(outp, q, rst_n), rst_n low clears q while sae is low} 800 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=RP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 850 0 0 {name=l21 sig_type=std_logic lab=VDDP}
T {0.3 um, light load
on outm and outp} 800 880 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 900 0 0 {name=RP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1270 850 0 0 {name=l22 sig_type=std_logic lab=VDDP}
T {0.3 um, light load
on outm and outp} 1410 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=RP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 850 0 0 {name=l23 sig_type=std_logic lab=VDDP}
T {0.3 um, light load
on outm and outp} 1760 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1060 0 0 {name=RN1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {0.45 um for the
three-high stack} 800 1040 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1160 0 0 {name=RN2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {0.45 um for the
three-high stack} 800 1140 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1260 0 0 {name=RN3
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1310 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {0.45 um for the
three-high stack} 800 1240 0 1 0.2 0.2 {}
C {lab_pin.sym} 1640 980 0 1 {name=l25 sig_type=std_logic lab=qn}
C {lab_pin.sym} 860 980 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 1110 0 1 {name=l27 sig_type=std_logic lab=r1}
C {lab_pin.sym} 940 1210 0 1 {name=l28 sig_type=std_logic lab=r2}
T {done = nand(outm, outp), high once resolved} 2100 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=DP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 850 0 0 {name=l29 sig_type=std_logic lab=VDDP}
T {0.3 um, light load
on outm and outp} 2100 880 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 900 0 0 {name=DP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2570 850 0 0 {name=l30 sig_type=std_logic lab=VDDP}
T {0.3 um, light load
on outm and outp} 2710 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1060 0 0 {name=DN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {0.3 um, light load
on outm and outp} 2100 1040 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1160 0 0 {name=DN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 1210 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {0.3 um, light load
on outm and outp} 2100 1140 0 1 0.2 0.2 {}
C {lab_pin.sym} 2590 980 0 1 {name=l32 sig_type=std_logic lab=done}
C {lab_pin.sym} 2160 980 0 0 {name=l33 sig_type=std_logic lab=outm}
C {lab_pin.sym} 2240 1110 0 1 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 690 260 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 400 0 0 {name=l36 sig_type=std_logic lab=bl}
C {lab_pin.sym} 690 400 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 910 260 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 400 0 1 {name=l39 sig_type=std_logic lab=blb}
C {lab_pin.sym} 910 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 560 0 0 {name=l41 sig_type=std_logic lab=sae}
C {lab_pin.sym} 20 170 0 1 {name=l42 sig_type=std_logic lab=outm}
C {lab_pin.sym} -40 120 0 0 {name=l43 sig_type=std_logic lab=sae}
C {lab_pin.sym} 20 450 0 1 {name=l44 sig_type=std_logic lab=x1}
C {lab_pin.sym} -40 400 0 0 {name=l45 sig_type=std_logic lab=sae}
C {lab_pin.sym} 1580 170 0 1 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1640 120 0 1 {name=l47 sig_type=std_logic lab=sae}
C {lab_pin.sym} 1580 450 0 1 {name=l48 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1640 400 0 1 {name=l49 sig_type=std_logic lab=sae}
C {lab_pin.sym} 310 900 0 0 {name=l50 sig_type=std_logic lab=qn}
C {lab_pin.sym} 90 1060 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 1160 0 0 {name=l52 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1210 900 0 0 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 1560 900 0 0 {name=l54 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 990 1060 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1160 0 0 {name=l56 sig_type=std_logic lab=q}
C {lab_pin.sym} 990 1160 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1260 0 0 {name=l58 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 2510 900 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2290 1060 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 1160 0 0 {name=l61 sig_type=std_logic lab=outp}
C {ipin.sym} -400 0 0 0 {name=p1 lab=bl}
C {ipin.sym} -400 30 0 0 {name=p2 lab=blb}
C {ipin.sym} -400 60 0 0 {name=p3 lab=sae}
C {ipin.sym} -400 90 0 0 {name=p4 lab=rst_n}
C {opin.sym} -400 120 0 0 {name=p5 lab=q}
C {opin.sym} -400 150 0 0 {name=p6 lab=done}
C {iopin.sym} -400 180 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -400 210 0 0 {name=p8 lab=VSS}
