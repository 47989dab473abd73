.subckt replica_core rwl1 rpre_n sae VDD VDDP VSS

* Every cell holds a hardwired 0 (qb at VDD), so the replica current flows
* through the pass gate and the pull-down in series, as in an array cell.

* first half: six replica cells on rwl1, two dummies
Xr1_0 rbl1 VDD rwl1 q_r1_0 VDD VDD VSS bitcell
Xr1_1 rbl1 VDD rwl1 q_r1_1 VDD VDD VSS bitcell
Xr1_2 rbl1 VDD rwl1 q_r1_2 VDD VDD VSS bitcell
Xr1_3 rbl1 VDD rwl1 q_r1_3 VDD VDD VSS bitcell
Xr1_4 rbl1 VDD rwl1 q_r1_4 VDD VDD VSS bitcell
Xr1_5 rbl1 VDD rwl1 q_r1_5 VDD VDD VSS bitcell
Xd1_6 rbl1 VDD VSS q_d1_6 VDD VDD VSS bitcell
Xd1_7 rbl1 VDD VSS q_d1_7 VDD VDD VSS bitcell
XPre1 rbl1 rpre_n VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
Xinv1 rbl1 rwl2 VDDP VSS rbl_inverter

* second half: six replica cells on rwl2, two dummies
Xr2_0 rbl2 VDD rwl2 q_r2_0 VDD VDD VSS bitcell
Xr2_1 rbl2 VDD rwl2 q_r2_1 VDD VDD VSS bitcell
Xr2_2 rbl2 VDD rwl2 q_r2_2 VDD VDD VSS bitcell
Xr2_3 rbl2 VDD rwl2 q_r2_3 VDD VDD VSS bitcell
Xr2_4 rbl2 VDD rwl2 q_r2_4 VDD VDD VSS bitcell
Xr2_5 rbl2 VDD rwl2 q_r2_5 VDD VDD VSS bitcell
Xd2_6 rbl2 VDD VSS q_d2_6 VDD VDD VSS bitcell
Xd2_7 rbl2 VDD VSS q_d2_7 VDD VDD VSS bitcell
XPre2 rbl2 rpre_n VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
Xsaed rbl2 sae VDDP VSS sae_driver

.ends
