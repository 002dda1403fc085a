Channel power: mean supply over two whole crossings in each mode

.include channel_common.sp
vmode mode_s 0 0

* The whole sequencer as transistors: a co-simulated core draws no supply current.
* It also lets one ngspice process run the two modes one after the other.
.param sequencer_transistors=1

.tran 1n {tready+32*tclk}

.control
save i(vsupply) i(vi_bias) i(vi_csa) i(vi_buf) i(vi_int) i(vi_seq)
let supply = @vsupply[dc]

* The mode pin is read in the first RST, so each mode runs from the operating point.
foreach index 0 1
  if $index = 0
    set mode = calibration
  else
    set mode = science
    alter vmode dc = $&supply
  end
  run

  * crossings 2 and 3, after the bypass
  let from = tready
  let to = tready+32*tclk
  let supply_a = 1
  meas tran supply_a avg i(vsupply) from=$&from to=$&to
  if supply_a = 1
    echo "error: the supply current in $mode mode was not measured"
    quit 1
  end
  let {$mode}_mw = -supply_a*supply*1e3

  * each block's mean current, with the bias input's 10 uA counted apart
  meas tran bias_a avg i(vi_bias) from=$&from to=$&to
  meas tran csa_a avg i(vi_csa) from=$&from to=$&to
  meas tran buffer_a avg i(vi_buf) from=$&from to=$&to
  meas tran integrator_a avg i(vi_int) from=$&from to=$&to
  meas tran sequencer_a avg i(vi_seq) from=$&from to=$&to
  let {$mode}_bias_ma = bias_a*1e3
  let {$mode}_csa_ma = csa_a*1e3
  let {$mode}_buffer_ma = buffer_a*1e3
  let {$mode}_integrator_ma = integrator_a*1e3
  let {$mode}_sequencer_ma = sequencer_a*1e3
  print {$mode}_mw {$mode}_bias_ma {$mode}_csa_ma {$mode}_buffer_ma {$mode}_integrator_ma {$mode}_sequencer_ma

  * Vectors stay with their run's plot, so the first mode's power is carried as text.
  if $index = 0
    set calibration_power = $&calibration_mw
  end
end

* The row holds in both modes, so its figure is the higher.
let power_mw = max($calibration_power, science_mw)
print power_mw
.endc
.end
