* Charge amplifier core: PMOS-input folded cascode with a regulated output cascode

* The folding sinks sit near 0.2 V, where this kit's NMOS shows an Early voltage
* near 1.5 V, so the plain stage gives only 45 to 53 dB. A small amplifier holds
* the output cascode's source still and brings the gain back to 70 dB. A second
* stage would do it too, but its pole makes the loop unstable while the reset
* switch passes through a few kOhm.
.subckt csa_amp inp inn out mode rst bypass ib vdd vss

* bias from the 10 uA input
xpb ib ib vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Every PMOS bias gate takes the diode through 220 kOhm and 2.4 pF, so the
* mirror's noise stops near 200 kHz.
xrpg ib pg vss rhigh w=0.5u l=68u
xcpg pg vdd cap_cmim w=40u l=40u
* The three filters charge in series, and at start-up the amplifier stayed
* starved for about 2 us while its tail dragged v_rst down through the input
* gate (startup bench, tt). The sequencer's bypass_amp shorts each filter until
* the hold period before the second crossing.
xbpg ib bypass pg vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, so its charge moves pg by under 0.1 mV when it opens
* 20 uA into the sink diode
xpn nb pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb nb nb vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
* the sinks' gates behind 26 kOhm with 9 pF of their own and 2.4 pF, corner near 500 kHz
* The capacitor also shorts the sinks' induced gate noise.
xrns nb ns vss rppd w=1u l=100u
xcns ns vss cap_cmim w=40u l=40u
xbns nb bypass ns vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 10 uA into the left cascode's bias; 2 um wide keeps the fold nodes near 0.21 V, so
* the output cascode keeps its gain at 0.35 V at the hot corners
xpc vcn pg vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc vcn vcn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The left fold node passes this gate's noise on to the mirror, so it is filtered like pg.
xrcn vcn vcnf vss rhigh w=0.5u l=68u
xccn vcnf vss cap_cmim w=40u l=40u
xbcn vcn bypass vcnf vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnp vcp nb vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
* weak diode holds vcp low enough for the wide-swing mirror
xpp vcp vcp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, x145 of the input diode: 1.40 mA at its 0.4 V
* Science mode opens 4 of its 29 fingers. The sinks then carry 0.23 mA more than
* the pair, which the output cascode takes, so it stays regulated and can pull the
* output down in RST, and the amplifier draws no more than in calibration.
xtail tail pg vdd vdd sg13_lv_pmos w=250u l=0.5u ng=25 as=85p ad=85p ps=517u pd=517u
xtails tails pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.7u pd=82.7u
xtailsw tail mode tails vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u

* input pair at gm/Id 17.5, 0.70 mA each, 1.15 pF of gate each; bodies on the tail for headroom at 1.08 V
* 900 um by 0.4 um gives gm/Id 17 with 1.9 pF, but 5 % more noise at 10 MHz and more input capacitance.
xm1 fl inn tail tail sg13_lv_pmos w=800u l=0.3u ng=80 as=272p ad=272p ps=1654u pd=1654u
xm2 fr inp tail tail sg13_lv_pmos w=800u l=0.3u ng=80 as=272p ad=272p ps=1654u pd=1654u

* sinks, x36 of the sink diode by size; at 0.21 V of drain they carry 0.715 mA, so about 13 uA folds
* No sizing lowers their noise much: in triode it stays at about 8 pA/rtHz.
xm3 fl ns vss vss sg13_lv_nmos w=360u l=2u ng=36 as=122p ad=122p ps=744u pd=744u
xm4 fr ns vss vss sg13_lv_nmos w=360u l=2u ng=36 as=122p ad=122p ps=744u pd=744u

* NMOS cascodes, the output one regulated
xm5 xl vcnf fl vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u
xm6 out vreg fr vss sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=82.7u pd=82.7u

* wide-swing PMOS mirror, gates on the left cascode's drain
* Only about 13 uA folds, so the mirror and its cascodes sit in weak inversion and
* keep their gm with less gate. At 30 um by 0.75 um and 20 um by 0.5 um, where each
* was 40 um by 1 um, the mirror path's poles at xl and sr rise, worth about 6 deg
* of the calibration margin at the reset switch's worst state (pm_csa_cal, tt,
* schematic). The mirror keeps 0.75 um for the gain at the hot corners.
xm7 sl xl vdd vdd sg13_lv_pmos w=30u l=0.75u ng=3 as=10.2p ad=10.2p ps=62u pd=62u
xm8 sr xl vdd vdd sg13_lv_pmos w=30u l=0.75u ng=3 as=10.2p ad=10.2p ps=62u pd=62u
xm9 xl vcp sl vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u
xm10 out vcp sr vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u

* regulation amplifier: PMOS pair compares fr with the left fold node, 10 uA tail
* Taking fl as its reference keeps both sinks at the same drain voltage.
xa1 at pg vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2 an fl at vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=17.4u pd=17.4u
xa3 vreg fr at vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=17.4u pd=17.4u
xa4 an an vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa5 vreg an vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Its noise reaches the output through the sinks' 0.4 mS. 8 pF puts the
* regulation loop near 1 MHz, so above that its noise falls with frequency.
* The reset after a full-scale crossing overdrives the fold nodes and slews vreg.
* With 4 pF vreg overshot and was still settling when the level shift sampled.
* 8 pF halves the slew and leaves vreg near its level (note on the channel baseline).
* 73 um is the largest square under MIM.g.
* Science mode parks the 8 pF on vreg: the science reset needs the output
* cascode back within a few ns, and there noise does not count.
xca vreg cag cap_cmim w=73u l=73u
xsca cag mode_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xscb cag mode vreg vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcaf vreg vss cap_cmim w=15u l=15u

* science push branch, idle in calibration
* About x6 of the mirror by W/L, for the 3.6 mA that a full-scale charge draws.
* At 0.13 um it loads xl with a twelfth of the gate that 100 um by 0.5 um did, and
* the pole at xl sets the science margin now that the output cascode carries current.
xm11 pe mode_b vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8 as=27.2p ad=27.2p ps=165u pd=165u
xm12 out xl pe vdd sg13_lv_pmos w=30u l=0.13u ng=3 as=10.2p ad=10.2p ps=62u pd=62u

* science reset sink, 0.3 mA in RST alone
* The reset joins out to inp and must take the comp load's charge back within the
* two periods. Drawn through the whole crossing, the former 0.2 mA sink took science
* mode to 3.13 mW (note on science-mode power).
xm15 out rst nr vss sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=43u pd=43u
xm13 nr mode ne vss sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=43u pd=43u
xm14 ne nb vss vss sg13_lv_nmos w=150u l=2u ng=15 as=51p ad=51p ps=310u pd=310u

* In science the x6 branch quadruples the output current per input volt, so
* a switched 29 pF load brings the loop's crossover back near 35 MHz.
xcsl1 out csl cap_cmim w=80u l=80u
xcsl2 out csl cap_cmim w=80u l=80u
xcsl3 out csl cap_cmim w=80u l=80u
xswl csl mode vss vss sg13_lv_nmos w=60u l=0.13u ng=6 as=20.4p ad=20.4p ps=124u pd=124u

* mode inverter
xmi1 mode_b mode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2 mode_b mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends csa_amp
