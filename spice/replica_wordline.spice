.subckt replica_wordline rwl1 rwl_en clamp sae_n VDDP VSS

* rwl_en carries the load of wl_en: the four low predecode gates and the wire
Xgate rwl_low VDDP VDDP rwl_en VDDP VSS sg13g2_and3_1
Xen_load1 en_load1 VSS VSS rwl_en VDDP VSS sg13g2_and3_1
Xen_load2 en_load2 VSS VSS rwl_en VDDP VSS sg13g2_and3_1
Xen_load3 en_load3 VSS VSS rwl_en VDDP VSS sg13g2_and3_1
Xwire_en rwl_en VSS cparasitic c=4f

* rwl_low carries the load of a low predecode line: four wordline drivers and
* the wire; the three dummies have their high input off, so they never switch
Xdriver rwl1 rwl_low VDDP sae_n clamp VDDP VSS wl_driver
Xlow_load1 low_load1 rwl_low VSS VDDP clamp VDDP VSS wl_driver
Xlow_load2 low_load2 rwl_low VSS VDDP clamp VDDP VSS wl_driver
Xlow_load3 low_load3 rwl_low VSS VDDP clamp VDDP VSS wl_driver
Xwire_low rwl_low VSS cparasitic c=4f

* The replica wordline carries an array wordline's load less the six replica
* cells and the drawn core's own rwl1 wiring (about 5 fF), so rwl1 rises with
* the wordline of the read.
Xwire_rwl1 rwl1 VSS cparasitic c=17f
.ends
