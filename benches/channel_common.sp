* The whole channel with its sources and loads, shared by the channel benches

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../design/frontend.sp
.include ../build/rtl/sequencer.sp
.include ../build/rtl/sequencer_cosim.sp

* The channel co-simulates the sequencer's core in Icarus (the architecture, on
* the sequencer in the channel decks). A deck that needs the core's supply
* current, or that runs more than one analysis in one ngspice process, sets
* sequencer_transistors=1 for the whole sequencer at transistor level.
.param sequencer_transistors=0

* ngspice takes trtol to 1 for the whole circuit once it holds an XSPICE
* device, which the co-simulated core is; the channel keeps its own trtol.
.control
if $?trtol
  set xtrtol = $trtol
else
  set xtrtol = 7
end
.endc

.param vdd=1.2
.param tclk=19.27n
* Period 0 of crossing 0 starts on the third rising clock edge after rst_n rises.
.param trstn={tclk}
.param tzero={3.5*tclk}
* Period 0 of crossing 2, the first after the references' bypass opens and a
* whole crossing after the amplifier's.
* Decks that compare crossings start here: the bypass edge and the start-up drift
* of crossings 0 and 1 are not what the channel does in operation.
.param tready={tzero+32*tclk}
* .control reads these as vectors
.csparam tclk={tclk}
.csparam tzero={tzero}
.csparam tready={tready}
* Second-order gear stopped at the edge where the sequencer leaves its reset, with
* a timestep too small on vdd, whatever the supply network; the trapezoidal rule
* runs through. With KLU the operating point of one mismatch sample failed at the
* default gmin of 1e-12 S and converges at 1e-10 S (see the note on channel speed).
.options method=trap klu reltol=1e-3 gmin=1e-10 num_threads=1 rshunt=1e12

* supply through its bond wire resistance; the start-up bench ramps it
.param ramp=0
vsupply vdd_s 0 {vdd}
vramp vdd_r vdd_s pwl(0 {-ramp*vdd} 1u 0)
rsupply vdd_r vdd 0.2
* on-chip and package decoupling of the supply, estimated, with its series resistance
cdecouple vdd vdd_decouple 1n
rdecouple vdd_decouple 0 0.1

* each block's supply current
vi_bias vdd vdd_bias 0
vi_csa vdd vdd_csa 0
vi_buf vdd vdd_buf 0
vi_int vdd vdd_int 0
vi_seq vdd vdd_seq 0

* bias current with its source's output resistance
ibias vdd ibias 10u
rbias vdd ibias 10meg

* clock and reset through 50 Ohm with 0.2 ns edges
vclk clk_s 0 pulse(0 {vdd} {0.5*tclk} 0.2n 0.2n {0.5*tclk-0.2n} {tclk})
rclk clk_s clk 50
vrstn rst_n_s 0 pwl(0 0 {trstn} 0 {trstn+0.2n} {vdd})
rrstn rst_n_s rst_n 50
rmode mode_s mode_in 50

* detector
cdet inp 0 20p

* the later SAR's 1 pF on each output; out_sci tracks through a kit switch in the
* first half of period 15 and is held from its middle
* Calibration decks keep that switch closed (sar_clock=0): its kick in period 15
* stops long runs at ss_cold with a timestep too small, and they read out_cal.
* The switch also tracks from the start to the first hold. Held from t = 0, the
* SAR capacitor had only leakage to set its level at the operating point.
.param sar_clock=0
xcp out_cal_p 0 cap_cmim w=25.6u l=25.6u
xcn out_cal_n 0 cap_cmim w=25.6u l=25.6u
xcs sci_s 0 cap_cmim w=25.6u l=25.6u
vsar sar_s 0 pulse({vdd} {vdd*(1-sar_clock)} {tzero+15.5*tclk-0.2n} 0.2n 0.2n {15.5*tclk} {16*tclk})
rsar sar_s sar 50
.if (sar_clock == 1)
* The science decks sample through a gate-bootstrapped switch, the integrator's,
* as a SAR sampling up to 0.6 V at 1.08 V would. With vdd on its gate a plain
* NMOS no longer tracked out_sci above about 0.55 V at ss_cold: inl_sci read
* 1.85 % there, and 0.27 % with that gate driven to 1.5 V (hand runs).
* Its bottom plate charges from the SAR capacitor, as the SAR's own would.
xsars out_sci sci_s sci_s sar sar_b vdd 0 int_sc_switch wsw=4u cbw=8u
vsarb sar_b_s 0 pulse(0 {vdd} {tzero+15.5*tclk-0.2n} 0.2n 0.2n {15.5*tclk} {16*tclk})
rsarb sar_b_s sar_b 50
.else
xsars out_sci sar sci_s 0 sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u
.endif

xfe inp out_sci out_cal_p out_cal_n clk rst_n mode_in frame ibias
+ vdd_bias vdd_csa vdd_buf vdd_int vdd_seq 0 frontend
