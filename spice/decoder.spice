.subckt decoder a0 a0n a1 a1n a2 a2n a3 a3n wl_en wl_clamp sae sae_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDDP VSS

* low predecode carries the wordline timing
Xlow0 low0 a1n a0n wl_en VDDP VSS sg13g2_and3_1
Xlow1 low1 a1n a0 wl_en VDDP VSS sg13g2_and3_1
Xlow2 low2 a1 a0n wl_en VDDP VSS sg13g2_and3_1
Xlow3 low3 a1 a0 wl_en VDDP VSS sg13g2_and3_1

* high predecode settles before wl_en
Xhigh0 high0 a3n a2n VDDP VSS sg13g2_and2_1
Xhigh1 high1 a3n a2 VDDP VSS sg13g2_and2_1
Xhigh2 high2 a3 a2n VDDP VSS sg13g2_and2_1
Xhigh3 high3 a3 a2 VDDP VSS sg13g2_and2_1

* sae ends every wordline through one inverter and the drivers' nand, with
* the replica wordline driver on the same line
Xstop sae_n sae VDDP VSS sg13g2_inv_4
Xwire_sae_n sae_n VSS cparasitic c=10f

Xwl0 wl0 low0 high0 sae_n wl_clamp VDDP VSS wl_driver
Xwl1 wl1 low1 high0 sae_n wl_clamp VDDP VSS wl_driver
Xwl2 wl2 low2 high0 sae_n wl_clamp VDDP VSS wl_driver
Xwl3 wl3 low3 high0 sae_n wl_clamp VDDP VSS wl_driver
Xwl4 wl4 low0 high1 sae_n wl_clamp VDDP VSS wl_driver
Xwl5 wl5 low1 high1 sae_n wl_clamp VDDP VSS wl_driver
Xwl6 wl6 low2 high1 sae_n wl_clamp VDDP VSS wl_driver
Xwl7 wl7 low3 high1 sae_n wl_clamp VDDP VSS wl_driver
Xwl8 wl8 low0 high2 sae_n wl_clamp VDDP VSS wl_driver
Xwl9 wl9 low1 high2 sae_n wl_clamp VDDP VSS wl_driver
Xwl10 wl10 low2 high2 sae_n wl_clamp VDDP VSS wl_driver
Xwl11 wl11 low3 high2 sae_n wl_clamp VDDP VSS wl_driver
Xwl12 wl12 low0 high3 sae_n wl_clamp VDDP VSS wl_driver
Xwl13 wl13 low1 high3 sae_n wl_clamp VDDP VSS wl_driver
Xwl14 wl14 low2 high3 sae_n wl_clamp VDDP VSS wl_driver
Xwl15 wl15 low3 high3 sae_n wl_clamp VDDP VSS wl_driver

* predecode lines along the driver column, about 40 um of Metal2
Xwire_low0 low0 VSS cparasitic c=4f
Xwire_low1 low1 VSS cparasitic c=4f
Xwire_low2 low2 VSS cparasitic c=4f
Xwire_low3 low3 VSS cparasitic c=4f
Xwire_high0 high0 VSS cparasitic c=4f
Xwire_high1 high1 VSS cparasitic c=4f
Xwire_high2 high2 VSS cparasitic c=4f
Xwire_high3 high3 VSS cparasitic c=4f
Xwire_clamp wl_clamp VSS cparasitic c=6f
.ends
