Channel baseline after a full-scale science charge

.include channel_common.sp
.param sar_clock=1
vmode mode_s 0 {vdd}

* 18 pC early in period 7 of crossing 3; crossings 2 and 4 are empty
iq inp 0 pulse(0 3.6m {tready+23.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})

.tran 1n {tready+48.5*tclk}

.control
save v(sci_s)
run

* sampled science outputs of crossings 2, 3 and 4
let t2 = tready+16*tclk
let t3 = tready+32*tclk
let t4 = tready+48*tclk
meas tran before_v find v(sci_s) at=$&t2
meas tran full_v find v(sci_s) at=$&t3
meas tran after_v find v(sci_s) at=$&t4

* The limit is a lone maximum, so the residual is printed as a magnitude and signed beside it.
let residual_signed_pct = 100*(after_v-before_v)/(full_v-before_v)
let residual_pct = abs(residual_signed_pct)
print residual_signed_pct residual_pct
.endc
.end
