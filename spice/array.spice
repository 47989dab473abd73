.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ sae rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done VDD VDDP VSS

Xcol0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din0 VDD VDDP VSS column
Xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din1 VDD VDDP VSS column
Xcol2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din2 VDD VDDP VSS column
Xcol3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din3 VDD VDDP VSS column
Xcol4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din4 VDD VDDP VSS column
Xcol5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din5 VDD VDDP VSS column
Xcol6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din6 VDD VDDP VSS column
Xcol7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din7 VDD VDDP VSS column
Xcol8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din8 VDD VDDP VSS column
Xcol9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din9 VDD VDDP VSS column
Xcol10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din10 VDD VDDP VSS column
Xcol11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din11 VDD VDDP VSS column
Xcol12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din12 VDD VDDP VSS column
Xcol13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din13 VDD VDDP VSS column
Xcol14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din14 VDD VDDP VSS column
Xcol15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din15 VDD VDDP VSS column

Xsense bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ sae rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done VDDP VSS sense_row

* Wordline wire, 16 drawn cells (60 um), with the drawn cell's coupling to
* the gates: 14 fF brings the row to the extracted drawn row's 1.36 fF a cell
* (make array-loads, tt)
Xwire_wl0 wl0 VSS cparasitic c=14f
Xwire_wl1 wl1 VSS cparasitic c=14f
Xwire_wl2 wl2 VSS cparasitic c=14f
Xwire_wl3 wl3 VSS cparasitic c=14f
Xwire_wl4 wl4 VSS cparasitic c=14f
Xwire_wl5 wl5 VSS cparasitic c=14f
Xwire_wl6 wl6 VSS cparasitic c=14f
Xwire_wl7 wl7 VSS cparasitic c=14f
Xwire_wl8 wl8 VSS cparasitic c=14f
Xwire_wl9 wl9 VSS cparasitic c=14f
Xwire_wl10 wl10 VSS cparasitic c=14f
Xwire_wl11 wl11 VSS cparasitic c=14f
Xwire_wl12 wl12 VSS cparasitic c=14f
Xwire_wl13 wl13 VSS cparasitic c=14f
Xwire_wl14 wl14 VSS cparasitic c=14f
Xwire_wl15 wl15 VSS cparasitic c=14f

* precharge and write enables across the 16 columns
Xwire_pre pre_n VSS cparasitic c=8f
Xwire_wen wen VSS cparasitic c=8f
.ends
