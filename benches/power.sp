Channel power: mean supply over two whole calibration crossings

.include channel_common.sp
vmode mode_s 0 0

.tran 1n {tzero+48*tclk}

.control
save i(vsupply)
run
let tclk = 19.27e-9
let tzero = 3.5*tclk
let from = tzero+16*tclk
let to = tzero+48*tclk
meas tran supply_a avg i(vsupply) from=$&from to=$&to
let power_mw = -supply_a*@vsupply[dc]*1e3
print power_mw
.endc
.end
