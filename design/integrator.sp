* Switched-capacitor integrator: int_sc around int_ota

.include int_ota.sp
.include int_sc.sp

* out_p and out_n are the OTA outputs themselves (the case-5 fix in int_sc).
* While start is high the integrator sits in IRST and the OTA's CMFB at its
* references.
.subckt integrator buf v_refi v_boot v_pre v_icm v_cm phi1 phi2 irst start ib out_p out_n vdd vss
xstart irst start irst_int vdd vss int_sc_start
xsc buf v_refi v_boot v_pre v_icm v_cm phi1 phi2 irst_int out_p out_n ip in vdd vss int_sc
xota ip in out_p out_n phi1 phi2 irst_int start v_cm ib vdd vss int_ota

* estimated wire loads between the capacitors and the OTA, 0.1 fF/um
cw_irst_int irst_int vss 5f
cw_ip ip vss 5f
cw_in in vss 5f
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f
.ends integrator
