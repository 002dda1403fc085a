Channel calibration INL: charge sweep over consecutive crossings

.include channel_common.sp
vmode mode_s 0 0

* charges of 0.4 pC times the fraction, early in period 7 of crossings 3 to 8
* The order is not monotonic, so a memory of the previous crossing shows as a residual.
.param full=80u
iq1 inp 0 pulse(0 {0.50*full} {tready+23.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})
iq2 inp 0 pulse(0 {0.01*full} {tready+39.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})
iq3 inp 0 pulse(0 {1.00*full} {tready+55.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})
iq4 inp 0 pulse(0 {0.10*full} {tready+71.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})
iq5 inp 0 pulse(0 {0.75*full} {tready+87.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})
iq6 inp 0 pulse(0 {0.25*full} {tready+103.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})

.tran 1n {tready+112.5*tclk}

.control
save v(out_cal_p) v(out_cal_n)
run
let diff = v(out_cal_p)-v(out_cal_n)
compose fraction values 0.50 0.01 1.00 0.10 0.75 0.25
let charges = 0.4e-12*fraction
let outputs = 0*fraction
let failed = 0

* A failed measure keeps the value it had, so each starts from an impossible one.
let unset = 1e9

* reference from the empty crossing 2
let reference_v = unset
let t = tready+16.25*tclk
meas tran reference_v find diff at=$&t
if reference_v = unset
  let failed = 1
end

* crossings 3 to 8 less the reference
let index = 0
while index < length(fraction)
  let output_v = unset
  let t = tready+(16*(index+1)+16.25)*tclk
  meas tran output_v find diff at=$&t
  if output_v = unset
    let failed = 1
  end
  let outputs[index] = output_v-reference_v
  let index = index+1
end

* points for benches/inl.py
if failed = 0
  set tranplot = $curplot
  setplot new
  let charge = {$tranplot}.charges
  let output = {$tranplot}.outputs
  write inl_cal.raw charge output
else
  echo "error: a measure failed, so no points are written"
end
.endc
.end
