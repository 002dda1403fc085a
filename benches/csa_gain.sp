Charge amplifier open-loop gain over the output range

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/csa_amp.sp
.include ../design/bias.sp
.param vdd=1.2
.options num_threads=1

vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
vbypass bypass 0 0
xbias ibias bypass v_rst v_ls v_refi v_boot v_pre v_icm v_cm ib_csa ib_buf ib_ota ib_rep vdd 0 bias

* A DC servo through 1 MH holds the output at v_rst plus the shift, and the
* gate takes the test signal through 1 F; both vanish above 1 Hz.
vshift out servo dc 0
lservo servo gate 1meg
cac gate drive 1
vac drive 0 dc 0 ac 1
xamp gate v_rst out mode 0 0 ib_csa vdd 0 csa_amp
vmode mode 0 0
* the buffer's level shift as the load
xload out 0 cap_cmim w=51.6u l=51.6u

.control
let gain_min_db = 999
foreach level 0.35 0.40 0.475 0.55 0.60
  op
  let shift = $level - v(v_rst)
  alter vshift dc = shift
  ac lin 1 1k 1k
  let gain = db(v(out)/v(gate))
  echo level $level gain $&gain
  if gain < gain_min_db
    let gain_min_db = gain
  end
end
print gain_min_db
.endc
.end
