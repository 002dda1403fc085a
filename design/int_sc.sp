* Gate-bootstrapped NMOS switch between a and b, on while clk is high.
* While off, cboot charges to vdd between top and bottom; while on, it sits
* between the gate and the bottom plate's source pre, so the gate is about vdd
* above pre. The bottom plate charges from pre, not from the switched node: on
* buf and v_refi that charge would be a kick of 0.12 pC at every closing.
* The clock, not the gate, turns mlift off and puts the bottom plate on pre.
* Driven from the gate alone, the top plate fell 0.4 V under vdd onto mcharge's
* junction and the bottom plate 0.3 V under ground at each edge, and the channel
* runs stopped there at the fast corners.
.subckt int_sc_switch a b pre clk clkb vdd vss wsw=6u cbw=12u
xmbot bot clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom plate to ground while off
xmfollow bot gate pre vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom plate to pre while on
xmplate bot clk pre vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom plate to pre from the clock edge, before the gate has risen
xmcharge top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ top plate to vdd while off; its well rides on top
xmlift gate pass top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ top plate onto the gate while on
xmrelease pass clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls mlift's gate to vdd from the falling clock, against mpasson, so mlift is off once the gate is half down
xmpasson pass gate bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps mlift's gate on the bottom plate, so its oxide sees vdd
xmstart pass clk bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starts the turn-on
xmprotect gate vdd low vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps the pull-down's drain below vdd
xmgateoff low clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate to ground while off
xcboot top bot cap_cmim w={cbw} l={cbw} $ about eight times the gate node
xswitch b gate a vss sg13_lv_nmos w={wsw} l=0.13u ng=2 as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*wsw+1.4e-6} pd={2*wsw+1.4e-6}
.ends int_sc_switch

* The integrator's reset phase while the channel starts: irst or start.
* In the sequencer's reset phi1, phi2 and irst are all low, so the OTA's inputs
* and Cs sat on capacitors and gates alone and had no level at the operating
* point, which then failed at ss_cold. The channel's start is bypass_amp, high
* from reset to period 15 of crossing 0.
.subckt int_sc_start irst start irst_out vdd vss
xmnor_a irst_b irst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnor_b irst_b start vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnor_c nor_mid irst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnor_d irst_b start nor_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xminv_n irst_out irst_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p irst_out irst_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends int_sc_start

* Switched-capacitor integrator around int_ota, forward Euler, fully differential.
* phi1 samples buf and v_refi on the two Cs against v_icm; phi2 shorts their
* input plates and moves the difference onto Cf. irst parks Cf between v_icm and
* v_cm with its output plates cut off from the OTA, so the OTA drives only its
* output load during the reset. The OTA outputs op and on are the block outputs.
* v_boot, a replica of the buffer's baseline, charges the bottom plates of the
* bootstrap capacitors on buf, v_refi and the input-plate short, and v_pre,
* another replica, precharges the v_refi plate of Cs.
.subckt int_sc buf v_refi v_boot v_pre v_icm v_cm phi1 phi2 irst op on ip in vdd vss

* wire estimates, 0.1 fF/um
cw_buf buf vss 15f $ 150 um from the buffer
cw_refi v_refi vss 15f $ 150 um from the bias block
cw_boot v_boot vss 20f $ 200 um, four switches
cw_pre v_pre vss 15f $ 150 um from the bias block
cw_phi1 phi1 vss 10f $ 100 um from the sequencer's driver to the local inverters
cw_phi2 phi2 vss 10f
cw_irst irst vss 10f
cw_p1_d4 p1_d4 vss 8f $ 80 um gate lines to the sampling switches
cw_p1_b3 p1_b3 vss 8f
cw_p1_d2 p1_d2 vss 8f
cw_p1_l p1_l vss 5f
cw_p1_lb p1_lb vss 5f
cw_p1_pre p1_pre vss 5f
cw_p1_preb p1_preb vss 5f
cw_p2_d4 p2_d4 vss 5f
cw_p2_b3 p2_b3 vss 5f
cw_p2_d2 p2_d2 vss 8f
cw_ir_d4 ir_d4 vss 10f $ 100 um gate lines to both sides
cw_ir_b3 ir_b3 vss 10f
cw_ir_d2 ir_d2 vss 10f
cw_op op vss 20f $ 200 um of output line each, past the CMFB
cw_on on vss 20f
cw_ip ip vss 5f $ short input lines, 50 um
cw_in in vss 5f

* local clocks
* Each phase passes two inverters to the switches on the OTA side and four to
* the bootstrapped ones, so the OTA-side plate opens first (bottom-plate sampling).
xminv_p1_b1_n p1_b1 phi1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter
xminv_p1_b1_p p1_b1 phi1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_p1_d2_n p1_d2 p1_b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p1_d2_p p1_d2 p1_b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_p1_b3_n p1_b3 p1_d2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p1_b3_p p1_b3 p1_d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_p1_d4_n p1_d4 p1_b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p1_d4_p p1_d4 p1_b3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_p2_b1_n p2_b1 phi2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter
xminv_p2_b1_p p2_b1 phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_p2_d2_n p2_d2 p2_b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p2_d2_p p2_d2 p2_b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_p2_b3_n p2_b3 p2_d2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p2_b3_p p2_b3 p2_d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_p2_d4_n p2_d4 p2_b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p2_d4_p p2_d4 p2_b3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_ir_b1_n ir_b1 irst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter
xminv_ir_b1_p ir_b1 irst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_ir_d2_n ir_d2 ir_b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_ir_d2_p ir_d2 ir_b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_ir_b3_n ir_b3 ir_d2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_ir_b3_p ir_b3 ir_d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_ir_d4_n ir_d4 ir_b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_ir_d4_p ir_d4 ir_b3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* late phase for the v_refi switch
* Cs_n first takes its charge from v_pre through the precharge switch and only
* then closes onto v_refi, so v_refi gives up the few femtocoulombs between the
* two replicas in place of Cs(buf - v_refi)/2, which moved with the signal.
* The late phase rises about 1 ns after p1_d4 but falls with it, so the v_refi
* switch is open before phi2 can close the input-plate short.
* The delay is two stages of the kit's delay cell, drawn out here: a small
* inverter, two long ones and a strong one each. Two slow inverters on 24 fF
* each gave a ramp of 2.5 ns at ss_hot, over which the simulator's step grew to
* 0.6 ns, and the NAND, the NOR and both switches behind them then flipped
* within one step; the channel runs stopped there (note on channel speed).
xminv_p1_e1_n p1_e1 p1_d4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u $ delay cell, input
xminv_p1_e1_p p1_e1 p1_d4 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xminv_p1_e2_n p1_e2 p1_e1 vss vss sg13_lv_nmos w=0.42u l=0.5u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u $ long, the delay
xminv_p1_e2_p p1_e2 p1_e1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p1_e3_n p1_e3 p1_e2 vss vss sg13_lv_nmos w=0.42u l=0.5u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xminv_p1_e3_p p1_e3 p1_e2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p1_e4_n p1_e4 p1_e3 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ output
xminv_p1_e4_p p1_e4 p1_e3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
xminv_p1_e5_n p1_e5 p1_e4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u $ second delay cell
xminv_p1_e5_p p1_e5 p1_e4 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xminv_p1_e6_n p1_e6 p1_e5 vss vss sg13_lv_nmos w=0.42u l=0.5u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xminv_p1_e6_p p1_e6 p1_e5 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p1_e7_n p1_e7 p1_e6 vss vss sg13_lv_nmos w=0.42u l=0.5u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xminv_p1_e7_p p1_e7 p1_e6 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p1_e8_n p1_e8 p1_e7 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xminv_p1_e8_p p1_e8 p1_e7 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
* p1_lb = nand(p1_d4, p1_e8)
xmnand_a p1_lb p1_d4 nand_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnand_b nand_mid p1_e8 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnand_c p1_lb p1_d4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnand_d p1_lb p1_e8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminv_p1_l_n p1_l p1_lb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p1_l_p p1_l p1_lb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* p1_pre = nor(p1_b3, p1_e8), high from the start of phi1 until the late phase
xmnor_a p1_pre p1_b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnor_b p1_pre p1_e8 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnor_c nor_mid p1_b3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnor_d p1_pre p1_e8 nor_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xminv_p1_preb_n p1_preb p1_pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_p1_preb_p p1_preb p1_pre vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* capacitors
xcs_p cso_p csi_p cap_cmim w=14.1u l=14.1u $ Cs 300 fF, bottom plate on the driven input side
xcs_n cso_n csi_n cap_cmim w=14.1u l=14.1u
xcf_p in cfo_p cap_cmim w=28.23u l=28.23u $ Cf 1.2 pF, bottom plate on the output side
xcf_n ip cfo_n cap_cmim w=28.23u l=28.23u

* sampling, phi1
xs1_p buf csi_p v_boot p1_d4 p1_b3 vdd vss int_sc_switch wsw=6u cbw=12u $ 0.55 to 0.77 V, under 400 Ohm at ss_cold
xs1_n v_refi csi_n v_boot p1_l p1_lb vdd vss int_sc_switch wsw=6u cbw=12u $ late phase
xs8 v_pre csi_n v_boot p1_pre p1_preb vdd vss int_sc_switch wsw=6u cbw=12u $ precharge of Cs_n
xms3_p cso_p p1_d2 v_icm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.35 V, about 1.2 kOhm at ss_cold
xms3_n cso_n p1_d2 v_icm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* transfer, phi2
xs2 csi_n csi_p v_boot p2_d4 p2_b3 vdd vss int_sc_switch wsw=6u cbw=12u $ shorts the input plates, no common-mode charge moves
xms4_p cso_p p2_d2 in vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ in the loop, 600 Ohm puts its pole past 800 MHz
xms4_n cso_n p2_d2 ip vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* reset, irst
xms5_p in ir_d2 v_icm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ OTA inputs and Cf input plates to v_icm
xms5_n ip ir_d2 v_icm vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Cf output plates to v_cm. Their charge is harmless: the input node is
* already isolated when these open, and the OTA then drives the plates.
xms6_p cfo_p ir_d4 v_cm vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ long channel at 0.52 V, 1.3 kOhm at ss_cold
xms6_n cfo_n ir_d4 v_cm vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* Cf to the OTA outputs except in irst
* These bottom plates charge from the Cf plate once a crossing, when the
* OTA has just taken the loop, so the charge comes back from the output; a
* level from v_boot would put up to 1.45 V on the oxide at 0.30 V.
xs7_p cfo_p op cfo_p ir_b3 ir_d4 vdd vss int_sc_switch wsw=16u cbw=18u $ in the loop with Cf, 0.30 to 0.74 V
xs7_n cfo_n on cfo_n ir_b3 ir_d4 vdd vss int_sc_switch wsw=16u cbw=18u
.ends int_sc
