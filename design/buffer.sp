* Buffer: switched-capacitor level shift and a PMOS source follower

.subckt buffer in buf ls v_ls ib vdd vss

* level shift: C1 sampled to v_ls while the CSA is in reset
xc1 gn in cap_cmim w=73u l=73u $ 8 pF, kT/C1 within the noise budget
xls gn ls v_ls vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwg gn vss 20f $ wire estimate, 200 um of follower gate

* follower with body on source, 0.20 mA
* Wide and in moderate inversion for a low gate-source voltage: buf then stays
* under 0.80 V at full scale at 1.08 V, which leaves the current source in
* saturation. A drain bootstrapped by a second, wider follower on the same gate
* lost more through its gate capacitance than it won (buffer_gain bench).
xmf vss gn buf buf sg13_lv_pmos w=320u l=0.5u ng=32 as=108.8p ad=108.8p ps=660u pd=660u

* current source, x10 of the bias diode; wide for a low saturation voltage, since
* at 1.08 V it keeps only about 0.25 V at full scale
* A step on buf kicks the gate line through the overlap capacitance. The diode
* takes 20 uA so that the line recovers in about 2 ns, before the next PHI1; with
* 10 uA and a larger gate it crept for 40 ns and moved buf by 2 mV.
xpb ib ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=17.4u pd=17.4u
xcs buf ib vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=27.2p ad=27.2p ps=166u pd=166u
cwb buf vss 15f $ wire estimate, 150 um to the integrator

.ends buffer
