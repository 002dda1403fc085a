* Integrator OTA: two-stage, PMOS input pair, Miller compensation with a
* nulling resistor, switched-capacitor common-mode feedback on each stage.
* op - on follows ip - in. The CMFB refresh capacitors sample their references
* in phi1 and sit beside the sense capacitors in phi2; with both phases low they
* hold, and the sense capacitors keep the common-mode loops closed.
.subckt int_ota ip in op on phi1 phi2 irst v_cm ib vdd vss

* bias
xmbias ib ib vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ 10 uA diode, unit of every PMOS mirror
xmtail tail ib vdd vdd sg13_lv_pmos w=96u l=0.5u ng=16 as=32.6p ad=32.6p ps=204u pd=204u $ 160 uA, the sum of the first-stage loads, so that the first-stage output sits on vx
xmref1 vbn1 ib vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ 10 uA into the load replica
xmrefd1 vbn1 vbn1 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ first-stage load at 1/8 scale
xmref2 vx ib vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u $ 10 uA into the second-stage replica
xmrefd2 vx vx vss vss sg13_lv_nmos w=3.6u l=0.5u ng=1 as=1.22p ad=1.22p ps=7.88u pd=7.88u $ one finger of mdrv, sets the first-stage output level

* first stage
xmin_p x_p ip tail tail sg13_lv_pmos w=120u l=0.25u ng=15 as=40.8p ad=40.8p ps=250u pd=250u $ 80 uA in weak inversion, body on source; short and wide for a low Vsg and tail headroom
xmin_n x_n in tail tail sg13_lv_pmos w=120u l=0.25u ng=15 as=40.8p ad=40.8p ps=250u pd=250u $ matches min_p
xmload_p x_p vbn1 vss vss sg13_lv_nmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u $ fixed half of the 80 uA load, long for gain
xmload_n x_n vbn1 vss vss sg13_lv_nmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u $ fixed half of the 80 uA load
xmcm1_p x_p ctrl1 vss vss sg13_lv_nmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u $ CMFB half of the load
xmcm1_n x_n ctrl1 vss vss sg13_lv_nmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u $ CMFB half of the load

* second stage
xmdrv_p op x_p vss vss sg13_lv_nmos w=57.6u l=0.5u ng=16 as=19.6p ad=19.6p ps=126u pd=126u $ 180 uA, 16 fingers of the replica as its higher drain voltage adds 10 %
xmdrv_n on x_n vss vss sg13_lv_nmos w=57.6u l=0.5u ng=16 as=19.6p ad=19.6p ps=126u pd=126u $ matches mdrv_p
* A pull-down that does not depend on the first stage. Without it the common
* mode has a second stable state at ss_cold: a high output lifts the floating
* inputs through Cf, the tail starves, mdrv turns off and mcm2 is off as well.
xmsink_p op vbn1 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ 20 uA, twice the load replica
xmsink_n on vbn1 vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ matches msink_p
xmcm2_p op ctrl2 vdd vdd sg13_lv_pmos w=120u l=0.5u ng=20 as=40.8p ad=40.8p ps=254u pd=254u $ 200 uA, all on the CMFB so that a first-stage level error moves the output little
xmcm2_n on ctrl2 vdd vdd sg13_lv_pmos w=120u l=0.5u ng=20 as=40.8p ad=40.8p ps=254u pd=254u $ matches mcm2_p

* Miller compensation
xrz_p x_p zc_p vss rppd w=1u l=2.9u b=0 $ zero beyond the second pole
xrz_n x_n zc_n vss rppd w=1u l=2.9u b=0
xcc_p zc_p op cap_cmim w=29.5u l=29.5u $ 1.3 pF, sets the unity-gain frequency with gm of the pair
xcc_n zc_n on cap_cmim w=29.5u l=29.5u

* local clock complements
xminv_phi1_n phi1_b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv_phi1_p phi1_b phi1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_phi2_n phi2_b phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv_phi2_p phi2_b phi2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xminv_irst_n irst_b irst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminv_irst_p irst_b irst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* first-stage CMFB
* Outside IRST the inputs float, so Cf carries the output common mode onto
* them, and at ss_cold a rising input common mode starves the tail. Both sense
* capacitor pairs are large against the CMFB gates so that this loop stays well
* under unity gain while the refresh is idle.
* All four nodes sit at 0.35 to 0.55 V, where a long NMOS conducts at ss_cold;
* its charge only moves the common mode.
xcs1_p ctrl1 s1_p cap_cmim w=12u l=12u $ 216 fF sense
xcs1_n ctrl1 s1_n cap_cmim w=12u l=12u
xcr1_p ra1_p rb1_p cap_cmim w=5u l=5u $ 38 fF refresh, 15 % of the sense a period
xcr1_n ra1_n rb1_n cap_cmim w=5u l=5u
xms1a_p ra1_p phi1 vx vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel, 10 kOhm at ss_cold
xms1b_p rb1_p phi1 vbn1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1c_p ra1_p phi2 x_p vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1d_p rb1_p phi2 ctrl1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1a_n ra1_n phi1 vx vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel, 10 kOhm at ss_cold
xms1b_n rb1_n phi1 vbn1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1c_n ra1_n phi2 x_n vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1d_n rb1_n phi2 ctrl1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second-stage CMFB
* The outputs swing 0.30 to 0.74 V and ib sits near 0.55 to 0.85 V, so each
* switch is a long NMOS beside a short PMOS; the long NMOS covers the band
* where the PMOS does not conduct at ss_cold.
xcs2_p ctrl2 s2_p cap_cmim w=14u l=14u $ 294 fF sense
xcs2_n ctrl2 s2_n cap_cmim w=14u l=14u
xcr2_p ra2_p rb2_p cap_cmim w=7u l=7u $ 74 fF refresh, 20 % of the sense a period
xcr2_n ra2_n rb2_n cap_cmim w=7u l=7u
xms2an_p ra2_p phi1 v_cm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long NMOS
xms2ap_p ra2_p phi1_b v_cm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS for the top of the range
xms2bn_p rb2_p phi1 ib vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2bp_p rb2_p phi1_b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2cn_p ra2_p phi2 op vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2cp_p ra2_p phi2_b op vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2dn_p rb2_p phi2 ctrl2 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2dp_p rb2_p phi2_b ctrl2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2an_n ra2_n phi1 v_cm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long NMOS
xms2ap_n ra2_n phi1_b v_cm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS for the top of the range
xms2bn_n rb2_n phi1 ib vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2bp_n rb2_n phi1_b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2cn_n ra2_n phi2 on vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2cp_n ra2_n phi2_b on vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2dn_n rb2_n phi2 ctrl2 vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2dp_n rb2_n phi2_b ctrl2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CMFB reset
* During irst the integrator is reset anyway, so both sense capacitor pairs are
* set to their refreshed levels from any earlier state. The first-stage loads
* run as diodes, which puts the first stage at its nominal current whatever
* ctrl1 held, and its sense plates sit on vx. ctrl2 takes ib with its sense
* plates on v_cm, and the outputs may run low until irst ends.
xmr1a_p s1_p irst_b x_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sense plate on x except in irst
xmr1a_n s1_n irst_b x_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr1b_p s1_p irst vx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1b_n s1_n irst vx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1c_p x_p irst ctrl1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode for the CMFB loads
xmr1c_n x_n irst ctrl1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2an_p s2_p irst_b op vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sense plate on op except in irst
xmr2ap_p s2_p irst op vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2an_n s2_n irst_b on vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2ap_n s2_n irst on vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2bn_p s2_p irst v_cm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2bp_p s2_p irst_b v_cm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2bn_n s2_n irst v_cm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2bp_n s2_n irst_b v_cm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2cn ctrl2 irst ib vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2cp ctrl2 irst_b ib vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends int_ota
