* One channel: bias, charge amplifier, buffer, integrator and sequencer

.include bias.sp
.include csa.sp
.include buffer.sp
.include integrator.sp

.subckt frontend inp out_sci out_cal_p out_cal_n clk rst_n mode_in frame ibias vdd vss
xbias ibias bypass v_rst v_ls v_refi v_icm v_cm ib_csa ib_buf ib_ota ib_rep vdd vss bias
xcsa inp out_sci v_rst rst release hold_off mode ib_csa ib_rep vdd vss csa
xbuf out_sci buf ls v_ls ib_buf vdd vss buffer
xint buf v_refi v_icm v_cm phi1 phi2 irst ib_ota out_cal_p out_cal_n vdd vss integrator
xseq clk rst_n mode_in mode rst ls release hold_off phi1 phi2 irst bypass frame vdd vss sequencer
.ends frontend
