v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 150 0 {lab=clkd1}
N 150 0 260 0 {lab=clkd1}
N 150 0 150 -20 {lab=clkd1}
N 1060 700 1160 700 {lab=pre_i}
N 1160 700 1260 700 {lab=pre_i}
N 1160 700 1160 680 {lab=pre_i}
N 1060 1150 1160 1150 {lab=wen_i}
N 1160 1150 1260 1150 {lab=wen_i}
N 1160 1150 1160 1130 {lab=wen_i}
N -40 0 -60 0 {lab=clk}
N 340 0 360 0 {lab=clkd}
N 40 200 60 200 {lab=sae_n}
N -40 200 -60 200 {lab=sae}
N 40 320 60 320 {lab=prst_n}
N -40 320 -60 320 {lab=prst}
N 40 440 60 440 {lab=done_n}
N -40 440 -60 440 {lab=done}
N 40 560 60 560 {lab=we_n}
N -40 560 -60 560 {lab=we}
N 560 200 580 200 {lab=act}
N 440 180 420 180 {lab=ce}
N 440 220 420 220 {lab=prst_n}
N 560 400 580 400 {lab=rd}
N 440 380 420 380 {lab=act}
N 440 420 420 420 {lab=we_n}
N 560 600 580 600 {lab=wr}
N 440 580 420 580 {lab=act}
N 440 620 420 620 {lab=we}
N 1060 200 1080 200 {lab=wl_en}
N 940 160 920 160 {lab=clkd}
N 940 200 920 200 {lab=act}
N 940 240 920 240 {lab=sae_n}
N 1060 450 1080 450 {lab=rwl_en}
N 940 410 920 410 {lab=clkd}
N 940 450 920 450 {lab=rd}
N 940 490 920 490 {lab=sae_n}
N 940 660 920 660 {lab=clkd}
N 940 700 920 700 {lab=act}
N 940 740 920 740 {lab=done_n}
N 1340 700 1360 700 {lab=pre_n}
N 1060 950 1080 950 {lab=rpre_n}
N 940 930 920 930 {lab=clkd}
N 940 970 920 970 {lab=rd}
N 940 1130 920 1130 {lab=clkd}
N 940 1170 920 1170 {lab=wr}
N 1340 1150 1360 1150 {lab=wen}
T {every cell is powered from VDDP and VSS} -100 -200 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 0 0 0 {name=Xdly1 VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {delay gate, pulses start
after the input flops settle} -50 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 0 0 0 {name=Xdly2 VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {buffer after the delay gate} 250 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 -20 0 1 {name=l1 sig_type=std_logic lab=clkd1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 200 0 0 {name=Xisae VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {inv_1, light local load} -50 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 320 0 0 {name=Xiprst VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {inv_1, light local load} -50 370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 440 0 0 {name=Xidone VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {inv_1, light local load} -50 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 560 0 0 {name=Xiwe VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {inv_1, light local load} -50 610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 500 200 0 0 {name=Xact VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {act = ce and not prst,
and2_1 for four gate loads} 450 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 500 400 0 0 {name=Xrd VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {read, and2_1 light load} 450 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 500 600 0 0 {name=Xwr VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {write, and2_1 light load} 450 650 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_2.sym} 1000 200 0 0 {name=Xwl VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {and3_2 for the
wl_en fan-out} 950 260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1000 450 0 0 {name=Xrwl VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {and3_1, one replica row,
reads only} 950 510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1000 700 0 0 {name=Xpre VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {and3_1 drives only the buf_4,
precharge returns at done} 950 760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1300 700 0 0 {name=Xpreb VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {buf_4, pre_n fans out
to 16 columns} 1260 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 680 0 1 {name=l2 sig_type=std_logic lab=pre_i}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 950 0 0 {name=Xrpre VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {and2_1, one replica column} 950 1000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 1150 0 0 {name=Xwen VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {and2_1 drives only the buf_4} 950 1200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1300 1150 0 0 {name=Xwenb VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {buf_4, wen fans out
to 16 columns} 1260 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 1130 0 1 {name=l3 sig_type=std_logic lab=wen_i}
C {lab_pin.sym} -60 0 0 0 {name=l4 sig_type=std_logic lab=clk}
C {lab_pin.sym} 360 0 0 1 {name=l5 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 60 200 0 1 {name=l6 sig_type=std_logic lab=sae_n}
C {lab_pin.sym} -60 200 0 0 {name=l7 sig_type=std_logic lab=sae}
C {lab_pin.sym} 60 320 0 1 {name=l8 sig_type=std_logic lab=prst_n}
C {lab_pin.sym} -60 320 0 0 {name=l9 sig_type=std_logic lab=prst}
C {lab_pin.sym} 60 440 0 1 {name=l10 sig_type=std_logic lab=done_n}
C {lab_pin.sym} -60 440 0 0 {name=l11 sig_type=std_logic lab=done}
C {lab_pin.sym} 60 560 0 1 {name=l12 sig_type=std_logic lab=we_n}
C {lab_pin.sym} -60 560 0 0 {name=l13 sig_type=std_logic lab=we}
C {lab_pin.sym} 580 200 0 1 {name=l14 sig_type=std_logic lab=act}
C {lab_pin.sym} 420 180 0 0 {name=l15 sig_type=std_logic lab=ce}
C {lab_pin.sym} 420 220 0 0 {name=l16 sig_type=std_logic lab=prst_n}
C {lab_pin.sym} 580 400 0 1 {name=l17 sig_type=std_logic lab=rd}
C {lab_pin.sym} 420 380 0 0 {name=l18 sig_type=std_logic lab=act}
C {lab_pin.sym} 420 420 0 0 {name=l19 sig_type=std_logic lab=we_n}
C {lab_pin.sym} 580 600 0 1 {name=l20 sig_type=std_logic lab=wr}
C {lab_pin.sym} 420 580 0 0 {name=l21 sig_type=std_logic lab=act}
C {lab_pin.sym} 420 620 0 0 {name=l22 sig_type=std_logic lab=we}
C {lab_pin.sym} 1080 200 0 1 {name=l23 sig_type=std_logic lab=wl_en}
C {lab_pin.sym} 920 160 0 0 {name=l24 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 920 200 0 0 {name=l25 sig_type=std_logic lab=act}
C {lab_pin.sym} 920 240 0 0 {name=l26 sig_type=std_logic lab=sae_n}
C {lab_pin.sym} 1080 450 0 1 {name=l27 sig_type=std_logic lab=rwl_en}
C {lab_pin.sym} 920 410 0 0 {name=l28 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 920 450 0 0 {name=l29 sig_type=std_logic lab=rd}
C {lab_pin.sym} 920 490 0 0 {name=l30 sig_type=std_logic lab=sae_n}
C {lab_pin.sym} 920 660 0 0 {name=l31 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 920 700 0 0 {name=l32 sig_type=std_logic lab=act}
C {lab_pin.sym} 920 740 0 0 {name=l33 sig_type=std_logic lab=done_n}
C {lab_pin.sym} 1360 700 0 1 {name=l34 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 1080 950 0 1 {name=l35 sig_type=std_logic lab=rpre_n}
C {lab_pin.sym} 920 930 0 0 {name=l36 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 920 970 0 0 {name=l37 sig_type=std_logic lab=rd}
C {lab_pin.sym} 920 1130 0 0 {name=l38 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 920 1170 0 0 {name=l39 sig_type=std_logic lab=wr}
C {lab_pin.sym} 1360 1150 0 1 {name=l40 sig_type=std_logic lab=wen}
C {ipin.sym} -500 -100 0 0 {name=p1 lab=clk}
C {ipin.sym} -500 -70 0 0 {name=p2 lab=ce}
C {ipin.sym} -500 -40 0 0 {name=p3 lab=we}
C {ipin.sym} -500 -10 0 0 {name=p4 lab=sae}
C {ipin.sym} -500 20 0 0 {name=p5 lab=done}
C {ipin.sym} -500 50 0 0 {name=p6 lab=prst}
C {opin.sym} -500 80 0 0 {name=p7 lab=wl_en}
C {opin.sym} -500 110 0 0 {name=p8 lab=rwl_en}
C {opin.sym} -500 140 0 0 {name=p9 lab=pre_n}
C {opin.sym} -500 170 0 0 {name=p10 lab=rpre_n}
C {opin.sym} -500 200 0 0 {name=p11 lab=wen}
C {iopin.sym} -500 230 0 0 {name=p12 lab=VDDP}
C {iopin.sym} -500 260 0 0 {name=p13 lab=VSS}
