v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 0 0 0 {name=Xdly VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {dlygate4sd3_1 sets the clear pulse,
0.29 ns wide at ff, the shortest} -50 50 0 0 0.2 0.2 {}
N -60 0 -40 0 {lab=clk}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=clk}
N 40 0 60 0 {lab=clk_late}
C {lab_pin.sym} 60 0 0 1 {name=l2 sig_type=std_logic lab=clk_late}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 300 0 0 0 {name=Xclear VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {clear = clk low and clk_late high,
so only the falling edge makes a pulse} 250 50 0 0 0.2 0.2 {}
N 220 -20 240 -20 {lab=clk}
C {lab_pin.sym} 220 -20 0 0 {name=l3 sig_type=std_logic lab=clk}
N 220 20 240 20 {lab=clk_late}
C {lab_pin.sym} 220 20 0 0 {name=l4 sig_type=std_logic lab=clk_late}
N 360 0 380 0 {lab=clear}
C {lab_pin.sym} 380 0 0 1 {name=l5 sig_type=std_logic lab=clear}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 0 0 0 {name=Xreset VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {nor2_1 for three flop reset pins} 550 50 0 0 0.2 0.2 {}
N 520 -20 540 -20 {lab=clear}
C {lab_pin.sym} 520 -20 0 0 {name=l6 sig_type=std_logic lab=clear}
N 520 20 540 20 {lab=prst}
C {lab_pin.sym} 520 20 0 0 {name=l7 sig_type=std_logic lab=prst}
N 660 0 680 0 {lab=reset_n}
C {lab_pin.sym} 680 0 0 1 {name=l8 sig_type=std_logic lab=reset_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 250 0 0 {name=Xisae VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {inv_1, light local load} -50 300 0 0 0.2 0.2 {}
N -60 250 -40 250 {lab=sae}
C {lab_pin.sym} -60 250 0 0 {name=l9 sig_type=std_logic lab=sae}
N 40 250 60 250 {lab=sae_n}
C {lab_pin.sym} 60 250 0 1 {name=l10 sig_type=std_logic lab=sae_n}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 0 400 0 0 {name=Xdone VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {done_or = not(done and not rwl1): low once a decided
amplifier raises done and the replica wordline, whose
driver and load are a wordline's, is off} -50 450 0 0 0.2 0.2 {}
N -80 380 -60 380 {lab=rwl1}
C {lab_pin.sym} -80 380 0 0 {name=l11 sig_type=std_logic lab=rwl1}
N -80 420 -60 420 {lab=done}
C {lab_pin.sym} -80 420 0 0 {name=l29 sig_type=std_logic lab=done}
N 60 400 80 400 {lab=done_or}
C {lab_pin.sym} 80 400 0 1 {name=l12 sig_type=std_logic lab=done_or}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 400 250 0 0 {name=Xwl VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {and2_2 for the wl_en fan-out} 350 300 0 0 0.2 0.2 {}
N 320 230 340 230 {lab=act}
C {lab_pin.sym} 320 230 0 0 {name=l13 sig_type=std_logic lab=act}
N 320 270 340 270 {lab=sae_n}
C {lab_pin.sym} 320 270 0 0 {name=l14 sig_type=std_logic lab=sae_n}
N 460 250 480 250 {lab=wl_en}
C {lab_pin.sym} 480 250 0 1 {name=l15 sig_type=std_logic lab=wl_en}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 400 450 0 0 {name=Xrwl VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {and2_2 as for wl_en, whose fan-out\nthe replica wordline path copies; reads only} 350 500 0 0 0.2 0.2 {}
N 320 430 340 430 {lab=rd}
C {lab_pin.sym} 320 430 0 0 {name=l16 sig_type=std_logic lab=rd}
N 320 470 340 470 {lab=sae_n}
C {lab_pin.sym} 320 470 0 0 {name=l17 sig_type=std_logic lab=sae_n}
N 460 450 480 450 {lab=rwl_en}
C {lab_pin.sym} 480 450 0 1 {name=l18 sig_type=std_logic lab=rwl_en}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 400 650 0 0 {name=Xpre VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {pre_b = not(act and done_or): the bitlines are precharged
after a read once done_or falls, and at the falling edge
that clears act; nand2_2 drives the inv_4} 350 700 0 0 0.2 0.2 {}
N 320 630 340 630 {lab=act}
C {lab_pin.sym} 320 630 0 0 {name=l19 sig_type=std_logic lab=act}
N 320 670 340 670 {lab=done_or}
C {lab_pin.sym} 320 670 0 0 {name=l20 sig_type=std_logic lab=done_or}
N 460 650 480 650 {lab=pre_b}
C {lab_pin.sym} 480 650 0 1 {name=l22 sig_type=std_logic lab=pre_b}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 650 0 0 {name=Xpreb VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {inv_4, pre_n fans out
to 16 columns} 650 750 0 0 0.2 0.2 {}
N 640 650 660 650 {lab=pre_b}
C {lab_pin.sym} 640 650 0 0 {name=l23 sig_type=std_logic lab=pre_b}
N 740 650 760 650 {lab=pre_n}
C {lab_pin.sym} 760 650 0 1 {name=l28 sig_type=std_logic lab=pre_n}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 850 0 0 {name=Xrpre VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {buf_1, one replica column} 350 900 0 0 0.2 0.2 {}
N 340 850 360 850 {lab=rd}
C {lab_pin.sym} 340 850 0 0 {name=l24 sig_type=std_logic lab=rd}
N 440 850 460 850 {lab=rpre_n}
C {lab_pin.sym} 460 850 0 1 {name=l25 sig_type=std_logic lab=rpre_n}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 400 1000 0 0 {name=Xwenb VDD=VDDP VSS=VSS prefix=sg13g2_ }
T {buf_4, wen fans out
to 16 columns} 350 1050 0 0 0.2 0.2 {}
N 340 1000 360 1000 {lab=wr}
C {lab_pin.sym} 340 1000 0 0 {name=l26 sig_type=std_logic lab=wr}
N 440 1000 460 1000 {lab=wen}
C {lab_pin.sym} 460 1000 0 1 {name=l27 sig_type=std_logic lab=wen}
T {every cell is powered from VDDP and VSS} -100 -200 0 0 0.3 0.3 {}
T {act, rd and wr come straight from registers that reset_n clears
at every falling edge, so at each rising edge they can only rise
and no pulse starts from the access of the previous cycle} -100 -320 0 0 0.25 0.25 {}
C {ipin.sym} -500 -100 0 0 {name=p1 lab=clk}
C {ipin.sym} -500 -70 0 0 {name=p2 lab=act}
C {ipin.sym} -500 -40 0 0 {name=p3 lab=rd}
C {ipin.sym} -500 -10 0 0 {name=p4 lab=wr}
C {ipin.sym} -500 20 0 0 {name=p5 lab=sae}
C {ipin.sym} -500 50 0 0 {name=p6 lab=done}
C {ipin.sym} -500 65 0 0 {name=p16 lab=rwl1}
C {ipin.sym} -500 80 0 0 {name=p7 lab=prst}
C {opin.sym} -500 110 0 0 {name=p8 lab=wl_en}
C {opin.sym} -500 140 0 0 {name=p9 lab=rwl_en}
C {opin.sym} -500 170 0 0 {name=p10 lab=pre_n}
C {opin.sym} -500 200 0 0 {name=p11 lab=rpre_n}
C {opin.sym} -500 230 0 0 {name=p12 lab=wen}
C {opin.sym} -500 260 0 0 {name=p13 lab=reset_n}
C {iopin.sym} -500 290 0 0 {name=p14 lab=VDDP}
C {iopin.sym} -500 320 0 0 {name=p15 lab=VSS}
