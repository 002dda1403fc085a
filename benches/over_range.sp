Over-range: twice the calibration full scale, then two empty crossings

.include channel_common.sp
vmode mode_s 0 0

* Crossings count from tready (period 0 of crossing 2). The empty reference is
* crossing 4, as in the mode-change deck; crossings 2 and 3 are printed to show
* the settling after the bypass.
* 0.8 pC early in period 7 of crossing 5; crossings 6 and 7 are empty
iq inp 0 pulse(0 160u {tready+55.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})

.tran 1n {tready+96.5*tclk}

.control
save v(out_cal_p) v(out_cal_n) v(out_sci)
run
let diff = v(out_cal_p)-v(out_cal_n)

* calibration outputs at the ends of crossings 2, 3, 4 (reference), 6 and 7
let t = tready+16.25*tclk
meas tran cal_c2_v find diff at=$&t
let t = tready+32.25*tclk
meas tran cal_c3_v find diff at=$&t
let t = tready+48.25*tclk
meas tran cal_reference_v find diff at=$&t
let t = tready+80.25*tclk
meas tran cal_first_v find diff at=$&t
let t = tready+96.25*tclk
meas tran cal_second_v find diff at=$&t

* amplifier baseline in period 7.5 of crossings 2, 3, 4 (reference), 6 and 7
let t = tready+7.5*tclk
meas tran csa_c2_v find v(out_sci) at=$&t
let t = tready+23.5*tclk
meas tran csa_c3_v find v(out_sci) at=$&t
let t = tready+39.5*tclk
meas tran csa_reference_v find v(out_sci) at=$&t
let t = tready+71.5*tclk
meas tran csa_first_v find v(out_sci) at=$&t
let t = tready+87.5*tclk
meas tran csa_second_v find v(out_sci) at=$&t

* in percent of full scale: 0.44 V at the output, 0.25 V at the amplifier
let cal_first_pct = 100*(cal_first_v-cal_reference_v)/0.44
let cal_second_pct = 100*(cal_second_v-cal_reference_v)/0.44
let csa_first_pct = 100*(csa_first_v-csa_reference_v)/0.25
let csa_second_pct = 100*(csa_second_v-csa_reference_v)/0.25
let cal_c2_pct = 100*(cal_c2_v-cal_reference_v)/0.44
let cal_c3_pct = 100*(cal_c3_v-cal_reference_v)/0.44
let csa_c2_pct = 100*(csa_c2_v-csa_reference_v)/0.25
let csa_c3_pct = 100*(csa_c3_v-csa_reference_v)/0.25
print cal_first_pct cal_second_pct csa_first_pct csa_second_pct
print cal_c2_pct cal_c3_pct csa_c2_pct csa_c3_pct
.endc
.end
