Mode change: calibration, science with a full-scale charge, calibration

.include channel_common.sp
.param sar_clock=1

* Crossings count from tready (period 0 of crossing 2). The empty calibration
* reference is crossing 4, the last before the change, since crossing 2 read
* 3 mV under it at ss_cold before the amplifier's bias filters got their own
* bypass; crossings 2 and 3 are printed to show that settling.
* mode_in rises in period 8 of crossing 4 and falls in period 8 of crossing 8;
* the sequencer applies each change at the next period 0: science in crossings
* 5 to 8, calibration again from crossing 9
vmode mode_s 0 pwl(0 0 {tready+40*tclk} 0 {tready+40*tclk+0.2n} {vdd} {tready+104*tclk} {vdd}
+ {tready+104*tclk+0.2n} 0)

* 18 pC early in period 7 of crossing 6
iq inp 0 pulse(0 3.6m {tready+71.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})

.tran 1n {tready+144.5*tclk}

.control
save v(out_cal_p) v(out_cal_n) v(sci_s)
run
let diff = v(out_cal_p)-v(out_cal_n)

* calibration outputs at the ends of crossings 2 and 3 (settling), 4 (reference),
* 9 (first after the change back) and 10
let t = tready+16.25*tclk
meas tran cal_c2_v find diff at=$&t
let t = tready+32.25*tclk
meas tran cal_c3_v find diff at=$&t
let t = tready+48.25*tclk
meas tran cal_reference_v find diff at=$&t
let t = tready+128.25*tclk
meas tran cal_first_v find diff at=$&t
let t = tready+144.25*tclk
meas tran cal_second_v find diff at=$&t

* sampled science outputs of crossings 5 (first after the change), 6 (full
* scale), 7 (after it) and 8 (reference, the last science crossing)
let t = tready+64*tclk
meas tran sci_first_v find v(sci_s) at=$&t
let t = tready+80*tclk
meas tran sci_full_v find v(sci_s) at=$&t
let t = tready+96*tclk
meas tran sci_after_v find v(sci_s) at=$&t
let t = tready+112*tclk
meas tran sci_reference_v find v(sci_s) at=$&t

* changes in percent of each mode's full scale
let full_cal = 0.44
let full_sci = sci_full_v-sci_reference_v
let sci_change_pct = 100*(sci_first_v-sci_reference_v)/full_sci
let sci_after_full_pct = 100*(sci_after_v-sci_reference_v)/full_sci
let cal_change_pct = 100*(cal_first_v-cal_reference_v)/full_cal
let cal_second_pct = 100*(cal_second_v-cal_reference_v)/full_cal
let cal_c2_pct = 100*(cal_c2_v-cal_reference_v)/full_cal
let cal_c3_pct = 100*(cal_c3_v-cal_reference_v)/full_cal
print cal_reference_v sci_reference_v full_sci
print sci_change_pct sci_after_full_pct cal_change_pct cal_second_pct cal_c2_pct cal_c3_pct
.endc
.end
