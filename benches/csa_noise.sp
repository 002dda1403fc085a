Charge amplifier input noise, the amplifier alone in its calibration loop

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/csa.sp
.include ../design/buffer.sp
.include ../design/bias.sp
.param vdd=1.2
* KLU breaks .noise, so the sparse solver stays.
.options num_threads=1 sparse

vdd vdd 0 {vdd}
* the amplifier on a supply of its own, to read its current
vdda vdda 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg
vbypass bypass 0 0
xbias ibias bypass v_rst v_ls v_refi v_boot v_pre v_icm v_cm ib_csa ib_buf ib_ota ib_rep vdd 0 bias

* detector, feedback and the open reset as in the channel
cdet inp 0 20p
xcal inp out cal_cap
xsci inp out mode vdd 0 sci_fb
vrst rst 0 0
vhold hold_off 0 {vdd}
vmode mode 0 0
xrst inp out rst 0 hold_off mode ib_rep vdd 0 slow_reset
* holds the operating point with the reset open, invisible above 1 kHz
lhold inp out 1meg

* The noise source is referred to a source in series with the gate, where the
* amplifier's own input noise sits. v_rst stays on the bias block, filtered.
vinj gate inp dc 0 ac 1
xamp gate v_rst out mode 0 0 ib_csa vdda 0 csa_amp

* next stage
* The level-shift switch stays weakly on, tens of MOhm, so that the follower's
* gate has a DC path at the level LS leaves on it.
vls ls 0 0.25
xbuf out buf ls v_ls ib_buf vdd 0 buffer

.control
op
let amp_ma = -1000*i(vdda)
let pair_ma = 1000*(@n.xamp.xm1.nsg13_lv_pmos[ids] + @n.xamp.xm2.nsg13_lv_pmos[ids])
let pair_gm_over_id = @n.xamp.xm2.nsg13_lv_pmos[gm]/@n.xamp.xm2.nsg13_lv_pmos[ids]
let pair_cgg_pf = @n.xamp.xm2.nsg13_lv_pmos[cgg]*1e12
let out_dc_v = v(out)
print amp_ma pair_ma pair_gm_over_id pair_cgg_pf out_dc_v
noise v(out) vinj dec 20 1e5 1e8
setplot noise1
* Twenty points a decade from 100 kHz put 1 and 10 MHz at points 20 and 40.
let f_1mhz = frequency[20]
let f_10mhz = frequency[40]
if abs(f_1mhz - 1e6) > 1 or abs(f_10mhz - 1e7) > 10
  echo error: the noise sweep missed 1 or 10 MHz
  quit 1
end
let vn_1mhz_nv = inoise_spectrum[20]*1e9
let vn_10mhz_nv = inoise_spectrum[40]*1e9
print vn_1mhz_nv vn_10mhz_nv
.endc
.end
