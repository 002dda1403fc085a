Channel function: full-scale calibration charge, differential output

.include channel_common.sp
vmode mode_s 0 0

* 0.4 pC as a 5 ns detector pulse early in period 7 of crossing 2
iq inp 0 pulse(0 80u {tzero+39.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})

.tran 1n {tzero+48.5*tclk}
.save v(out_cal_p) v(out_cal_n) v(out_sci) v(xfe.phi1) v(xfe.phi2) v(xfe.buf) v(inp)

* outputs at the end of the empty crossing 1 and of crossing 2
.meas tran base_v find par('v(out_cal_p)-v(out_cal_n)') at={tzero+32.25*tclk}
.meas tran full_v find par('v(out_cal_p)-v(out_cal_n)') at={tzero+48.25*tclk}
.meas tran out_fs_v param='full_v-base_v'
.meas tran out_cm_v find par('(v(out_cal_p)+v(out_cal_n))/2') at={tzero+48.25*tclk}

* non-overlap gaps at half supply over the integrating periods of crossing 2
.meas tran gap12_1 trig v(xfe.phi1) val={vdd/2} fall=1 td={tzero+40*tclk} targ v(xfe.phi2) val={vdd/2} rise=1 td={tzero+40*tclk}
.meas tran gap12_8 trig v(xfe.phi1) val={vdd/2} fall=8 td={tzero+40*tclk} targ v(xfe.phi2) val={vdd/2} rise=8 td={tzero+40*tclk}
.meas tran gap21_1 trig v(xfe.phi2) val={vdd/2} fall=1 td={tzero+40*tclk} targ v(xfe.phi1) val={vdd/2} rise=2 td={tzero+40*tclk}
.meas tran gap21_7 trig v(xfe.phi2) val={vdd/2} fall=7 td={tzero+40*tclk} targ v(xfe.phi1) val={vdd/2} rise=8 td={tzero+40*tclk}
.meas tran gap_ns param='min(min(gap12_1,gap12_8),min(gap21_1,gap21_7))*1e9'

.control
run
wrdata function_waves.txt v(out_cal_p) v(out_cal_n) v(out_sci) v(xfe.buf)
.endc
.end
