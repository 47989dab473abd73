.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n wen din VDD VDDP VSS

* precharge and write driver
Xpre bl blb pre_n VDDP precharge
Xwrite bl blb din wen VDDP VSS write_driver

* cells
Xc0 bl blb wl0 q0 qb0 VDD VSS bitcell
Xc1 bl blb wl1 q1 qb1 VDD VSS bitcell
Xc2 bl blb wl2 q2 qb2 VDD VSS bitcell
Xc3 bl blb wl3 q3 qb3 VDD VSS bitcell
Xc4 bl blb wl4 q4 qb4 VDD VSS bitcell
Xc5 bl blb wl5 q5 qb5 VDD VSS bitcell
Xc6 bl blb wl6 q6 qb6 VDD VSS bitcell
Xc7 bl blb wl7 q7 qb7 VDD VSS bitcell
Xc8 bl blb wl8 q8 qb8 VDD VSS bitcell
Xc9 bl blb wl9 q9 qb9 VDD VSS bitcell
Xc10 bl blb wl10 q10 qb10 VDD VSS bitcell
Xc11 bl blb wl11 q11 qb11 VDD VSS bitcell
Xc12 bl blb wl12 q12 qb12 VDD VSS bitcell
Xc13 bl blb wl13 q13 qb13 VDD VSS bitcell
Xc14 bl blb wl14 q14 qb14 VDD VSS bitcell
Xc15 bl blb wl15 q15 qb15 VDD VSS bitcell

* Bitline wire, 16 drawn rows (52 um of Metal2), with what the drawn cell
* adds to the pass-gate drain over these junctions: 8.9 fF brings the column to
* the extracted drawn column's 0.73 fF a row (make array-loads, tt)
Xwire_bl bl VSS cparasitic c=8.9f
Xwire_blb blb VSS cparasitic c=8.9f
.ends
