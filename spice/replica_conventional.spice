.subckt replica_conventional rwl1 rpre_n sae VDD VDDP VSS match_load=24.488f

* six replica cells on rwl1, ten dummies, each a hardwired 0 as in the
* cascade
Xr_0 rbl VDD rwl1 q_r_0 VDD VDD VSS bitcell
Xr_1 rbl VDD rwl1 q_r_1 VDD VDD VSS bitcell
Xr_2 rbl VDD rwl1 q_r_2 VDD VDD VSS bitcell
Xr_3 rbl VDD rwl1 q_r_3 VDD VDD VSS bitcell
Xr_4 rbl VDD rwl1 q_r_4 VDD VDD VSS bitcell
Xr_5 rbl VDD rwl1 q_r_5 VDD VDD VSS bitcell
Xd_6 rbl VDD VSS q_d_6 VDD VDD VSS bitcell
Xd_7 rbl VDD VSS q_d_7 VDD VDD VSS bitcell
Xd_8 rbl VDD VSS q_d_8 VDD VDD VSS bitcell
Xd_9 rbl VDD VSS q_d_9 VDD VDD VSS bitcell
Xd_10 rbl VDD VSS q_d_10 VDD VDD VSS bitcell
Xd_11 rbl VDD VSS q_d_11 VDD VDD VSS bitcell
Xd_12 rbl VDD VSS q_d_12 VDD VDD VSS bitcell
Xd_13 rbl VDD VSS q_d_13 VDD VDD VSS bitcell
Xd_14 rbl VDD VSS q_d_14 VDD VDD VSS bitcell
Xd_15 rbl VDD VSS q_d_15 VDD VDD VSS bitcell

* fixed loads of both cascade halves: two precharge drains, the inverter
* input of the first half, and the sae driver that the real path uses too
XPre1 rbl rpre_n VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XPre2 rbl rpre_n VDDP VDDP sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
Xinv_load rbl rwl_load VDDP VSS rbl_inverter
Cwire_rwl_load rwl_load VSS 1.1f
Xsaed rbl sae VDDP VSS sae_driver

* 16-row wire plus the load that matches the mean delay of the cascade. The
* wires are plain capacitors, sized as the kit's estimates at wcs, because the
* extracted cascade's wiring does not follow the cap corner either and the
* match must hold at every corner.
Cwire_rbl rbl VSS {6.6f + match_load}
Cwire_rwl1 rwl1 VSS 1.1f
.ends
