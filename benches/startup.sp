Channel start-up: from the supply at 90 % until baseline and output common mode settle

.include channel_common.sp
vmode mode_s 0 0

* The supply ramps from 0 in 1 us; the power-on reset lets rst_n rise at 90 %.
.param ramp=1
.param trstn=0.9u

.control
save v(out_sci) v(out_cal_p) v(out_cal_n)
let t90 = 0.9e-6
let unset = 1e9
set failed = 0

* settled values: from the operating point with the supply steady, in crossing 2,
* the first after the bypass has opened (second review, case 1)
alterparam ramp = 0
alterparam trstn = 19.27e-9
reset
tran 1n 1.0u
* A run that stops early leaves its measures unset, and the bench prints no figure.
let settled_base_v = unset
let settled_cm_v = unset
let cm = (v(out_cal_p)+v(out_cal_n))/2
let tb = tzero+(32+7.5)*tclk
let tc = tzero+(32+16.25)*tclk
meas tran settled_base_v find v(out_sci) at=$&tb
meas tran settled_cm_v find cm at=$&tc
if settled_base_v = unset
  set failed = 1
end
if settled_cm_v = unset
  set failed = 1
end
set settled_base = $&settled_base_v
set settled_cm = $&settled_cm_v

* start-up from zero
alterparam ramp = 1
alterparam trstn = 0.9e-6
reset
tran 1n 4.5u
let cm = (v(out_cal_p)+v(out_cal_n))/2

* baseline in hold-off and common mode at the end of each crossing after the ramp
* Period 0 starts on the third clock edge at least 1 ns after rst_n.
let first = ceil((t90+1e-9)/tclk-0.5)
let ramp_zero = (first+2.5)*tclk
let base_tol = 0.01*0.25
let cm_tol = 0.01*0.44
let last_bad = t90
let k = 0
while k < 11
  let tb = ramp_zero+(16*k+7.5)*tclk
  let tc = ramp_zero+(16*k+16.25)*tclk
  let b = unset
  let c = unset
  meas tran b find v(out_sci) at=$&tb
  meas tran c find cm at=$&tc
  if b = unset
    set failed = 1
  end
  if c = unset
    set failed = 1
  end
  if abs(b-$settled_base) > base_tol
    let last_bad = tb
  end
  if abs(c-$settled_cm) > cm_tol
    let last_bad = tc
  end
  echo crossing $&k base $&b cm $&c
  let k = k+1
end
if $failed = 0
  let ready_us = (last_bad-t90)*1e6
  print ready_us
else
  echo "error: a run stopped early or a measure failed, so no figure is printed"
end
.endc
.end
