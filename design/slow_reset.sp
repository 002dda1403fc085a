* Slow reset: a switch across Cf whose gate is held on C_h and stepped down by C_sr

.subckt slow_reset inp out rst release hold_off mode ib vdd vss

* reset switch across Cf, 2 kOhm at the replica level
xsw inp g out vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* science switch: hard reset of 72 pF, 43 Ohm at tt; too weak at ss_cold (see the note on the science reset)
xsci inp gs out vss sg13_lv_nmos w=40u l=0.13u ng=8 as=8.2p ad=8.2p ps=56u pd=56u
xgs1 gs_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgs2 gs_b mode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgs3 gs_b rst gsn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgs4 gsn mode vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgs5 gs gs_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgs6 gs gs_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replicas of the switch at its source level; their gap, about nUt ln(53), scales
* with temperature as the switch's resistance does
* rep at 16 uA in 12 um sets the release's first level
* repx at 4 uA in 160 um, in weak inversion, is the level that C_h steps towards
* Their sources sit on two of the resistors that set v_rst, with its 20 uA in all, so they track v_rst.
xpb ib ib vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpr rep ib vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u
xrep rep rep reps vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.7u pd=24.7u
xpx repx ib vdd vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
xrepx repx repx reps vss sg13_lv_nmos w=160u l=0.13u ng=16 as=54.4p ad=54.4p ps=331u pd=331u
* takes the charge that C_sr brings back every period
xcx repx vss cap_cmim w=58u l=58u
xrr1 reps vss vss rppd w=1u l=133u
xrr2 reps vss vss rppd w=1u l=133u

* hard reset: gate to vdd, C_h to the replica
xhv g rst_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhr h rst_b rep vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* release: gate joins C_h while rst and hold_off are both low
xj1 g rst gh vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xj2 gh hold_off h vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* C_sr/C_h = 0.47: each period C_h moves a third of the way to repx, so the
* steps shrink as the switch's resistance grows and R Cf follows the time
* since the release began (see the note on the release steps)
xch h vss cap_cmim w=26u l=26u
xcsr s vss cap_cmim w=17.7u l=17.7u
xs1 h release_b s vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 s release repx vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold off
xho g hold_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The replica only pulls down fast, so C_h waits at vdd through hold off.
xhp h hold_off_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* local inverters
xi1 rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2 rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi3 release_b release vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi4 release_b release vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi5 hold_off_b hold_off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi6 hold_off_b hold_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends slow_reset
