* Sequencer at transistor level, two crossings of the synthesised netlist
.param vdd=1.2
.param period=19.27n
.param edge=0.2n
.param release_at={2.5*period-4n}
.param mode_at={7.5*period+3n}

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/rtl/sequencer.sp

* Supply
vsupply vdd 0 {vdd}

* Clock, reset and mode through 50 Ohm
* The clock's rising edges cross mid-supply at period/2 + 0.1 ns + n*period.
* rst_n rises 4 ns before the third rising edge, and mode_in rises in period 5
* of the first crossing.
vclock clock_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release_at} 0 {release_at+edge} {vdd})
rreset reset_source rst_n 50
vmode mode_source 0 pwl(0 0 {mode_at} 0 {mode_at+edge} {vdd})
rmode mode_source mode_in 50

xsequencer clk rst_n mode_in mode rst ls release hold_off phi1 phi2 irst bypass bypass_amp frame vdd 0 sequencer

* Switch-gate loads
cmode mode 0 200f
crst rst 0 200f
cls ls 0 200f
crelease release 0 200f
chold_off hold_off 0 200f
cphi1 phi1 0 200f
cphi2 phi2 0 200f
cirst irst 0 200f
cbypass bypass 0 200f
cbypass_amp bypass_amp 0 200f
cframe frame 0 200f

.options method=gear reltol=1e-4
.save v(clk) v(rst_n) v(mode_in) v(mode) v(rst) v(ls) v(release) v(hold_off) v(phi1) v(phi2) v(irst) v(bypass) v(bypass_amp) v(frame) i(vsupply)
.tran 20p {38.25*period} 0 100p

.control
set num_threads=1
run
meas tran supply_current avg i(vsupply) from={4.5*19.27n} to={36.5*19.27n}
wrdata seq_spice.txt v(clk) v(rst_n) v(mode_in) v(mode) v(rst) v(ls) v(release) v(hold_off) v(phi1) v(phi2) v(irst) v(bypass) v(bypass_amp) v(frame)
quit
.endc
.end
