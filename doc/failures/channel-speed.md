# Channel runs: speed and timestep failures

## The channel decks
Every channel deck includes the shared channel bench and runs under the
trapezoidal rule with KLU, `reltol=1e-3`, gmin at 1e-10 S, `rshunt=1e12` and a
1 ns print step. Second-order gear stopped where the first build's sequencer
left its reset with most of its flip-flops switching at once, whatever the
supply network, and backward Euler ran through at 3.2 times the cost (1016 s
against 321 s, ss_cold function deck, same load). With KLU the operating point
of one mismatch sample needed gmin at 1e-10 S, about 35 pA from each floating
integrator input at 0.35 V.

At tt the tighter `reltol=1e-4` moved the full-scale output by 0.04 % and the
INL by 0.003 points for 2.3 to 2.4 times the run time (function 0.47515 V
against 0.47497 V, inl_cal 0.168 % against 0.171 %, schematic runs of the
first revision). At ss_cold the operating point did not converge at 1e-4, so we
keep 1e-3. The maximum step does not limit these runs: the function deck at tt
took 6738 points with the 1 ns print step and 6466 with a 2 ns step limit, for
the same time (258 s and 268 s, hand runs of the co-simulated channel).

## Stops and their causes
A stop with a timestep too small moves with the end time, the print step or any
option. We treat it as a fault of the node that changes too much within one
step, and mend that node. `trtol=3`, `xmu=0.45`, `cshunt`, `itl4=100`,
`minbreak` and the default sparse solver each moved stops in our hand runs
without removing them, and none is used.

| stop | cause | fix |
|---|---|---|
| function at ff_cold 617 ns, inl_cal at ff_hot 1.50 us, and most stops 1 to 3 ns after a clock edge (revised blocks) | a bootstrapped switch's mlift stayed on while its gate fell, so vdd fed the pull-down through the top plate, which fell 0.44 V under vdd, and the bottom plate went under ground; turn-on did the same the other way | mrelease pulls mlift's gate to vdd from the falling clock, and mplate puts the bottom plate on pre from the rising clock (int_sc) |
| every ss_hot deck at 0.863 us, period 9 of crossing 2, and the start-up run at ss_cold at 2365 ns | the late phase came from slow inverters on 24 fF, a 2.5 ns ramp over which the step grew to 0.67 ns, and the NAND, the NOR and both switches behind them flipped within one step; an inverter pair after the slow stage only moved the stop to 1.5946 us | the late phase takes its delay from two stages of the kit's delay cell drawn as transistors in int_sc (0.86 ns at tt, 1.30 ns at ss_hot, 0.63 ns at ff_cold, where the slow stage gave 2.03, 3.32 and 1.42 ns and let the precharge and v_refi drives overlap) |
| the ENC, inl_sci and baseline_sci decks at ss_cold at their operating point | in the sequencer's reset phi1, phi2 and irst are low, so the OTA's inputs, Cs and its CMFB nodes sit on capacitors and gates alone; gmin stepping found a singular matrix at the CMFB node `ra2_np`, and the science decks' SAR capacitor, held from t = 0, had only leakage to set it | the integrator takes irst or bypass_amp (int_sc_start), so it sits in its reset phase until period 15 of crossing 0, and the bench's SAR switch tracks until its first hold; dynamic gmin stepping then finds all 20 points, five corners in both modes with the drawn blocks as schematic and merged |
| function at tt at 101.5 ns, 5.2 ns after a falling clock edge, with the co-simulated core | two phase-driver flops took D pins that the dac bridge ramped over 0.2 ns; their input inverters flipped after the ramp's end within one step of 170 ps | the dac bridge's edges are 50 ps, a kit flop's into one D pin |

The late-phase change moved out_fs_v at tt by 0.03 mV, the residual by 0.03 %
of full scale and inl_cal by 0.008 points, and let function (0.42043 V) and
inl_cal (0.329 %) at ss_hot run to their ends (`signoff sim`, drawn blocks
merged). The switch change moved out_fs_v at tt by -0.15 % (hand runs of the
revision's decks).

## The integrator's start
The start in IRST is a repair, and it moves the figures. At the operating
point the OTA's CMFB gates still have no level, so its outputs start near
ground, and the refresh takes them about 9 % of the way a period. Crossing 3
still carries that start. Function deck, `signoff sim`, drawn blocks merged:

| corner | irst low in reset | with int_sc_start |
|---|---|---|
| tt | 0.46456 V, residual 0.197 %, common mode -2.8 to +15.6 mV | 0.46544 V (+0.20 % of full scale), residual 0.203 %, common mode +18.1 to +63.7 mV |
| ss_hot | 0.42043 V, residual 1.108 % | 0.41486 V (-1.3 % of full scale), residual 1.155 %, common mode +29.1 to +62.6 mV |
| ss_cold | no operating point | 0.42183 V, residual 1.860 %, common mode +44.9 to +94.2 mV |

inl_cal at tt went from 0.261 % to 0.339 %. Holding irst in the sequencer's own
reset gave the same (0.46551 V at tt, hand run). Before, the start depended on
where leakage left the OTA's outputs. A start of the CMFB at its settled charge
while irst is held would take the start out of the figures; it is not done and
stays on the pending list.

## Speed
The channel decks run the sequencer's core in Icarus (the sequencer's document)
and the drawn blocks' merged extracted netlists. layout/merge.py joins the
fingers that Magic writes one by one when they share model, gate, bulk, length
and both ends, with widths, finger counts and junction areas summed and every
parasitic capacitor kept: csa_amp goes from 338 transistors to 36 and
slow_reset from 49 to 27. Each block's own `signoff run` passed lvs, pex and
pm_csa_cal with them, and pm_csa_cal moved by -0.15 to +0.12 deg over the five
corners. `-D merged=build/extracted` runs the channel on Magic's own netlists.

| function deck at tt | out_fs_v | residual | wall time | run |
|---|---|---|---|---|
| whole sequencer, Magic's netlists | 0.463069 V | 0.201 % | 476 s | hand runs side by side |
| co-simulated core, Magic's netlists | 0.463352 V | 0.316 % | 248 s | the same |
| whole sequencer, Magic's netlists | 0.46351 V | 0.264 % | 355 s | `signoff sim`, side by side |
| whole sequencer, merged | 0.46453 V | 0.168 % | 280 s | the same |

In the clean-clone sign-off run of 89cc7a7 (64 minutes in all on 8 cores) the
runs took, read from the bench's own figures or from the times of their logs:

| bench | time a corner | read from |
|---|---|---|
| ENC weighting run | 17.8 to 19.6 minutes | the bench's weighting_minutes |
| science baseline, two runs | about 14 minutes | its logs' times |
| function, five corners and ten samples | done 10 minutes after the start | its logs' times |
| power, both modes at tt | ended 8 minutes after every other channel run | its log's time |

In that run signoff started the benches in the order of the specification's rows,
so the power row ran last.
