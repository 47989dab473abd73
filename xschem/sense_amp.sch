v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=VDDP}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=VDDP}
N 20 30 20 50 {lab=outm}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=outm}
N -20 0 -40 0 {lab=outp}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=outp}
N 20 0 40 0 {lab=VDDP}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VDDP}
T {4 x 0.2 um, raises the winning output
and sets the metastable level near
half the supply, above the detectors} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=P2
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 -30 720 -50 {lab=VDDP}
C {lab_pin.sym} 720 -50 0 1 {name=l5 sig_type=std_logic lab=VDDP}
N 720 30 720 50 {lab=outp}
C {lab_pin.sym} 720 50 0 1 {name=l6 sig_type=std_logic lab=outp}
N 680 0 660 0 {lab=outm}
C {lab_pin.sym} 660 0 0 0 {name=l7 sig_type=std_logic lab=outm}
N 720 0 740 0 {lab=VDDP}
C {lab_pin.sym} 740 0 0 1 {name=l8 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=N1
l=0.2u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 150 {lab=outm}
C {lab_pin.sym} 20 150 0 1 {name=l9 sig_type=std_logic lab=outm}
N 20 230 20 250 {lab=x1}
C {lab_pin.sym} 20 250 0 1 {name=l10 sig_type=std_logic lab=x1}
N -20 200 -40 200 {lab=outp}
C {lab_pin.sym} -40 200 0 0 {name=l11 sig_type=std_logic lab=outp}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {6 x 0.2 um, short for fast regeneration,
1.2 um2 for its share of the offset} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=N2
l=0.2u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 170 720 150 {lab=outp}
C {lab_pin.sym} 720 150 0 1 {name=l13 sig_type=std_logic lab=outp}
N 720 230 720 250 {lab=x2}
C {lab_pin.sym} 720 250 0 1 {name=l14 sig_type=std_logic lab=x2}
N 680 200 660 200 {lab=outm}
C {lab_pin.sym} 660 200 0 0 {name=l15 sig_type=std_logic lab=outm}
N 720 200 740 200 {lab=VSS}
C {lab_pin.sym} 740 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=I1
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 370 20 350 {lab=x1}
C {lab_pin.sym} 20 350 0 1 {name=l17 sig_type=std_logic lab=x1}
N 20 430 20 450 {lab=tail}
C {lab_pin.sym} 20 450 0 1 {name=l18 sig_type=std_logic lab=tail}
N -20 400 -40 400 {lab=bl}
C {lab_pin.sym} -40 400 0 0 {name=l19 sig_type=std_logic lab=bl}
N 20 400 40 400 {lab=VSS}
C {lab_pin.sym} 40 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {input pair 4 x 0.2 um, 0.8 um2 as before,
so the channel charge that kicks the
bitlines is unchanged} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=I2
l=0.2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 370 720 350 {lab=x2}
C {lab_pin.sym} 720 350 0 1 {name=l21 sig_type=std_logic lab=x2}
N 720 430 720 450 {lab=tail}
C {lab_pin.sym} 720 450 0 1 {name=l22 sig_type=std_logic lab=tail}
N 680 400 660 400 {lab=blb}
C {lab_pin.sym} 660 400 0 0 {name=l23 sig_type=std_logic lab=blb}
N 720 400 740 400 {lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 600 0 0 {name=T
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 570 370 550 {lab=tail}
C {lab_pin.sym} 370 550 0 1 {name=l25 sig_type=std_logic lab=tail}
N 370 630 370 650 {lab=VSS}
C {lab_pin.sym} 370 650 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 330 600 310 600 {lab=sae}
C {lab_pin.sym} 310 600 0 0 {name=l27 sig_type=std_logic lab=sae}
N 370 600 390 600 {lab=VSS}
C {lab_pin.sym} 390 600 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {3 um tail, the read at ss
resolves within 0.5 ns} 410 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=R1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 -30 1420 -50 {lab=VDDP}
C {lab_pin.sym} 1420 -50 0 1 {name=l29 sig_type=std_logic lab=VDDP}
N 1420 30 1420 50 {lab=outm}
C {lab_pin.sym} 1420 50 0 1 {name=l30 sig_type=std_logic lab=outm}
N 1380 0 1360 0 {lab=sae}
C {lab_pin.sym} 1360 0 0 0 {name=l31 sig_type=std_logic lab=sae}
N 1420 0 1440 0 {lab=VDDP}
C {lab_pin.sym} 1440 0 0 1 {name=l32 sig_type=std_logic lab=VDDP}
T {0.3 um resets, done falls
within 1 ns of sae} 1460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=R2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1720 -30 1720 -50 {lab=VDDP}
C {lab_pin.sym} 1720 -50 0 1 {name=l33 sig_type=std_logic lab=VDDP}
N 1720 30 1720 50 {lab=outp}
C {lab_pin.sym} 1720 50 0 1 {name=l34 sig_type=std_logic lab=outp}
N 1680 0 1660 0 {lab=sae}
C {lab_pin.sym} 1660 0 0 0 {name=l35 sig_type=std_logic lab=sae}
N 1720 0 1740 0 {lab=VDDP}
C {lab_pin.sym} 1740 0 0 1 {name=l36 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=R3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 170 1420 150 {lab=VDDP}
C {lab_pin.sym} 1420 150 0 1 {name=l37 sig_type=std_logic lab=VDDP}
N 1420 230 1420 250 {lab=x1}
C {lab_pin.sym} 1420 250 0 1 {name=l38 sig_type=std_logic lab=x1}
N 1380 200 1360 200 {lab=sae}
C {lab_pin.sym} 1360 200 0 0 {name=l39 sig_type=std_logic lab=sae}
N 1420 200 1440 200 {lab=VDDP}
C {lab_pin.sym} 1440 200 0 1 {name=l40 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=R4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1720 170 1720 150 {lab=VDDP}
C {lab_pin.sym} 1720 150 0 1 {name=l41 sig_type=std_logic lab=VDDP}
N 1720 230 1720 250 {lab=x2}
C {lab_pin.sym} 1720 250 0 1 {name=l42 sig_type=std_logic lab=x2}
N 1680 200 1660 200 {lab=sae}
C {lab_pin.sym} 1660 200 0 0 {name=l43 sig_type=std_logic lab=sae}
N 1720 200 1740 200 {lab=VDDP}
C {lab_pin.sym} 1740 200 0 1 {name=l44 sig_type=std_logic lab=VDDP}
T {im and ip rise once outm or outp has fallen below the level that both
outputs reach together, and imn and ipn veto a rise of both} 0 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=DMP
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 970 20 950 {lab=VDDP}
C {lab_pin.sym} 20 950 0 1 {name=l45 sig_type=std_logic lab=VDDP}
N 20 1030 20 1050 {lab=im}
C {lab_pin.sym} 20 1050 0 1 {name=l46 sig_type=std_logic lab=im}
N -20 1000 -40 1000 {lab=outm}
C {lab_pin.sym} -40 1000 0 0 {name=l47 sig_type=std_logic lab=outm}
N 20 1000 40 1000 {lab=VDDP}
C {lab_pin.sym} 40 1000 0 1 {name=l48 sig_type=std_logic lab=VDDP}
T {0.9 / 1.8 um trips at 0.41 to 0.50 of the
supply; near the offset both outputs fall
about that far, im and ip rise part way,
and imn and ipn keep done and q still} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=DMN
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1170 20 1150 {lab=im}
C {lab_pin.sym} 20 1150 0 1 {name=l49 sig_type=std_logic lab=im}
N 20 1230 20 1250 {lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l50 sig_type=std_logic lab=VSS}
N -20 1200 -40 1200 {lab=outm}
C {lab_pin.sym} -40 1200 0 0 {name=l51 sig_type=std_logic lab=outm}
N 20 1200 40 1200 {lab=VSS}
C {lab_pin.sym} 40 1200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=DPP
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 970 720 950 {lab=VDDP}
C {lab_pin.sym} 720 950 0 1 {name=l53 sig_type=std_logic lab=VDDP}
N 720 1030 720 1050 {lab=ip}
C {lab_pin.sym} 720 1050 0 1 {name=l54 sig_type=std_logic lab=ip}
N 680 1000 660 1000 {lab=outp}
C {lab_pin.sym} 660 1000 0 0 {name=l55 sig_type=std_logic lab=outp}
N 720 1000 740 1000 {lab=VDDP}
C {lab_pin.sym} 740 1000 0 1 {name=l56 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=DPN
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 1170 720 1150 {lab=ip}
C {lab_pin.sym} 720 1150 0 1 {name=l57 sig_type=std_logic lab=ip}
N 720 1230 720 1250 {lab=VSS}
C {lab_pin.sym} 720 1250 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 680 1200 660 1200 {lab=outp}
C {lab_pin.sym} 660 1200 0 0 {name=l59 sig_type=std_logic lab=outp}
N 720 1200 740 1200 {lab=VSS}
C {lab_pin.sym} 740 1200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=CMP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 970 1420 950 {lab=VDDP}
C {lab_pin.sym} 1420 950 0 1 {name=l61 sig_type=std_logic lab=VDDP}
N 1420 1030 1420 1050 {lab=imn}
C {lab_pin.sym} 1420 1050 0 1 {name=l62 sig_type=std_logic lab=imn}
N 1380 1000 1360 1000 {lab=im}
C {lab_pin.sym} 1360 1000 0 0 {name=l63 sig_type=std_logic lab=im}
N 1420 1000 1440 1000 {lab=VDDP}
C {lab_pin.sym} 1440 1000 0 1 {name=l64 sig_type=std_logic lab=VDDP}
T {0.3 um nmos at least, 0.15 um stopped
the macro runs with timestep too small} 1460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=CMN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 1170 1420 1150 {lab=imn}
C {lab_pin.sym} 1420 1150 0 1 {name=l65 sig_type=std_logic lab=imn}
N 1420 1230 1420 1250 {lab=VSS}
C {lab_pin.sym} 1420 1250 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 1380 1200 1360 1200 {lab=im}
C {lab_pin.sym} 1360 1200 0 0 {name=l67 sig_type=std_logic lab=im}
N 1420 1200 1440 1200 {lab=VSS}
C {lab_pin.sym} 1440 1200 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=CPP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 970 2120 950 {lab=VDDP}
C {lab_pin.sym} 2120 950 0 1 {name=l69 sig_type=std_logic lab=VDDP}
N 2120 1030 2120 1050 {lab=ipn}
C {lab_pin.sym} 2120 1050 0 1 {name=l70 sig_type=std_logic lab=ipn}
N 2080 1000 2060 1000 {lab=ip}
C {lab_pin.sym} 2060 1000 0 0 {name=l71 sig_type=std_logic lab=ip}
N 2120 1000 2140 1000 {lab=VDDP}
C {lab_pin.sym} 2140 1000 0 1 {name=l72 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=CPN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 1170 2120 1150 {lab=ipn}
C {lab_pin.sym} 2120 1150 0 1 {name=l73 sig_type=std_logic lab=ipn}
N 2120 1230 2120 1250 {lab=VSS}
C {lab_pin.sym} 2120 1250 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 2080 1200 2060 1200 {lab=ip}
C {lab_pin.sym} 2060 1200 0 0 {name=l75 sig_type=std_logic lab=ip}
N 2120 1200 2140 1200 {lab=VSS}
C {lab_pin.sym} 2140 1200 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {output latch: a decided outm sets q, a decided outp clears it,
and rst_n low clears it while sae is low} 0 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=SA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1670 20 1650 {lab=qn}
C {lab_pin.sym} 20 1650 0 1 {name=l77 sig_type=std_logic lab=qn}
N 20 1730 20 1750 {lab=sa}
C {lab_pin.sym} 20 1750 0 1 {name=l78 sig_type=std_logic lab=sa}
N -20 1700 -40 1700 {lab=im}
C {lab_pin.sym} -40 1700 0 0 {name=l79 sig_type=std_logic lab=im}
N 20 1700 40 1700 {lab=VSS}
C {lab_pin.sym} 40 1700 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {0.6 um stacks overcome
the 0.3 um keepers} 60 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=SB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1870 20 1850 {lab=sa}
C {lab_pin.sym} 20 1850 0 1 {name=l81 sig_type=std_logic lab=sa}
N 20 1930 20 1950 {lab=VSS}
C {lab_pin.sym} 20 1950 0 1 {name=l82 sig_type=std_logic lab=VSS}
N -20 1900 -40 1900 {lab=ipn}
C {lab_pin.sym} -40 1900 0 0 {name=l83 sig_type=std_logic lab=ipn}
N 20 1900 40 1900 {lab=VSS}
C {lab_pin.sym} 40 1900 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1700 0 0 {name=RA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 1670 720 1650 {lab=qi}
C {lab_pin.sym} 720 1650 0 1 {name=l85 sig_type=std_logic lab=qi}
N 720 1730 720 1750 {lab=ra}
C {lab_pin.sym} 720 1750 0 1 {name=l86 sig_type=std_logic lab=ra}
N 680 1700 660 1700 {lab=ip}
C {lab_pin.sym} 660 1700 0 0 {name=l87 sig_type=std_logic lab=ip}
N 720 1700 740 1700 {lab=VSS}
C {lab_pin.sym} 740 1700 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1900 0 0 {name=RB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 1870 720 1850 {lab=ra}
C {lab_pin.sym} 720 1850 0 1 {name=l89 sig_type=std_logic lab=ra}
N 720 1930 720 1950 {lab=VSS}
C {lab_pin.sym} 720 1950 0 1 {name=l90 sig_type=std_logic lab=VSS}
N 680 1900 660 1900 {lab=imn}
C {lab_pin.sym} 660 1900 0 0 {name=l91 sig_type=std_logic lab=imn}
N 720 1900 740 1900 {lab=VSS}
C {lab_pin.sym} 740 1900 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=LP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 1670 1420 1650 {lab=VDDP}
C {lab_pin.sym} 1420 1650 0 1 {name=l93 sig_type=std_logic lab=VDDP}
N 1420 1730 1420 1750 {lab=qi}
C {lab_pin.sym} 1420 1750 0 1 {name=l94 sig_type=std_logic lab=qi}
N 1380 1700 1360 1700 {lab=qn}
C {lab_pin.sym} 1360 1700 0 0 {name=l95 sig_type=std_logic lab=qn}
N 1420 1700 1440 1700 {lab=VDDP}
C {lab_pin.sym} 1440 1700 0 1 {name=l96 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1900 0 0 {name=LN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 1870 1420 1850 {lab=qi}
C {lab_pin.sym} 1420 1850 0 1 {name=l97 sig_type=std_logic lab=qi}
N 1420 1930 1420 1950 {lab=VSS}
C {lab_pin.sym} 1420 1950 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 1380 1900 1360 1900 {lab=qn}
C {lab_pin.sym} 1360 1900 0 0 {name=l99 sig_type=std_logic lab=qn}
N 1420 1900 1440 1900 {lab=VSS}
C {lab_pin.sym} 1440 1900 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1700 0 0 {name=LP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 1670 2120 1650 {lab=VDDP}
C {lab_pin.sym} 2120 1650 0 1 {name=l101 sig_type=std_logic lab=VDDP}
N 2120 1730 2120 1750 {lab=qn}
C {lab_pin.sym} 2120 1750 0 1 {name=l102 sig_type=std_logic lab=qn}
N 2080 1700 2060 1700 {lab=qi}
C {lab_pin.sym} 2060 1700 0 0 {name=l103 sig_type=std_logic lab=qi}
N 2120 1700 2140 1700 {lab=VDDP}
C {lab_pin.sym} 2140 1700 0 1 {name=l104 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1900 0 0 {name=LN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 1870 2120 1850 {lab=qn}
C {lab_pin.sym} 2120 1850 0 1 {name=l105 sig_type=std_logic lab=qn}
N 2120 1930 2120 1950 {lab=VSS}
C {lab_pin.sym} 2120 1950 0 1 {name=l106 sig_type=std_logic lab=VSS}
N 2080 1900 2060 1900 {lab=qi}
C {lab_pin.sym} 2060 1900 0 0 {name=l107 sig_type=std_logic lab=qi}
N 2120 1900 2140 1900 {lab=VSS}
C {lab_pin.sym} 2140 1900 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1700 0 0 {name=CL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2820 1670 2820 1650 {lab=VDDP}
C {lab_pin.sym} 2820 1650 0 1 {name=l109 sig_type=std_logic lab=VDDP}
N 2820 1730 2820 1750 {lab=qn}
C {lab_pin.sym} 2820 1750 0 1 {name=l110 sig_type=std_logic lab=qn}
N 2780 1700 2760 1700 {lab=rst_n}
C {lab_pin.sym} 2760 1700 0 0 {name=l111 sig_type=std_logic lab=rst_n}
N 2820 1700 2840 1700 {lab=VDDP}
C {lab_pin.sym} 2840 1700 0 1 {name=l112 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1700 0 0 {name=OP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3520 1670 3520 1650 {lab=VDDP}
C {lab_pin.sym} 3520 1650 0 1 {name=l113 sig_type=std_logic lab=VDDP}
N 3520 1730 3520 1750 {lab=q}
C {lab_pin.sym} 3520 1750 0 1 {name=l114 sig_type=std_logic lab=q}
N 3480 1700 3460 1700 {lab=qn}
C {lab_pin.sym} 3460 1700 0 0 {name=l115 sig_type=std_logic lab=qn}
N 3520 1700 3540 1700 {lab=VDDP}
C {lab_pin.sym} 3540 1700 0 1 {name=l116 sig_type=std_logic lab=VDDP}
T {q drives the isolation gate} 3560 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1900 0 0 {name=ON
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3520 1870 3520 1850 {lab=q}
C {lab_pin.sym} 3520 1850 0 1 {name=l117 sig_type=std_logic lab=q}
N 3520 1930 3520 1950 {lab=VSS}
C {lab_pin.sym} 3520 1950 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 3480 1900 3460 1900 {lab=qn}
C {lab_pin.sym} 3460 1900 0 0 {name=l119 sig_type=std_logic lab=qn}
N 3520 1900 3540 1900 {lab=VSS}
C {lab_pin.sym} 3540 1900 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {done = im.ipn + ip.imn, high once the latch has decided, 0.45 um
gates load im and ip lightly} 0 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=AP1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 2370 20 2350 {lab=an}
C {lab_pin.sym} 20 2350 0 1 {name=l121 sig_type=std_logic lab=an}
N 20 2430 20 2450 {lab=dn}
C {lab_pin.sym} 20 2450 0 1 {name=l122 sig_type=std_logic lab=dn}
N -20 2400 -40 2400 {lab=im}
C {lab_pin.sym} -40 2400 0 0 {name=l123 sig_type=std_logic lab=im}
N 20 2400 40 2400 {lab=VDDP}
C {lab_pin.sym} 40 2400 0 1 {name=l124 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2400 0 0 {name=AP2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 2370 720 2350 {lab=an}
C {lab_pin.sym} 720 2350 0 1 {name=l125 sig_type=std_logic lab=an}
N 720 2430 720 2450 {lab=dn}
C {lab_pin.sym} 720 2450 0 1 {name=l126 sig_type=std_logic lab=dn}
N 680 2400 660 2400 {lab=ipn}
C {lab_pin.sym} 660 2400 0 0 {name=l127 sig_type=std_logic lab=ipn}
N 720 2400 740 2400 {lab=VDDP}
C {lab_pin.sym} 740 2400 0 1 {name=l128 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=AP3
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 2570 20 2550 {lab=VDDP}
C {lab_pin.sym} 20 2550 0 1 {name=l129 sig_type=std_logic lab=VDDP}
N 20 2630 20 2650 {lab=an}
C {lab_pin.sym} 20 2650 0 1 {name=l130 sig_type=std_logic lab=an}
N -20 2600 -40 2600 {lab=ip}
C {lab_pin.sym} -40 2600 0 0 {name=l131 sig_type=std_logic lab=ip}
N 20 2600 40 2600 {lab=VDDP}
C {lab_pin.sym} 40 2600 0 1 {name=l132 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2600 0 0 {name=AP4
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 2570 720 2550 {lab=VDDP}
C {lab_pin.sym} 720 2550 0 1 {name=l133 sig_type=std_logic lab=VDDP}
N 720 2630 720 2650 {lab=an}
C {lab_pin.sym} 720 2650 0 1 {name=l134 sig_type=std_logic lab=an}
N 680 2600 660 2600 {lab=imn}
C {lab_pin.sym} 660 2600 0 0 {name=l135 sig_type=std_logic lab=imn}
N 720 2600 740 2600 {lab=VDDP}
C {lab_pin.sym} 740 2600 0 1 {name=l136 sig_type=std_logic lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=AN1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 2370 1420 2350 {lab=dn}
C {lab_pin.sym} 1420 2350 0 1 {name=l137 sig_type=std_logic lab=dn}
N 1420 2430 1420 2450 {lab=a1}
C {lab_pin.sym} 1420 2450 0 1 {name=l138 sig_type=std_logic lab=a1}
N 1380 2400 1360 2400 {lab=im}
C {lab_pin.sym} 1360 2400 0 0 {name=l139 sig_type=std_logic lab=im}
N 1420 2400 1440 2400 {lab=VSS}
C {lab_pin.sym} 1440 2400 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=AN2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 2570 1420 2550 {lab=a1}
C {lab_pin.sym} 1420 2550 0 1 {name=l141 sig_type=std_logic lab=a1}
N 1420 2630 1420 2650 {lab=VSS}
C {lab_pin.sym} 1420 2650 0 1 {name=l142 sig_type=std_logic lab=VSS}
N 1380 2600 1360 2600 {lab=ipn}
C {lab_pin.sym} 1360 2600 0 0 {name=l143 sig_type=std_logic lab=ipn}
N 1420 2600 1440 2600 {lab=VSS}
C {lab_pin.sym} 1440 2600 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=AN3
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 2370 2120 2350 {lab=dn}
C {lab_pin.sym} 2120 2350 0 1 {name=l145 sig_type=std_logic lab=dn}
N 2120 2430 2120 2450 {lab=a2}
C {lab_pin.sym} 2120 2450 0 1 {name=l146 sig_type=std_logic lab=a2}
N 2080 2400 2060 2400 {lab=ip}
C {lab_pin.sym} 2060 2400 0 0 {name=l147 sig_type=std_logic lab=ip}
N 2120 2400 2140 2400 {lab=VSS}
C {lab_pin.sym} 2140 2400 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2600 0 0 {name=AN4
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 2570 2120 2550 {lab=a2}
C {lab_pin.sym} 2120 2550 0 1 {name=l149 sig_type=std_logic lab=a2}
N 2120 2630 2120 2650 {lab=VSS}
C {lab_pin.sym} 2120 2650 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 2080 2600 2060 2600 {lab=imn}
C {lab_pin.sym} 2060 2600 0 0 {name=l151 sig_type=std_logic lab=imn}
N 2120 2600 2140 2600 {lab=VSS}
C {lab_pin.sym} 2140 2600 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2400 0 0 {name=DOP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2820 2370 2820 2350 {lab=VDDP}
C {lab_pin.sym} 2820 2350 0 1 {name=l153 sig_type=std_logic lab=VDDP}
N 2820 2430 2820 2450 {lab=done}
C {lab_pin.sym} 2820 2450 0 1 {name=l154 sig_type=std_logic lab=done}
N 2780 2400 2760 2400 {lab=dn}
C {lab_pin.sym} 2760 2400 0 0 {name=l155 sig_type=std_logic lab=dn}
N 2820 2400 2840 2400 {lab=VDDP}
C {lab_pin.sym} 2840 2400 0 1 {name=l156 sig_type=std_logic lab=VDDP}
T {done drives the control
from the far end of the row} 2860 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2600 0 0 {name=DON
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2820 2570 2820 2550 {lab=done}
C {lab_pin.sym} 2820 2550 0 1 {name=l157 sig_type=std_logic lab=done}
N 2820 2630 2820 2650 {lab=VSS}
C {lab_pin.sym} 2820 2650 0 1 {name=l158 sig_type=std_logic lab=VSS}
N 2780 2600 2760 2600 {lab=dn}
C {lab_pin.sym} 2760 2600 0 0 {name=l159 sig_type=std_logic lab=dn}
N 2820 2600 2840 2600 {lab=VSS}
C {lab_pin.sym} 2840 2600 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=bl}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=blb}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=sae}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=rst_n}
C {opin.sym} -600 -280 0 0 {name=p5 lab=q}
C {opin.sym} -600 -250 0 0 {name=p6 lab=done}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VSS}
