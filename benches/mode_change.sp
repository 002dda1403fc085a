Mode change: calibration, science with a full-scale charge, calibration

.include channel_common.sp
.param sar_clock=1

* mode_in rises in period 8 of crossing 2 and falls in period 8 of crossing 6;
* the sequencer applies each change at the next period 0
vmode mode_s 0 pwl(0 0 {tzero+40*tclk} 0 {tzero+40*tclk+0.2n} {vdd} {tzero+104*tclk} {vdd}
+ {tzero+104*tclk+0.2n} 0)

* 18 pC early in period 7 of crossing 4
iq inp 0 pulse(0 3.6m {tzero+71.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})

.tran 1n {tzero+144.5*tclk}

.control
save v(out_cal_p) v(out_cal_n) v(sci_s)
run
let diff = v(out_cal_p)-v(out_cal_n)

* calibration outputs at the ends of crossings 2 (reference), 7 and 8
let t = tzero+48.25*tclk
meas tran cal_reference_v find diff at=$&t
let t = tzero+128.25*tclk
meas tran cal_first_v find diff at=$&t
let t = tzero+144.25*tclk
meas tran cal_second_v find diff at=$&t

* sampled science outputs of crossings 3 (first after the change), 4 (full
* scale), 5 (after it) and 6 (reference)
let t = tzero+64*tclk
meas tran sci_first_v find v(sci_s) at=$&t
let t = tzero+80*tclk
meas tran sci_full_v find v(sci_s) at=$&t
let t = tzero+96*tclk
meas tran sci_after_v find v(sci_s) at=$&t
let t = tzero+112*tclk
meas tran sci_reference_v find v(sci_s) at=$&t

* changes in percent of each mode's full scale
let full_cal = 0.44
let full_sci = sci_full_v-sci_reference_v
let sci_change_pct = 100*(sci_first_v-sci_reference_v)/full_sci
let sci_after_full_pct = 100*(sci_after_v-sci_reference_v)/full_sci
let cal_change_pct = 100*(cal_first_v-cal_reference_v)/full_cal
let cal_second_pct = 100*(cal_second_v-cal_reference_v)/full_cal
print cal_reference_v sci_reference_v full_sci
print sci_change_pct sci_after_full_pct cal_change_pct cal_second_pct
.endc
.end
