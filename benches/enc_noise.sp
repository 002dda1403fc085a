ENC noise: the channel's analog part at its integrating operating point

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/bias.sp
.include ../design/csa.sp
.include ../design/buffer.sp
.include ../design/integrator.sp

.param vdd=1.2
* KLU breaks .noise, so the sparse solver stays.
.options num_threads=1 sparse

* supply and bias as in the channel bench
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.2
ibias vdd ibias 10u
rbias vdd ibias 10meg

* phases held at the integrating state, PHI1 closed
vrst rst 0 0
vrelease release 0 0
vhold hold_off 0 {vdd}
vls ls 0 0
vmode mode 0 0
vbypass bypass 0 0
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
virst irst 0 0

* detector and test current
cdet inp 0 20p
iin 0 inp dc 0 ac 1

* The reset switch is off, so the CSA has no DC feedback of its own. This 1 MH
* inductor gives it one and is invisible above 1 kHz. It belongs to this bench only.
lfb out_sci inp 1meg

* The level shift is open too, so the follower gate would float up on gate
* leakage. A second 1 MH inductor holds it at v_ls, where LS left it.
lls xbuf.gn v_ls 1meg

* the later SAR, its switch open, and 1 pF on each integrator output
xsars out_sci sar sci_s 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcs sci_s 0 cap_cmim w=25.6u l=25.6u
vsar sar 0 0
xcp out_cal_p 0 cap_cmim w=25.6u l=25.6u
xcn out_cal_n 0 cap_cmim w=25.6u l=25.6u

xbias ibias bypass v_rst v_ls v_refi v_boot v_pre v_icm v_cm ib_csa ib_buf ib_ota ib_rep vdd 0 bias
xcsa inp out_sci v_rst rst release hold_off mode 0 ib_csa ib_rep vdd 0 csa
xbuf out_sci buf ls v_ls ib_buf vdd 0 buffer
* The integrator's start holds its OTA inputs and CMFB gates at their levels,
* so the operating point has no floating node; it touches neither buf nor
* v_refi. Without it the point at ss_cold came from ngspice's transient
* fallback, with the amplifier off its integrating point.
xint buf v_refi v_boot v_pre v_icm v_cm phi1 phi2 irst vdd ib_ota out_cal_p out_cal_n vdd 0 integrator

.control
set filetype=binary

* operating point
op
let csa_dc_v = v(out_sci)-v(v_rst)
let buf_dc_v = v(buf)-v(v_refi)
let gate_dc_v = v(xbuf.gn)-v(v_ls)
print csa_dc_v buf_dc_v gate_dc_v

* noise at the integrator input, with each device's part
noise v(buf,v_refi) iin dec 20 1e3 1e10 1
setplot noise1
write enc_noise.raw onoise_spectrum
* group sums

* transfer from the detector current
ac dec 20 1e3 1e10
let transfer = v(buf)-v(v_refi)
write enc_transfer.raw transfer
.endc
.end
