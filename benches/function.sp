Channel function: full-scale calibration charge, then an empty crossing

.include channel_common.sp
vmode mode_s 0 0

* 0.4 pC as a 5 ns detector pulse early in period 7 of crossing 3; crossings 2
* and 4 are empty
iq inp 0 pulse(0 80u {tready+23.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})

.tran 1n {tready+48.5*tclk}

.control
save v(out_cal_p) v(out_cal_n) v(xfe.phi1) v(xfe.phi2) v(xfe.v_cm)
run
let diff = v(out_cal_p)-v(out_cal_n)
let cm = (v(out_cal_p)+v(out_cal_n))/2

* outputs at the end of the empty crossing 2, of crossing 3 and of the empty crossing 4
let t1 = tready+16.25*tclk
let t2 = tready+32.25*tclk
let t3 = tready+48.25*tclk
meas tran base_v find diff at=$&t1
meas tran full_v find diff at=$&t2
meas tran after_v find diff at=$&t3
meas tran out_cm_v find cm at=$&t2
let out_fs_v = full_v-base_v
print out_fs_v

* baseline after the full-scale crossing, the baseline_cal rows
let residual_signed_pct = 100*(after_v-base_v)/out_fs_v
let residual_pct = abs(residual_signed_pct)
print residual_signed_pct residual_pct

* output common mode against v_cm at the end of each integrating period of crossing 3
let cm_high_mv = -1e9
let cm_low_mv = 1e9
let k = 0
while k < 8
  let t = tready+(24+k+0.95)*tclk
  meas tran cm_k find cm at=$&t
  meas tran v_cm_k find v(xfe.v_cm) at=$&t
  let cm_high_mv = max(cm_high_mv, (cm_k-v_cm_k)*1e3)
  let cm_low_mv = min(cm_low_mv, (cm_k-v_cm_k)*1e3)
  let k = k+1
end
print cm_high_mv cm_low_mv

* smallest non-overlap gap at half supply over the integrating periods of crossing 3
let half = @vsupply[dc]/2
let start = tready+24*tclk
meas tran g12a trig v(xfe.phi1) val=$&half fall=1 td=$&start targ v(xfe.phi2) val=$&half rise=1 td=$&start
meas tran g12b trig v(xfe.phi1) val=$&half fall=8 td=$&start targ v(xfe.phi2) val=$&half rise=8 td=$&start
meas tran g21a trig v(xfe.phi2) val=$&half fall=1 td=$&start targ v(xfe.phi1) val=$&half rise=2 td=$&start
meas tran g21b trig v(xfe.phi2) val=$&half fall=7 td=$&start targ v(xfe.phi1) val=$&half rise=8 td=$&start
let gap_ns = min(vecmin(g12a), vecmin(g12b))
let gap_ns = min(gap_ns, min(vecmin(g21a), vecmin(g21b)))*1e9
print gap_ns
.endc
.end
