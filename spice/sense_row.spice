.subckt sense_row bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ sae rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done VDDP VSS

* bit 15 sits at the far end of sae, so its done is the one the control waits for
Xsa0 bl0 blb0 sae rst_n q0 done0 VDDP VSS sense_amp
Xsa1 bl1 blb1 sae rst_n q1 done1 VDDP VSS sense_amp
Xsa2 bl2 blb2 sae rst_n q2 done2 VDDP VSS sense_amp
Xsa3 bl3 blb3 sae rst_n q3 done3 VDDP VSS sense_amp
Xsa4 bl4 blb4 sae rst_n q4 done4 VDDP VSS sense_amp
Xsa5 bl5 blb5 sae rst_n q5 done5 VDDP VSS sense_amp
Xsa6 bl6 blb6 sae rst_n q6 done6 VDDP VSS sense_amp
Xsa7 bl7 blb7 sae rst_n q7 done7 VDDP VSS sense_amp
Xsa8 bl8 blb8 sae rst_n q8 done8 VDDP VSS sense_amp
Xsa9 bl9 blb9 sae rst_n q9 done9 VDDP VSS sense_amp
Xsa10 bl10 blb10 sae rst_n q10 done10 VDDP VSS sense_amp
Xsa11 bl11 blb11 sae rst_n q11 done11 VDDP VSS sense_amp
Xsa12 bl12 blb12 sae rst_n q12 done12 VDDP VSS sense_amp
Xsa13 bl13 blb13 sae rst_n q13 done13 VDDP VSS sense_amp
Xsa14 bl14 blb14 sae rst_n q14 done14 VDDP VSS sense_amp
Xsa15 bl15 blb15 sae rst_n q15 done VDDP VSS sense_amp

* sae and rst_n along the row and from the driver, about 50 um of Metal3
Xwire_sae sae VSS cparasitic c=10f
Xwire_rst rst_n VSS cparasitic c=6f
.ends
