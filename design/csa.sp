* Charge amplifier: core, feedback capacitors and slow reset

.include csa_amp.sp
.include cal_cap.sp
.include sci_fb.sp
.include slow_reset.sp

.subckt csa inp out v_rst rst release hold_off mode bypass ib_csa ib_rep vdd vss
xamp inp v_rst out mode rst bypass ib_csa vdd vss csa_amp
xcal inp out cal_cap
xsci inp out mode vdd vss sci_fb
xrst inp out rst release hold_off mode ib_rep vdd vss slow_reset

* estimated wire loads between the core, its feedback and its reset, 0.1 fF/um
cw_inp inp vss 10f
cw_out out vss 10f
.ends csa
