Slow release: rise of the weighting function at the charge amplifier's output

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/csa.sp
.include ../design/buffer.sp
.include ../design/bias.sp
.param vdd=1.2
.options num_threads=1 method=gear reltol=1e-4

vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
* the references start settled, as after start-up
vbypass bypass 0 0
xbias ibias bypass v_rst v_ls v_refi v_boot v_pre v_icm v_cm ib_csa ib_buf ib_ota ib_rep vdd 0 bias

* phases through 50 Ohm with 0.2 ns edges, 16 periods of 19.27 ns a crossing:
* RST and LS in periods 0 and 1, a release pulse in the middle of periods 2 to 6,
* HOLD OFF from period 7
vrst rst_s 0 pulse(0 {vdd} 0 0.2n 0.2n 38.34n 308.32n)
vho ho_s 0 pulse(0 {vdd} 134.89n 0.2n 0.2n 173.03n 308.32n)
vrel rel_s 0 pwl(0.00n 0 48.17n 0 48.38n {vdd} 57.81n {vdd} 58.01n 0 67.44n 0 67.64n {vdd} 77.08n {vdd} 77.28n 0 86.72n 0 86.92n {vdd} 96.35n {vdd} 96.55n 0 105.98n 0 106.19n {vdd} 115.62n {vdd} 115.82n 0 125.25n 0 125.45n {vdd} 134.89n {vdd} 135.09n 0 308.32n 0) r=0
rrst rst_s rst 50
rls rst_s ls 50
rrel rel_s release 50
rho ho_s hold_off 50
vmode mode 0 0

* detector; crossings 0 to 3 settle, and crossings 4 to 26 each hold a 4 fC impulse over 5 ns at a delay of 1.75 to 7.0 periods in steps of a
* quarter, and 7.3 periods, after HOLD OFF, for the full share
cdet inp 0 20p
iq00 inp 0 pulse(0 0.8u 1267.002n 0.1n 0.1n 4.8n 1)
iq01 inp 0 pulse(0 0.8u 1580.140n 0.1n 0.1n 4.8n 1)
iq02 inp 0 pulse(0 0.8u 1893.278n 0.1n 0.1n 4.8n 1)
iq03 inp 0 pulse(0 0.8u 2206.415n 0.1n 0.1n 4.8n 1)
iq04 inp 0 pulse(0 0.8u 2519.553n 0.1n 0.1n 4.8n 1)
iq05 inp 0 pulse(0 0.8u 2832.690n 0.1n 0.1n 4.8n 1)
iq06 inp 0 pulse(0 0.8u 3145.828n 0.1n 0.1n 4.8n 1)
iq07 inp 0 pulse(0 0.8u 3458.965n 0.1n 0.1n 4.8n 1)
iq08 inp 0 pulse(0 0.8u 3772.102n 0.1n 0.1n 4.8n 1)
iq09 inp 0 pulse(0 0.8u 4085.240n 0.1n 0.1n 4.8n 1)
iq10 inp 0 pulse(0 0.8u 4398.378n 0.1n 0.1n 4.8n 1)
iq11 inp 0 pulse(0 0.8u 4711.515n 0.1n 0.1n 4.8n 1)
iq12 inp 0 pulse(0 0.8u 5024.652n 0.1n 0.1n 4.8n 1)
iq13 inp 0 pulse(0 0.8u 5337.790n 0.1n 0.1n 4.8n 1)
iq14 inp 0 pulse(0 0.8u 5650.927n 0.1n 0.1n 4.8n 1)
iq15 inp 0 pulse(0 0.8u 5964.065n 0.1n 0.1n 4.8n 1)
iq16 inp 0 pulse(0 0.8u 6277.202n 0.1n 0.1n 4.8n 1)
iq17 inp 0 pulse(0 0.8u 6590.340n 0.1n 0.1n 4.8n 1)
iq18 inp 0 pulse(0 0.8u 6903.477n 0.1n 0.1n 4.8n 1)
iq19 inp 0 pulse(0 0.8u 7216.615n 0.1n 0.1n 4.8n 1)
iq20 inp 0 pulse(0 0.8u 7529.753n 0.1n 0.1n 4.8n 1)
iq21 inp 0 pulse(0 0.8u 7842.890n 0.1n 0.1n 4.8n 1)
iq22 inp 0 pulse(0 0.8u 8156.991n 0.1n 0.1n 4.8n 1)

xcsa inp out v_rst rst release hold_off mode 0 ib_csa ib_rep vdd 0 csa
xbuf out buf ls v_ls ib_buf vdd 0 buffer

.tran 0.1n 8324.64n
.control
save v(out)
run
* the held output late in each crossing, less the empty crossing's
let count = 23
let shares = vector(count)
let delays = vector(count)*0.25 + 1.75
let delays[count-1] = 7.3
* The first impulse comes in RST and keeps nothing, so its crossing is the reference.
let reference = 0
meas tran reference find v(out) at=1531.965n
if reference = 0
  echo error: the reference crossing did not measure
  quit 1
end
let index = 0
while index < count
  let at = (4+index)*16*19.27n + 15.5*19.27n
  let held = 0
  meas tran held find v(out) at=$&at
  if held = 0
    echo error: crossing $&index did not measure
    quit 1
  end
  let shares[index] = held - reference
  let index = index + 1
end
let shares = shares/shares[count-1]
print delays shares

* 10 and 90 % crossings, linear between the delays
let rise_low = 0
let rise_high = 0
let index = 1
while index < count - 1
  if shares[index] >= 0.1 and shares[index-1] < 0.1 and rise_low = 0
    let rise_low = delays[index-1] + (0.1 - shares[index-1])/(shares[index]-shares[index-1])*0.25
  end
  if shares[index] >= 0.9 and shares[index-1] < 0.9 and rise_high = 0
    let rise_high = delays[index-1] + (0.9 - shares[index-1])/(shares[index]-shares[index-1])*0.25
  end
  let index = index + 1
end
if rise_low = 0 or rise_high = 0
  echo error: the shares did not cross 10 and 90 %
  quit 1
end
let rise_periods = rise_high - rise_low
print rise_low rise_high rise_periods
.endc
.end
