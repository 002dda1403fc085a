Channel start-up: from the supply at 90 % until baseline and output common mode settle

.include channel_common.sp
vmode mode_s 0 0

* The sequencer's core is co-simulated, so its bridges hold the supply's final
* levels through the ramp, as the bench's clock does. Until rst_n rises at 90 %
* they reach only D pins of phase_driver flops that rst_n holds in reset.

* v_rst's final level, from a copy of the bias block on a steady supply
* Its v_rst drives only the amplifier's gate, so no current sets it apart from
* the channel's, and it read 0.05 mV over the channel's operating point at tt,
* the bond wire's drop on the channel's supply (hand run). Icarus runs the core
* once a process, so the bench cannot run an operating point of the channel
* before its ramped run.
vreference vdd_reference 0 {vdd}
ireference vdd_reference ibias_reference 10u
rreference vdd_reference ibias_reference 10meg
xreference ibias_reference vdd_reference v_rst_reference v_ls_reference v_refi_reference
+ v_boot_reference v_pre_reference v_icm_reference v_cm_reference
+ vdd_reference vdd_reference vdd_reference vdd_reference vdd_reference 0 bias

* The supply ramps from 0 in 1 us; the power-on reset lets rst_n rise at 90 %.
.param ramp=1
.param trstn=0.9u

.control
save v(out_sci) v(out_cal_p) v(out_cal_n) v(xfe.v_rst) v(v_rst_reference)
let t90 = 0.9e-6
let unset = 1e9
set failed = 0

* The settled values come from the ramped run's own last crossings. A run from
* the operating point is not settled at its crossing 2: the output common mode
* there read 8.8 mV over the level that run reaches from crossing 7 on, which
* the ramped run reaches too (ff_hot models at 1.2 V), while v_cm and the OTA's
* CMFB gates recover from the operating point (doc/failures/startup-reference.md).
* v_rst and v_ls settle far slower than the run, behind their 40 us filters. Of
* the two only v_rst reaches these outputs, and the baseline follows it one to
* one, so the reference bias block's v_rst gives its final level and the
* baseline's settled value is corrected by what v_rst still lacks at the end of
* the run.

* start-up from zero
tran 1n 4.5u
let cm = (v(out_cal_p)+v(out_cal_n))/2
let vrst_dc = v(v_rst_reference)[0]

* baseline in hold-off and common mode at the end of each crossing after the ramp
* Period 0 starts on the third clock edge at least 1 ns after rst_n.
let first = ceil((t90+1e-9)/tclk-0.5)
let ramp_zero = (first+2.5)*tclk
let base_tol = 0.01*0.25
let cm_tol = 0.01*0.44
let n = 11
let bs = vector(n)
let cs = vector(n)
let tbs = vector(n)
let tcs = vector(n)
let k = 0
while k < n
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
  let bs[k] = b
  let cs[k] = c
  let tbs[k] = tb
  let tcs[k] = tc
  let k = k+1
end
let tend = tcs[n-1]
let vrst_end = unset
meas tran vrst_end find v(xfe.v_rst) at=$&tend
if vrst_end = unset
  set failed = 1
end

* settled values: the mean of the last two crossings, the baseline corrected by
* v_rst's distance from its final level
let settled_base = (bs[n-1]+bs[n-2])/2+(vrst_dc-vrst_end)
let settled_cm = (cs[n-1]+cs[n-2])/2
echo settled base $&settled_base cm $&settled_cm vrst_dc $&vrst_dc vrst_end $&vrst_end

* The channel has levelled out only if its last three crossings agree within a
* tenth of the tolerance; otherwise the settled values are unknown and the
* bench reads the end of the run.
let base_spread = vecmax(bs[n-3,n-1])-vecmin(bs[n-3,n-1])
let cm_spread = vecmax(cs[n-3,n-1])-vecmin(cs[n-3,n-1])
echo spread of the last three crossings base $&base_spread cm $&cm_spread
let last_bad = t90
let k = 0
while k < n
  if abs(bs[k]-settled_base) > base_tol
    let last_bad = tbs[k]
  end
  if abs(cs[k]-settled_cm) > cm_tol
    let last_bad = tcs[k]
  end
  let bk = bs[k]
  let ck = cs[k]
  echo crossing $&k base $&bk cm $&ck
  let k = k+1
end
if base_spread > 0.1*base_tol
  echo "error: the baseline has not levelled out by the end of the run"
  let last_bad = tend
end
if cm_spread > 0.1*cm_tol
  echo "error: the output common mode has not levelled out by the end of the run"
  let last_bad = tend
end
if $failed = 0
  let ready_us = (last_bad-t90)*1e6
  print ready_us
else
  echo "error: the run stopped early or a measure failed, so no figure is printed"
end
.endc
.end
