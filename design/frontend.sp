* One channel: bias, charge amplifier, buffer, integrator and sequencer

.include bias.sp
.include csa.sp
.include buffer.sp
.include integrator.sp

* Each block has its own supply pin, joined on the chip's supply ring, so that a
* bench can read each block's current.
.subckt frontend inp out_sci out_cal_p out_cal_n clk rst_n mode_in frame ibias
+ vdd_bias vdd_csa vdd_buf vdd_int vdd_seq vss
xbias ibias bypass v_rst v_ls v_refi v_boot v_pre v_icm v_cm ib_csa ib_buf ib_ota ib_rep vdd_bias vss bias
xcsa inp out_sci v_rst rst release hold_off mode bypass_amp ib_csa ib_rep vdd_csa vss csa
xbuf out_sci buf ls v_ls ib_buf vdd_buf vss buffer
xint buf v_refi v_boot v_pre v_icm v_cm phi1 phi2 irst bypass_amp ib_ota out_cal_p out_cal_n vdd_int vss integrator
* sequencer_cosim runs its core in Icarus and its phase driver as transistors
.if (sequencer_transistors == 1)
xseq clk rst_n mode_in mode rst ls release hold_off phi1 phi2 irst bypass bypass_amp frame vdd_seq vss sequencer
.else
xseq clk rst_n mode_in mode rst ls release hold_off phi1 phi2 irst bypass bypass_amp frame vdd_seq vss sequencer_cosim
.endif

* estimated wire loads between the blocks, 0.1 fF/um
* The input node carries a further 0.5 pF for the pad and the bond.
cw_inp inp vss 0.52p
cw_out_sci out_sci vss 25f
cw_buf buf vss 15f
cw_v_rst v_rst vss 20f
cw_v_ls v_ls vss 20f
cw_v_refi v_refi vss 15f
cw_v_boot v_boot vss 15f
cw_v_pre v_pre vss 15f
cw_v_icm v_icm vss 15f
cw_v_cm v_cm vss 15f
cw_ib_csa ib_csa vss 20f
cw_ib_buf ib_buf vss 15f
cw_ib_ota ib_ota vss 20f
cw_ib_rep ib_rep vss 20f
cw_bypass bypass vss 30f
cw_bypass_amp bypass_amp vss 20f
cw_mode mode vss 30f
cw_rst rst vss 30f
cw_ls ls vss 25f
cw_release release vss 30f
cw_hold_off hold_off vss 30f
cw_phi1 phi1 vss 20f
cw_phi2 phi2 vss 20f
cw_irst irst vss 20f
.ends frontend
