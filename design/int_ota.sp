* Integrator OTA: two-stage, PMOS input pair, class A first stage and class AB
* push-pull second stage, Miller compensation with a nulling resistor.
* op - on follows ip - in. Each output's PMOS gate takes the first-stage signal
* through a capacitor, after Rabii and Wooley, so the PMOS pushes while the NMOS
* pulls. Switched-capacitor CMFB on each stage: the sense capacitors keep the
* common-mode loops closed in every phase, and the refresh capacitors sample
* their references in phi1 and sit beside the sense capacitors in phi2.
.subckt int_ota ip in op on phi1 phi2 irst start v_cm ib vdd vss

* bias
xmbias ib ib vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ 10 uA diode, unit of every PMOS mirror and the level of the PMOS output gates
* The tail is long: outside IRST the inputs float, and a tail whose current
* moved with their common mode closed a positive loop through Cf and the
* drivers that drifted the outputs by 0.19 V over the release (int_block, tt).
xmtsink tbias vbn1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA, a copy of the load replica
xmtdiode tbias tbias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ tail diode at 1/22
xmtail tail tbias vdd vdd sg13_lv_pmos w=220u l=2u ng=22 as=74.8p ad=74.8p ps=462u pd=462u $ 125 uA, wide for its headroom at ss_cold
cw_tbias tbias vss 5f $ wire estimate
xmref1 vbn1 ib vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 5 uA into the load replica
xmrefd1 vbn1 vbn1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of the first-stage loads
xmref2 vx ib vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 5 uA into the second-stage replica
xmrefd2 vx vx vss vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of mdrv, sets the first-stage output level

* first stage
xmin_p x_p ip tail tail sg13_lv_pmos w=120u l=0.25u ng=15 as=40.8p ad=40.8p ps=250u pd=250u $ 62 uA in weak inversion, body on source; short and wide for a low Vsg and tail headroom
xmin_n x_n in tail tail sg13_lv_pmos w=120u l=0.25u ng=15 as=40.8p ad=40.8p ps=250u pd=250u $ matches min_p
xmload_p x_p vbn1 vss vss sg13_lv_nmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=30u pd=30u $ fixed half of the 62 uA load, long for gain
xmload_n x_n vbn1 vss vss sg13_lv_nmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=30u pd=30u
xmcm1_p x_p ctrl1 vss vss sg13_lv_nmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=30u pd=30u $ CMFB half of the load
xmcm1_n x_n ctrl1 vss vss sg13_lv_nmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=30u pd=30u

* second stage, class AB
xmdrv_p op x_p vss vss sg13_lv_nmos w=32u l=0.25u ng=16 as=10.9p ad=10.9p ps=75u pd=75u $ 100 uA at 16 fingers of the replica; its higher drain voltage adds about 20 %
xmdrv_n on x_n vss vss sg13_lv_nmos w=32u l=0.25u ng=16 as=10.9p ad=10.9p ps=75u pd=75u
xmup_p op g_p vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=16.3p ad=16.3p ps=106u pd=106u $ 8 units against the drivers' 100 uA, so that its gate sits under ib and the output common mode idles under v_cm; it climbs with the signal
xmup_n on g_n vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=16.3p ad=16.3p ps=106u pd=106u
xcab_p g_p x_p cap_cmim w=16u l=16u $ 0.38 pF carries the first-stage signal to the PMOS gate, about 40 % of the gate node
xcab_n g_n x_n cap_cmim w=16u l=16u

* Miller compensation
xrz_p x_p zc_p vss rppd w=1u l=7u b=0 $ nulling resistor; longer lifts the bandwidth and costs margin (pm_ota sweep)
xrz_n x_n zc_n vss rppd w=1u l=7u b=0
xcc_p zc_p op cap_cmim w=27u l=27u $ 1.1 pF, with gm of the pair about 145 MHz into the loads at tt
xcc_n zc_n on cap_cmim w=27u l=27u

* local clock complements
xminv_phi1_n phi1_b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv_phi1_p phi1_b phi1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_phi2_n phi2_b phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv_phi2_p phi2_b phi2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_phi1 phi1 vss 10f $ wire estimates, 100 um clock lines
cw_phi2 phi2 vss 10f
cw_phi1_b phi1_b vss 5f
cw_phi2_b phi2_b vss 5f

* first-stage CMFB
* The sense plates stay on x in IRST too, so nothing in the first stage changes
* when IRST ends; a reset of this CMFB in IRST left a step that moved the output
* common mode by 0.1 V over the release (int_block, tt). The irst pin is kept
* for the port list and has no load here.
* Outside IRST the inputs float, so Cf carries the output common mode onto
* them, and at ss_cold a rising input common mode starves the tail. The sense
* capacitors are large against the CMFB gates so that this loop stays well
* under unity gain while the refresh is idle.
* All four nodes sit at 0.35 to 0.55 V, where a long NMOS conducts at ss_cold;
* its charge only moves the common mode.
xcs1_p ctrl1 x_p cap_cmim w=12u l=12u $ 216 fF sense
xcs1_n ctrl1 x_n cap_cmim w=12u l=12u
xcr1_p ra1_p rb1_p cap_cmim w=5u l=5u $ 38 fF refresh, 15 % of the sense a period
xcr1_n ra1_n rb1_n cap_cmim w=5u l=5u $ 38 fF refresh, 15 % of the sense a period

xms1a_p ra1_p phi1 vx vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel, 10 kOhm at ss_cold
xms1b_p rb1_p phi1 vbn1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1c_p ra1_p phi2 x_p vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1d_p rb1_p phi2 ctrl1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1a_n ra1_n phi1 vx vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel, 10 kOhm at ss_cold
xms1b_n rb1_n phi1 vbn1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1c_n ra1_n phi2 x_n vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1d_n rb1_n phi2 ctrl1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second-stage CMFB
* Each PMOS gate node carries a sense capacitor from each output, so it moves
* with the output common mode and not with the difference. The refresh
* capacitors take v_cm on the output side and the diode's level ib on the gate
* side in phi1, which sets the gates' DC level: the PMOS current at v_cm is the
* mirror's. The sense capacitors stay on the outputs in IRST, so the output
* common mode is held while Cf is cut off and no charge moves when it returns.
* The outputs swing 0.30 to 0.74 V and the gates sit near 0.55 to 0.85 V, so
* each switch is a long NMOS beside a short PMOS; the long NMOS covers the band
* where the PMOS does not conduct at ss_cold.
xcs2_pp g_p op cap_cmim w=11.5u l=11.5u $ 0.2 pF sense, from op to the gate of mup_p
xcs2_pn g_p on cap_cmim w=11.5u l=11.5u $ 0.2 pF sense, from on to the gate of mup_p
xcs2_np g_n op cap_cmim w=11.5u l=11.5u $ 0.2 pF sense, from op to the gate of mup_n
xcs2_nn g_n on cap_cmim w=11.5u l=11.5u $ 0.2 pF sense, from on to the gate of mup_n
xcr2_pp ra2_pp rb2_pp cap_cmim w=5.8u l=5.8u $ 50 fF refresh, 9 % of the gate node a period, so a start from any state settles within ten crossings
xms2an_pp ra2_pp phi1 v_cm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2ap_pp ra2_pp phi1_b v_cm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2bn_pp rb2_pp phi1 ib vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2bp_pp rb2_pp phi1_b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2cn_pp ra2_pp phi2 op vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2cp_pp ra2_pp phi2_b op vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2dn_pp rb2_pp phi2 g_p vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2dp_pp rb2_pp phi2_b g_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcr2_pn ra2_pn rb2_pn cap_cmim w=5.8u l=5.8u $ 50 fF refresh, 9 % of the gate node a period, so a start from any state settles within ten crossings
xms2an_pn ra2_pn phi1 v_cm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2ap_pn ra2_pn phi1_b v_cm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2bn_pn rb2_pn phi1 ib vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2bp_pn rb2_pn phi1_b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2cn_pn ra2_pn phi2 on vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2cp_pn ra2_pn phi2_b on vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2dn_pn rb2_pn phi2 g_p vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2dp_pn rb2_pn phi2_b g_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcr2_np ra2_np rb2_np cap_cmim w=5.8u l=5.8u $ 50 fF refresh, 9 % of the gate node a period, so a start from any state settles within ten crossings
xms2an_np ra2_np phi1 v_cm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2ap_np ra2_np phi1_b v_cm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2bn_np rb2_np phi1 ib vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2bp_np rb2_np phi1_b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2cn_np ra2_np phi2 op vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2cp_np ra2_np phi2_b op vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2dn_np rb2_np phi2 g_n vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2dp_np rb2_np phi2_b g_n vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcr2_nn ra2_nn rb2_nn cap_cmim w=5.8u l=5.8u $ 50 fF refresh, 9 % of the gate node a period, so a start from any state settles within ten crossings
xms2an_nn ra2_nn phi1 v_cm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2ap_nn ra2_nn phi1_b v_cm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2bn_nn rb2_nn phi1 ib vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2bp_nn rb2_nn phi1_b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2cn_nn ra2_nn phi2 on vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2cp_nn ra2_nn phi2_b on vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2dn_nn rb2_nn phi2 g_n vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2dp_nn rb2_nn phi2_b g_n vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start
* The CMFB gates sit on capacitors and gates alone, so at the operating point
* leakage set them, and the OTA's outputs started near ground. The refresh
* then took three crossings to bring them back, and a mismatch sample still
* carried 24 mV of it into crossing 2 (note on channel speed). While the
* channel starts, each CMFB gate is held at the reference that its refresh
* samples and the first stage's outputs at their replica's level, where the
* settled OTA has them within 15 mV (pm_ota's operating point, tt). The outputs
* are left free: held at v_cm too, they pushed their current imbalance into
* v_cm and moved it by 50 mV at tt.
xminv_start_n start_b start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv_start_p start_b start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmst_ctrl1 ctrl1 start vbn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.40 V
xmst_x_p x_p start vx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.38 V
xmst_x_n x_n start vx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmst_g_p g_p start_b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.70 V, where an NMOS would not conduct at ss_cold
xmst_g_n g_n start_b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends int_ota
