# Channel runs: speed and timestep failures

## What we saw
With the sequencer as the kit's standard-cell SPICE, three crossings of the
channel took 8.5 minutes with `method=gear reltol=1e-4` and a 0.1 ns step limit
in the first build (function deck, tt, schematic, one thread). The channel
decks then ran with `reltol=1e-3`, a 1 ns print step with no step limit and
`rshunt=1e12` for the integrator's floating CMFB nodes, first under the
trapezoidal rule and then under second-order gear with KLU.

Under gear, 11 of the 45 channel runs of a clean-clone sign-off stopped with a
timestep too small on vdd. We reproduced two of them by hand: mismatch sample 7
at tt (function deck) stopped at 48.7 ns, and the function and inl_cal decks at
ss_cold stopped at 48.9 ns, each with the step cut to 1.25e-21 s.

## Cause
Both instants lie just after the third rising clock edge after `rst_n`, where
the sequencer leaves its reset and most of its flip-flops switch at once. The
supply network is not the cause. On the ss_cold function deck (to 150 ns, hand
runs of the deck that signoff wrote) these variants gave:

| variant | result |
|---|---|
| gear, KLU, 0.2 Ohm and 1 nF with 0.1 Ohm in series | stops at 48.9 ns |
| gear, KLU, supply of 1 uOhm and 1 pF (nearly ideal) | stops at 48.9 ns |
| gear of order 1 (backward Euler), KLU | runs through |
| trapezoidal rule, KLU | runs through |

On the tt sample-7 deck, gear without KLU stopped at the same 48.7 ns, while
the trapezoidal rule and gear with 0.1 Ohm in series with the decoupling both
ran through. Newton's iteration fails there at any step size, so the second-order
gear method's step history across that edge is at fault, and the trouble shows
on vdd because the supply carries the largest current error. The first build's
larger decoupling only moved the failures from run to run.

## Fix
The shared channel bench runs under the trapezoidal rule with KLU. Backward
Euler also runs through but took 3.2 times as long (1016 s against 321 s for
the ss_cold function deck, same load). On a tt function deck of the revised
blocks that both methods finish, the trapezoidal rule took 190 s and gear 247 s
(two crossings, same load), and raising trtol to 14 saved nothing (200 s). The decoupling keeps its 0.1 Ohm of
series resistance, which a real decoupling capacitor has. On the ss_cold decks
the trapezoidal rule gave 0.416 V of full-scale output (function) and ran the
nine crossings of inl_cal through (833 s, loaded machine).

## Tolerance
The channel decks run at `reltol=1e-3`. What that costs was measured on the
function and inl_cal decks at tt and ss_cold, once at 1e-3 and once at 1e-4:

| deck, corner | reltol 1e-3 | reltol 1e-4 |
|---|---|---|
| function, tt | 0.47515 V in 203 s | 0.47497 V in 489 s |
| inl_cal, tt | 0.168 % in 626 s | 0.171 % in 1424 s |
| function, ss_cold | 0.4154 V in 235 s | no figure |
| inl_cal, ss_cold | 1.108 % in 786 s | no figure |

These are schematic runs of the decks that `signoff sim` wrote (trapezoidal rule,
KLU, before the gmin change below), with the tolerance edited by hand, on a
machine loaded with seven other runs, so the times compare with each other only.
At tt the tighter tolerance moved the full-scale output by 0.04 % and the INL by
0.003 points, for 2.3 to 2.4 times the run time. At ss_cold the operating point
did not converge at 1e-4 (gmin stepping, source stepping and the transient
operating point all failed, also with gmin at 1e-10 S), so that corner has no
1e-4 figure. The inl_cal run at tt at 1e-4 reached its operating point only
through ngspice's transient operating point. We keep 1e-3.

Looser absolute tolerances do not buy speed either. With `abstol=1e-10` and
`vntol=1e-5` beside `reltol=1e-3`, the function deck of the revised blocks at tt
stopped at 48.7 ns with a timestep too small on vdd, where the sequencer leaves
its reset, and the same deck at the defaults ran through in 408 s (hand runs of
the deck that `signoff sim` wrote, three drawn blocks extracted).

## Operating point
With the trapezoidal rule, mismatch sample 7 at tt then failed at its operating
point: gmin and source stepping failed and the transient operating point
stopped with a timestep too small on vdd. Without KLU, or with KLU and gmin at
1e-10 S, the operating point converges, and with the latter the sample ran
through (0.4769 V of full-scale output, function deck by hand). The shared
bench sets gmin to 1e-10 S. At 0.35 V that is about 35 pA from each of the integrator's floating
inputs, a few microvolts on Cf over a crossing (an estimate, not a run).

## Stops inside the crossings
The clean-clone sign-off run of the revised blocks (trapezoidal rule, KLU, gmin
at 1e-10 S) stopped channel runs with a timestep too small on vdd again, among
them function at ff_cold (617 ns), baseline_cal at ff_cold, startup at ff_hot
and ss_hot, inl_cal at ff_hot and ss_cold, inl_sci at ff_hot, and inl_sci and
baseline_sci at ss_cold at their operating point. We ran some of those decks again by hand with
the default sparse solver in place of KLU:

| deck, corner | KLU | sparse solver |
|---|---|---|
| function, ff_cold | stops at 617 ns | 0.5137 V, runs through (615 s) |
| function, ss_cold | 0.4289 V | 0.4265 V (757 s) |
| function, tt sample 7 | 0.4724 V | 0.4724 V (413 s) |
| inl_cal, ff_hot | stops at 1.50 us | stops at 0.96 us |

The sparse solver carries some of these decks and not others, so it is no cure.

We then ran the decks that signoff wrote for function at ff_cold and inl_cal at
ff_hot by hand, saving every node. They stopped at the same instants as in
sign-off, 617.49 ns and 1503.97 ns, each 0.85 ns after a falling clock edge,
with the step cut from about 70 ps to 1.25e-21 s at the next point. A Newton
iteration limit of 100 in place of 10 (itl4) stopped the function deck at the
same 617.488 ns. At both instants the sampling switch on buf was turning off,
and its bootstrap nodes were where no working switch should be:

| node of the buf switch | on, before the edge | at the stop (function, ff_cold) |
|---|---|---|
| gate | 1.60 V | 0.18 V, falling |
| top plate of cboot | 1.60 V | 0.88 V at its lowest, 0.44 V under vdd |
| bottom plate | 0.42 V | -0.08 V at its lowest |
| mlift's gate (pass) | 0.42 V | flipping up from 0.01 V to 0.27 V |

baseline_cal at ff_cold stopped at the same 617.49 ns. Most of the other stops
of that sign-off run fall 1.4 to 2.7 ns after a rising clock edge, where the
PHI2 switch has just turned off and the PHI1 switches turn on.

## Cause
The switch's mlift carries the top plate onto the gate. Its gate followed the
bottom plate through mpasson, which the switch gate drives, and only mpassoff,
also driven by the switch gate, could release it. At turn-off the pull-down
therefore discharged the gate with mlift still hard on. It drained cboot's top
plate through mlift, and once the gate was low enough mcharge conducted too, so
vdd fed the pull-down through mcharge, the top plate and mlift until pass
flipped, about 0.5 ns after the edge. Meanwhile the top plate stood 0.44 V under
vdd, forward-biasing the junction of mcharge's vdd terminal in the top plate's
well, and the bottom plate was pushed under ground.

Turn-on did the same the other way. The bottom plate floated between mbot
turning off and the rising gate turning mfollow on, so when mlift tipped the top
plate's charge onto the gate both plates fell together. With the turn-off
change alone (below), the precharge switch's top plate fell to 0.995 V and its
bottom plate to -0.28 V at turn-on in the function run at ff_cold.

Every bootstrapped switch does this at every edge, and the runs stopped on such
an edge. We did not find which device's equations failed to converge there;
the supply takes the blame because the crowbar current comes through it.

## Fix
Two devices driven by the switch's own clock take over from the gate:

| device | size | what it does |
|---|---|---|
| mrelease, PMOS from vdd to pass, replacing mpassoff | 1 um by 0.13 um | pulls pass to vdd from the falling clock, so mlift is off once the gate is half down, where it stayed on until the gate was near 0.2 V |
| mplate, NMOS from pre to the bottom plate | 1 um by 0.13 um | puts the bottom plate on pre at the rising clock, before the gate has risen |

While the switch is off its top plate rests at vdd, so pass at vdd keeps mlift
off as mpassoff did, and while it is on mrelease is off with its gate at vdd.
Over the function run at ff_cold the lowest bottom plate of the four clocked
switches rose from -0.28 V to -0.03 V, and the lowest top plate from 0.87 V to
1.09 V. The gate of the buf switch late in period 27 stands at 1.583 V against
1.603 V before, since the top plate no longer takes charge from vdd through
mcharge while it is under vdd.

We made the turn-off change first. With it alone, function at ff_cold, inl_cal,
inl_sci and baseline_cal at ff_hot ran through, but startup at ff_hot stopped
at 879.7 ns, where the late phase closes the v_refi switch and opens the
precharge switch at the same instant. The turn-on change carries that run too.

These are hand runs of the decks that signoff wrote in the clean-clone run
(cal_cap, slow_reset and csa_amp extracted), with bias, buffer, int_sc and
int_ota taken from this revision and the options of the shared channel bench
unchanged:

| deck, corner | sign-off run | turn-off change | both changes |
|---|---|---|---|
| function, ff_cold | stops at 617 ns | 0.5126 V | 0.5125 V |
| function, tt | 0.47385 V | 0.47348 V | 0.47312 V (-0.15 %) |
| function, ss_cold | 0.42893 V | not run | 0.43035 V (+0.33 %) |
| inl_cal, tt | 0.757 % | 0.763 % | 0.795 % |
| inl_cal, ss_cold | stops at 2.17 us | not run | INL 1.77 % |
| inl_cal, ff_hot | stops at 1.50 us | INL 3.44 % | INL 3.31 % |
| inl_sci, ff_cold | stops at 2.07 us | not run | INL 0.477 % |
| inl_sci, ff_hot | stops at 0.55 us | INL 0.557 % | INL 0.557 % |
| baseline_cal, ff_cold | stops at 617 ns | not run | residual 2.35 % |
| baseline_cal, ff_hot | stops at 0.88 us | residual 2.20 % | residual 2.24 % |
| baseline_sci, ss_cold | no operating point | not run | residual 0.670 % |
| startup at ff_hot, settling run to 1 us | stops at 667 ns | stops at 879.7 ns | runs through |

The INL at ff_hot and at ss_cold is over the specification's 0.5 %. At ff_hot
its worst point is the first charged crossing (-3.31 % with both changes), as
in the sign-off run's ff_cold INL (1.73 %, same point). At tt the INL went from
0.757 % to 0.795 % with both changes, over the same limit before and after.
That is the integrator's linearity and is open.

The operating point of baseline_sci at ss_cold, which sign-off could not find,
now converges by source stepping, and that run goes through; the sign-off run's
deck cut to 5 ns still fails at gmin stepping, source stepping and the
transient operating point. We think the reason is that in the old switch only
the latch of mlift, mpasson and mpassoff set pass at DC, while now the clock
sets pass and the bottom plate; we did not test that further.

## Still open
We did not run again the decks of the other stops: startup at ss_hot and the
ramped half of startup at ff_hot, inl_sci at ss_cold, and
weighting at ss_cold, ff_cold and ff_hot, nor the mismatch samples. A
clean-clone sign-off run of this revision is the check for all of them.

Under the trapezoidal rule the bootstrap nodes and some sequencer outputs
alternate from point to point by 10 to 50 mV between edges, where the step is
far longer than their time constants. That ringing is there before and after
the change, and it is a numerical effect of the rule, not of the circuit.

PHI1's falling edge also kicks the OTA's first-stage CMFB refresh nodes to
-0.29 V and the load replica's diode vx, which has only its own gate as
capacitance, to -0.28 V. They recover within 0.3 ns and no run stopped there,
so we left them.

## Warm-up crossings
With the first build's blocks, the first crossing after the operating point
read within 0.07 mV of the next one at its end (differential calibration
output, tt, schematic), against a calibration full scale of 0.44 V, so the
decks took crossing 0 as their empty reference. With the revised blocks
crossing 0 reads 1.5 mV under the settled baseline at tt, and crossing 2 starts
with the sequencer's bypass edge (the note on the channel baseline). The decks
that compare crossings now start at `tready`, period 0 of crossing 2, which
costs two crossings a run and one in the weighting deck.

## Late-phase stop at ss_cold

### What we saw
After the switch changes, the start-up bench at ss_cold still stopped in its
ramped run at 2365.44 ns with a timestep too small on vdd, 4.8 ns after the
rising clock edge of period 9 in crossing 4. We ran the deck that `signoff sim`
wrote by hand, with its settled run left out (the ramped run starts from its
own operating point, so it does not depend on it) and every node saved from
2.3 us. It stopped at the same instant. The step there had grown to 0.47 ns,
and the next one failed down to 1.25e-21 s.

The step that failed was the late-phase edge. The late phase p1_e2 had risen
from 0.40 V to 0.60 V in the last accepted step, so p1_pre had begun to fall
(1.085 V to 0.977 V) and p1_lb too (1.082 V to 0.954 V). The precharge switch
was opening and the v_refi switch about to close, the event that stopped the
ff_hot start-up run before the turn-on change.

We found no block out of its working range at the stop. The switch nodes were
where a working switch has them.

| node at the stop | value |
|---|---|
| gate of the precharge switch, on | 1.551 V |
| its top plate | 1.54 V to 1.56 V |
| its bottom plate, on v_boot at 0.599 V | 0.586 V to 0.611 V |
| gate of the v_refi switch, off | 0.000 V |
| top plate of the v_refi switch | 1.080 V, at vdd |

The sequencer's floating stack nodes stood up to 0.3 V outside the rails, as
in every period of the run, not only at the stop. What stood out was the
trapezoidal rule's ringing after each edge. In the 20 ns before the stop
phi1_late, the output of the second delay cell, overshot to 1.17 V and then
swung by up to 0.18 V from one point to the next around vdd, and the
integrator's p1_preb by up to 0.15 V around ground.

### Cause
The stop follows the numerics, not the circuit. Two changes that leave the
circuit as it is moved it to another edge.

| ramped run, ss_cold, hand runs up to 2.5 us | result | time |
|---|---|---|
| options of the shared bench (trtol 7) | stops at 2365.44 ns | 9.3 min to the stop |
| `.options cshunt=1e-16` added | stops at 935.54 ns | 1.8 min |
| `.options xmu=0.45` added (damped trapezoidal rule) | stops at 935.56 ns | 1.8 min |
| trtol=3 | runs through | 13.9 min |
| trtol=1 | runs through | 17.3 min |

935.5 ns lies 0.9 ns after the second rising edge after rst_n rises, where
run_n rises and releases the reset of twenty flip-flops at once. It is the
edge of the start sequence where second-order gear stopped in the first build. Both edges switch many gates
within one long step, from slowly moving nets. run_n drives twenty reset pins
from one flip-flop, and p1_e2 comes from the deliberately slow inverters of
the late phase. Newton's iteration then fails at any step size from the last
accepted point. We did not find which device's equations fail to converge.

With trtol=3 the run took 135 points over the 20 ns before the old stop in
place of 90, and with trtol=1 210 points. The largest swing of p1_preb fell
from 0.15 V to 0.033 V and 0.008 V, that of phi1_late from 0.18 V to 0.15 V
and 0.041 V. These are hand runs of the deck that signoff wrote (cal_cap,
slow_reset and csa_amp extracted), on a machine shared with up to seven other
runs, so the times compare with each other only. We started a run under
backward Euler too and stopped it after 10 minutes to free a core, so it gives
no result.

### Corner runs with trtol=3
We ran the start-up bench at three corners with trtol=3 in the shared bench.
It is not a cure, as these runs show, and it takes about 1.5 times the points
of trtol=7, which the whole CI run cannot afford, so the shared bench keeps
the default. `cshunt` stays out too, since it moved the stop and did not remove it.

| corner | run | result |
|---|---|---|
| ss_cold | `signoff sim` into build/signoff/startup_ss_cold, 31.5 min | runs through, ready_us 3.450 us, over the specification's 3.0 us |
| tt | build/signoff/startup_tt, 29.8 min | ready_us 1.123 us |
| ff_hot | build/signoff/startup_ff_hot, 22.9 min | stops in the ramped run at 3268.37 ns, 2.07 ns after the rising edge of period 8 in crossing 7, so no figure |
| ss_hot, ff_cold | not run | no figure |

These are runs of the schematics with cal_cap, slow_reset and csa_amp
extracted, as the configuration names them, three at a time on the shared
machine. The ff_hot stop lies 2.07 ns after the edge that starts the first
PHI1 pulse of the crossing. We did not save its nodes. We started the ramped ff_hot run by hand
with trtol=1 and stopped it before it reached 3.27 us, so it gives no result.

At ss_cold 3.450 us is the last instant the bench measures, not a settling
time. At crossing 10 the output common mode read 0.4951 V against a settled
0.5017 V and the baseline 0.3420 V against 0.3450 V, both still outside 1 % of
full scale. trtol moved the settled common mode as well, from 0.4997 V at 7
(the sign-off run that stopped) to 0.5017 V at 3, while the
settled baseline stayed at 0.3450 V.

Damping the trapezoidal rule does not carry the other decks either. With
`xmu=0.45` the baseline_cal deck at tt of the sequencer that opens its bypass
in the hold, which had stopped at 1.208 us, ran through (1.75 %), while the
inl_cal deck at ss_cold, which had stopped at 1.90 us, now stopped at 2.10 us,
and the function deck at tt moved by -0.13 % (0.47274 V against 0.47333 V).
These are hand runs of decks that `signoff sim` wrote, three drawn blocks
extracted.

### Still open
trtol=3 only moved a stop from ss_cold to ff_hot, so the stops at the
PHI1 and late-phase edges have no fix yet. Next are the ramped ff_hot run with
nodes saved near 3268 ns, trtol=1 at ff_hot, and the cost of any tighter
tolerance on the function and INL decks, which we did not measure. The
start-up figure at ss_cold misses its limit apart from any numerics. Its
ramped run's baseline levelled out 3 mV under the settled run's, and its
common mode still rose by about 0.3 mV a crossing at the end. Whether the two
runs end in the same state needs a longer run or a closer look at the
start-up of the amplifier and the integrator.

## Start-up in the sign-off run
In the clean-clone sign-off run of this revision (trtol at its default, the
sequencer opening the bypass in the hold, the 8 pF regulation capacitor) every
start-up run went through. ready_us read 1.12 us at ff_cold and 1.29 us at tt,
and 3.45 us, the end of the run, at ss_cold, ss_hot and ff_hot. In those three
the ramped run's output common mode levels out 5 mV (ss_hot) to 15 mV (ff_hot)
from the settled value, which the bench takes from crossing 2 of a run started
at its operating point, against a tolerance of 4.4 mV; the baseline comes
within 2 mV. Either the integrator's common-mode loop keeps a state that its
start decides, or crossing 2 of the run from the operating point has not
settled. We have not found which.

The note on the start-up reference answers this: crossing 2 of the run from
the operating point had not settled, and the bench now takes its settled values
from the ramped run's own last crossings.

## Stops with the amplifier's own bypass
In the clean-clone sign-off run of b5ba002, whose sequencer opens the
amplifier's bias filters a crossing before the references', every ss_hot
channel deck that starts like the function deck stopped at 0.863 us, in
period 9 of crossing 2, with a timestep too small on vdd (function,
baseline_cal, inl_cal and the ENC weighting run). The ENC weighting run at
ff_hot stopped at 0.572 us, and the ENC, inl_sci and baseline_sci decks at
ss_cold at their operating point or first time point. The run of 765a384
before it had stopped other decks, at tt and at the fast corners. The next
sections take these stops one by one.

## Merged extracted netlists
Magic writes every finger of a drawn device as a transistor of its own, so the
drawn csa_amp simulated 338 transistors. layout/merge.py reads the netlist that
`signoff extract` writes and joins the fingers that share model, gate, bulk,
length and both ends (in either order) into one device, with their widths,
finger counts and junction areas summed. Every parasitic capacitor and every
other line stays as Magic wrote it. csa_amp comes to 36 transistors (its 35 and
the input pair's shorted dummies), slow_reset goes from 49 to 27, and cal_cap
has no transistor. `make layout` builds the merged netlists after the GDS, and
each drawn block's `extracted` key names them, in the channel's configuration
and in the block's own. Each block's own `signoff run` passed lvs, pex and its
pm_csa_cal row with them.

| figure at tt | Magic's netlist | merged | run |
|---|---|---|---|
| out_fs_v | 0.46351 V | 0.46453 V (+0.22 %) | function, `signoff sim`, three drawn blocks extracted |
| residual_pct | 0.264 % | 0.168 % | the same runs |
| function deck, wall time | 355 s | 280 s (-21 %) | the same runs, side by side on the shared machine |
| pm_csa_cal | 63.47 deg | 63.36 deg | `signoff run signoff/csa_amp.toml`, csa_amp extracted alone |

Over the five corners pm_csa_cal moved by -0.15 to +0.12 deg. These runs had
the integrator's late phase as it was before the next section. `-D
merged=build/extracted` runs the channel's configuration on Magic's own
netlists again.

## Late-phase stop at ss_hot

### What we saw
Every ss_hot channel deck of the sign-off run of b5ba002 stopped at 0.863 us,
5.5 ns after the rising edge of period 9 in crossing 2. The review's hand run
of the function deck, with every node saved from 0.80 us, showed int_sc's late
phase `p1_e2`, the output of the slow inverter with
24 fF on it, rising 0.21 V and then 0.28 V a step straight into the NAND that
makes `p1_lb` and the NOR that makes `p1_pre`. With its end time at 0.8631 us
the same run went through.

We first put an inverter pair after the slow stage, so that only an inverter
saw the ramp. The function deck at ss_hot (`signoff sim`, drawn blocks
extracted and merged) then stopped at 1.5946 us, at the same edge in period 15
of crossing 4, 4.8 ns after the clock edge. A hand run of that deck with every
node saved from 1.57 us went through, and it showed the edge. `p1_e2` rose
over 2.5 ns with steps of 0.5 to 0.67 ns, and within one step of 0.67 ns the
squared phase went from 0.02 to 0.99 V, `p1_lb` from 0.73 to 0.05 V, `p1_l`
from 0 to 1.01 V and `p1_pre` from 1.08 to 0.08 V, while the gates of the
precharge and v_refi switches moved 1.2 to 1.3 V.

### Cause
Numerics at a badly driven node. Along the slow ramp the step grows to several
tenths of a nanosecond, and the gates and switches behind it then change state
within one step. The stop moves with the end time and with the instant from
which a run saves, and both only change the largest step (0.97 ns in place of
1 ns in our hand run).

### Fix
The late phase now takes its delay from two stages of the kit's delay cell,
drawn out in int_sc as transistors (a small inverter, two inverters of 0.5 um
length and a strong one in each), so no node of the chain ramps slowly. The
delay from `p1_d4` to `p1_l`, and the break between the precharge switch's
drive and the v_refi switch's, at half supply (int_sc alone, hand runs):

| corner | slow inverters on 24 fF | delay-cell stages |
|---|---|---|
| tt | 2.03 ns, drives overlap by 65 ps | 0.86 ns, 30 ps apart |
| ss_hot | 3.32 ns, overlap 37 ps | 1.30 ns, 50 ps apart |
| ff_cold | 1.42 ns, overlap 87 ps | 0.63 ns, 19 ps apart |

The old stage gave 2 ns at tt where int_sc's comment said about 1 ns, and its
precharge drive overlapped the v_refi drive at every corner. The precharge now
lasts 0.61 to 1.24 ns, five or more time constants of Cs through a switch of
under 400 Ohm (an estimate from the switch's sizing, not a run).

| deck, corner | before | with the delay-cell stages | run |
|---|---|---|---|
| function, ss_hot | stops at 0.863 us | 0.42043 V, residual 1.108 %, to its end | `signoff sim`, drawn blocks merged |
| inl_cal, ss_hot | stops at 0.863 us | 0.329 %, to its end | `signoff sim` |
| enc weighting run, ss_hot | stops at 0.863 us | to its end (18 crossings); the bench then refuses the weighting function, which ends at 9.4 % of its peak | `signoff sim enc` |
| function, tt | 0.46453 V, residual 0.168 % | 0.46456 V, residual 0.197 % | `signoff sim`, drawn blocks merged |
| inl_cal, tt | 0.269 % | 0.261 % | hand run of the same deck with the old int_sc; `signoff sim` |

At tt out_fs_v moved by 0.03 mV, 0.008 % of full scale, the residual by 0.03 %
of full scale and the INL by 0.008 points, all within 0.05 % of full scale.
The ss_hot residual misses the specification's 1 %, and the ENC weighting run
at ff_hot, which had stopped at 0.572 us, now runs to its end too (the bench
refuses its weighting function, which ends at 15.3 % of its peak). In that
run every one of the 18 crossings has its eight PHI1 pulses at the same
places, so we did not see the lost clock period of the pending list there.

## Operating point at ss_cold

### What we saw
At ss_cold the ENC weighting deck, inl_sci and baseline_sci of the sign-off run
of b5ba002 found no operating point. In our runs of the channel's operating
point alone (the function deck's circuit with `.op`, drawn blocks merged, hand
runs) at ss_cold, gmin and source stepping both failed in calibration mode and
ngspice fell back on its transient operating point, and with the mode pin
high it needed source stepping. gmin stepping reported a singular matrix at
`ra2_np`, a refresh node of the OTA's output CMFB. inl_sci and baseline_sci at
ss_cold (`signoff sim`) found their point through the transient fallback too.

### Cause
Two nodes have no level at the operating point. In its reset, the sequencer
holds phi1, phi2 and irst low, so every switch on the OTA's inputs and on Cs
is open, and the inputs sit on Cf, Cs and the gates of the input pair alone,
like the OTA's CMFB nodes. Only leakage and rshunt set them, and the OTA has no
feedback at DC. At the other four corners the point is found, but with the
OTA inputs at 0.65 to 0.96 V against v_icm at 0.31 to 0.38 V and the outputs
anywhere from 0.01 to 0.37 V. With 1 GOhm from each OTA input to
v_icm in a hand run, the first gmin stepping found the point at ss_cold, and
the inputs stood 77 mV above v_icm, so the input pair's gate leakage
is about 77 pA.

The science decks hold the SAR model's capacitor from t = 0 (sar_clock=1),
so it too had only leakage to set it. It sat at 0.081 V against out_sci at
0.345 V.

### Fix
The shared bench's SAR clock now tracks from t = 0 to the first hold, in the
middle of period 15 of crossing 0, and then runs as before, so no crossing
that a deck reads changes. At ss_cold the science point is then found by
source stepping in place of the transient fallback (hand run).

The integrator now sits in its reset phase while the channel starts. A gate
beside int_sc (int_sc_start, in the integrator's file, placed in frontend)
gives the integrator irst or bypass_amp, which the sequencer holds high from
its reset to period 15 of crossing 0. At the operating point the OTA's inputs
and Cf's input plates are then on v_icm and its output plates on v_cm, as in
every crossing's IRST, and the integrator block bench already starts its runs
inside IRST for that reason. The sequencer could do the same by holding irst
in its own reset; we ran that too, by hand, with the synthesised netlist's irst
gate fed by irst_q or the inverted run_n.

| operating point, hand runs | irst low in reset (before) | irst high in reset, either way |
|---|---|---|
| ss_cold, calibration | transient fallback | gmin stepping |
| ss_cold, science, SAR tracking | source stepping | gmin stepping |
| ss_cold, science, SAR held from t = 0 (merged only) | transient fallback | gmin stepping |
| tt, ss_hot, ff_cold, ff_hot, both modes | gmin stepping; OTA inputs at 0.65 to 0.96 V | gmin stepping; OTA inputs at v_icm |

Each row holds for the drawn blocks as schematics and as the merged extracted
netlists alike. Newton's first try failed at every corner either way. With irst
high in reset dynamic gmin stepping found all 20 points (five corners, two
modes, two netlists), with int_sc_start and with the sequencer's variant.

This is a repair, and it moves the figures. The OTA's outputs now start near
ground, since its CMFB nodes still have no level at the operating point, and
the refresh takes them about 9 % of the way a period, so crossing 3 still
carries the start. Function deck at tt (`signoff sim`, drawn blocks merged):

| start | out_fs_v | residual_pct | common mode in crossing 3 |
|---|---|---|---|
| irst low in reset | 0.46456 V | 0.197 % | -2.8 to +15.6 mV |
| int_sc_start | 0.46544 V (+0.20 % of full scale) | 0.203 % | +18.1 to +63.7 mV |
| the sequencer's variant (hand run) | 0.46551 V | 0.208 % | +18.2 to +58.0 mV |

The same start moved the other figures at the corners we ran:

| deck, corner | irst low in reset | int_sc_start |
|---|---|---|
| function, ss_hot | 0.42043 V, residual 1.108 % | 0.41486 V (-1.3 % of full scale), residual 1.155 %, common mode +29.1 to +62.6 mV |
| inl_cal, tt | 0.261 % | 0.339 % |
| function, ss_cold | no operating point after the late-phase change | 0.42183 V, residual 1.860 %, common mode +44.9 to +94.2 mV |
| baseline_sci, ss_cold | 0.388 %, transient fallback | 0.390 %, gmin stepping |
| inl_sci, ss_cold | 0.384 %, transient fallback | 0.384 %, gmin stepping | Before, the start depended on where
leakage left the OTA's outputs, 0.37 V at tt and 1.07 V at ss_cold. A start of the
OTA's CMFB at its settled charge while the channel holds irst, or decks that
read later crossings, would take the start out of the figures; neither is done.

Before int_sc_start, with the SAR clock changed, the decks that had stopped at
ss_cold ran to their ends (`signoff sim`, drawn blocks merged):

| deck at ss_cold | operating point | result |
|---|---|---|
| baseline_sci | transient fallback | residual 0.388 % |
| inl_sci | transient fallback | INL 0.384 % |
| ENC weighting run | source stepping | to its end; the bench's .noise deck then fell back on the transient operating point and read csa_dc_v at 0.366 V, so the bench gave no figure |

The ENC bench's .noise deck holds phi1 high and phi2 and irst low, so its OTA
inputs have no level either.

## Run times
Wall times of the `signoff sim` runs above, one deck at one corner, on the
machine shared with up to five other runs:

| deck | corner | wall time |
|---|---|---|
| function | tt | 281 s |
| function | ss_hot | 299 s |
| inl_cal | tt | 422 s |
| inl_cal | ss_hot | 453 s |
| baseline_sci | ss_cold | 291 s |
| inl_sci | ss_cold | 490 s |
| startup | ss_hot | 585 s, ready_us 3.28 us against 3.0 |
| enc | ss_hot | 870 s |
| enc | ff_hot | 820 s |
| enc | ss_cold | 951 s |
