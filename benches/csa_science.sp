Charge amplifier in science mode: a full-scale charge, then the baseline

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

* phases through 50 Ohm with 0.2 ns edges as the sequencer makes them, 16
* periods of 19.27 ns a crossing; the SAR switch opens in the middle of period 15
vrst rst_s 0 pulse(0 {vdd} 0 0.2n 0.2n 38.34n 308.32n)
vho ho_s 0 pulse(0 {vdd} 134.89n 0.2n 0.2n 173.03n 308.32n)
vrel rel_s 0 pwl(0.00n 0 48.17n 0 48.38n {vdd} 57.81n {vdd} 58.01n 0 67.44n 0 67.64n {vdd} 77.08n {vdd} 77.28n 0 86.72n 0 86.92n {vdd} 96.35n {vdd} 96.55n 0 105.98n 0 106.19n {vdd} 115.62n {vdd} 115.82n 0 125.25n 0 125.45n {vdd} 134.89n {vdd} 135.09n 0 308.32n 0) r=0
vsar sar_s 0 pulse(0 {vdd} 289.05n 0.2n 0.2n 9.23n 308.32n)
rrst rst_s rst 50
rls rst_s ls 50
rrel rel_s release 50
rho ho_s hold_off 50
rsar sar_s sar 50
* The run starts in calibration and the mode changes in the first RST, as the
* sequencer applies it; science mode from the operating point can latch low.
vmode mode_s 0 pwl(0 0 1n 0 1.2n {vdd})
rmode mode_s mode 50

* detector; 18 pC over 5 ns early in period 7 of crossing 2; crossing 0 settles,
* crossings 1 and 3 are empty
cdet inp 0 20p
iq inp 0 pulse(0 3.6m 755.384n 0.1n 0.1n 4.9n 1)

xcsa inp out v_rst rst release hold_off mode 0 ib_csa ib_rep vdd 0 csa
xbuf out buf ls v_ls ib_buf vdd 0 buffer
* the SAR's switch and 1 pF
xsars out sar sci_s 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u
xcs sci_s 0 cap_cmim w=25.6u l=25.6u

.tran 0.1n 1233.28n
.control
save v(inp) v(out) v(sci_s)
run
let inp_min_v = 99
meas tran inp_min_v min v(inp) from=616.64n to=924.96n
let out_peak_v = 99
meas tran out_peak_v max v(out) from=616.64n to=924.96n
let before = 99
let after = 99
meas tran before find v(sci_s) at=614.713n
meas tran after find v(sci_s) at=1231.353n
if inp_min_v = 99 or out_peak_v = 99 or before = 99 or after = 99
  echo error: a measure did not run
  quit 1
end
* full scale is 0.25 V at the output
let residual_pct = 100*abs(after - before)/0.25
print inp_min_v out_peak_v before after residual_pct
.endc
.end
