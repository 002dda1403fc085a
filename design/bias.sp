* Bias: current mirrors from the 10 uA input and the filtered references

.subckt bias ibias bypass v_rst v_ls v_refi v_boot v_pre v_icm v_cm ib_csa ib_buf ib_ota ib_rep vdd vss

* input diode and 10 uA sinks for the blocks
xnd ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn1 ib_csa ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 ib_buf ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ 20 uA, the buffer's gate line recovers fast
xn3 ib_ota ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn4 ib_rep ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS diode at 10 uA for the reference currents
xn5 pd ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpd pd pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* v_rst: 5 uA in two resistors like the reset replica's, then a follower
* rppd moves 10 % with its corner where rhigh moves 25 %. The diode above the
* resistors lifts the follower's gate by its own gate-source voltage, so the
* follower, at twice the current and density and the same source level, gives
* back vr1 and 15 to 28 mV more, for which the resistors are 6 % shorter than the replica's. It
* sources what the 20 pF needs at start-up and settles the last millivolts
* through about 7 kOhm, within the bypass.
xp1 vg1 pd vdd vdd sg13_lv_pmos w=1.85u l=1u ng=1 as=0.63p ad=0.63p ps=4.38u pd=4.38u $ 5 uA at its lower drain-source voltage
xd1 vg1 vg1 vr1 vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ level-shift diode at the follower's current density, body to ground like the follower
xr1a vr1 vr1b vss rppd w=1u l=125u
xr1b vr1b vss vss rppd w=1u l=125u
xf1 vdd vg1 vr0 vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u $ follower, weak inversion so that the unequal drain voltages of the two sources move it little
xs1 vr0 ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA sink; at 5 uA v_rst was still 4.3 mV off at ss_hot 3 us after the supply (bias_startup)
cw_vr0 vr0 vss 10f $ wire estimate
* 2 MOhm and 20 pF, corner near 4 kHz
xr2 vr0 v_rst vss rhigh w=0.5u l=676u
xc2 v_rst vss cap_cmim w=115u l=115u
xb2 vr0 bypass v_rst vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* v_ls: 5 uA in 10 kOhm, filtered like v_rst
xp2 vl0 pd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr3 vl0 vss vss rppd w=1u l=38u
xr4 vl0 v_ls vss rhigh w=0.5u l=676u
xc4 v_ls vss cap_cmim w=115u l=115u
xb4 vl0 bypass v_ls vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* v_icm and v_cm: a divider of the supply, 29 % and 43 %, decoupled against the
* integrator's switched capacitors
* A fraction of the supply keeps the OTA's tail and its output swing in place at
* 1.08 V, where a current in a resistor moves 25 % with the resistor corner.
xr5 vdd v_cm vss rhigh w=1u l=33.3u $ 15 uA in all
xr6 v_cm v_icm vss rhigh w=1u l=8.4u
xr7 v_icm vss vss rhigh w=1u l=17.1u
xc5 v_icm vss cap_cmim w=82u l=82u
xc6 v_cm vss cap_cmim w=82u l=82u

* v_refi: the buffer's follower at 3/20 scale, gate on v_ls, so it tracks the baseline
xp5 v_refi pd vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=25.4u pd=25.4u
xmf vss v_ls v_refi v_refi sg13_lv_pmos w=48u l=0.5u ng=8 as=16.3p ad=16.3p ps=101u pd=101u $ weak inversion for gm, at the buffer's density
xc7 v_refi vss cap_cmim w=84u l=84u $ 10.6 pF against the sampling kicks

* v_boot: the same replica at 1/10 scale for the bootstrap capacitors' bottom
* plates and the precharge of Cs_n, which draw about 0.5 pC a period from it
* while the integrator runs
xp6 v_boot pd vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=2.04p ps=13.4u pd=13.4u $ 15 uA; it sags while the plates draw 24 uA, which only raises the switches' resistance
xmb vss v_ls v_boot v_boot sg13_lv_pmos w=24u l=0.5u ng=8 as=8.16p ad=8.16p ps=53.4u pd=53.4u
xc8 v_boot vss cap_cmim w=60u l=60u $ 5.4 pF, a 45 mV dip at each closing

* v_pre: a third replica, loaded only by the precharge of Cs_n
* The bottom plates make v_boot sag by about 15 mV over the integrating periods,
* and by 5 mV less in a full-scale crossing; a precharge from there left that
* difference on v_refi (0.15 % of full scale, ref_sample bench, tt). v_pre
* takes the mean of the precharge current, up to 1.7 uA at full scale, and
* moves by that over its gm; at 10 uA that was 10 mV and 0.24 % on v_refi.
xp7 v_pre pd vdd vdd sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=25.4u pd=25.4u $ 30 uA
xmp vss v_ls v_pre v_pre sg13_lv_pmos w=48u l=0.5u ng=8 as=16.3p ad=16.3p ps=101u pd=101u $ a copy of v_refi's follower, so the two match
xc9 v_pre vss cap_cmim w=115u l=115u $ 20 pF: a full-scale precharge kicks it by 1.8 mV, where 5.4 pF gave 6.7 mV that the 1 ns precharge could not remove

.ends bias
