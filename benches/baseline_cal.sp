Channel baseline after a full-scale calibration charge

.include channel_common.sp
vmode mode_s 0 0

* 0.4 pC early in period 7 of crossing 3; crossings 2 and 4 are empty
iq inp 0 pulse(0 80u {tready+23.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})

.tran 1n {tready+48.5*tclk}

.control
save v(out_cal_p) v(out_cal_n)
run
let diff = v(out_cal_p)-v(out_cal_n)
let t1 = tready+16.25*tclk
let t2 = tready+32.25*tclk
let t3 = tready+48.25*tclk
meas tran before_v find diff at=$&t1
meas tran full_v find diff at=$&t2
meas tran after_v find diff at=$&t3
let residual_signed_pct = 100*(after_v-before_v)/(full_v-before_v)
let residual_pct = abs(residual_signed_pct)
print residual_signed_pct residual_pct
.endc
.end
