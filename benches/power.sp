Channel power: mean supply over two whole calibration crossings

.include channel_common.sp
vmode mode_s 0 0

* The whole sequencer as transistors: a co-simulated core draws no supply current.
.param sequencer_transistors=1

.tran 1n {tready+32*tclk}

.control
save i(vsupply) i(vi_bias) i(vi_csa) i(vi_buf) i(vi_int) i(vi_seq)
run
* crossings 2 and 3, after the bypass
let from = tready
let to = tready+32*tclk
meas tran supply_a avg i(vsupply) from=$&from to=$&to
let power_mw = -supply_a*@vsupply[dc]*1e3
print power_mw

* each block's mean current, with the bias input's 10 uA counted apart
meas tran bias_a avg i(vi_bias) from=$&from to=$&to
meas tran csa_a avg i(vi_csa) from=$&from to=$&to
meas tran buffer_a avg i(vi_buf) from=$&from to=$&to
meas tran integrator_a avg i(vi_int) from=$&from to=$&to
meas tran sequencer_a avg i(vi_seq) from=$&from to=$&to
let bias_ma = bias_a*1e3
let csa_ma = csa_a*1e3
let buffer_ma = buffer_a*1e3
let integrator_ma = integrator_a*1e3
let sequencer_ma = sequencer_a*1e3
print bias_ma csa_ma buffer_ma integrator_ma sequencer_ma
.endc
.end
