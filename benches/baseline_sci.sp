Channel baseline after a full-scale science charge

.include channel_common.sp
.param sar_clock=1
vmode mode_s 0 {vdd}

* 30 % of 18 pC in crossing 2, 60 % in crossing 3 and 18 pC in crossing 4, each
* early in period 7; crossing 5 is empty. Charges before the full-scale one are
* what normal running brings.
* baseline_sci.py runs the deck again with charge=0 as the reference. The empty
* baseline still drifts by 0.2 mV a crossing from crossing 6 to 9 (hand run, tt),
* so no crossing of one run is a settled reference.
.param charge=1
.param full=3.6m
iq2 inp 0 pulse(0 {0.30*full*charge} {tready+7.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})
iq3 inp 0 pulse(0 {0.60*full*charge} {tready+23.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})
iq4 inp 0 pulse(0 {1.00*full*charge} {tready+39.2*tclk} 0.1n 0.1n 4.9n {1000*tclk})

.tran 1n {tready+64.5*tclk}

.control
save v(sci_s)
run

* held samples of crossings 4 and 5, read at the start of the next crossing
* A failed measure keeps the value it had, so each starts from an impossible one.
let full_v = 1e9
let after_v = 1e9
let t4 = tready+48*tclk
let t5 = tready+64*tclk
meas tran full_v find v(sci_s) at=$&t4
meas tran after_v find v(sci_s) at=$&t5
if full_v = 1e9 or after_v = 1e9
  echo "error: a measure failed"
  quit 1
end
print full_v after_v
.endc
.end
