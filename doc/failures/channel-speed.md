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

## Operating point
With the trapezoidal rule, mismatch sample 7 at tt then failed at its operating
point: gmin and source stepping failed and the transient operating point
stopped with a timestep too small on vdd. Without KLU, or with KLU and gmin at
1e-10 S, the operating point converges, and with the latter the sample ran
through (0.4769 V of full-scale output, function deck by hand). The shared
bench sets gmin to 1e-10 S. At 0.35 V that is about 35 pA from each of the integrator's floating
inputs, a few microvolts on Cf over a crossing (an estimate, not a run).

## Still open
The clean-clone sign-off run of the revised blocks (trapezoidal rule, KLU, gmin
at 1e-10 S) stopped channel runs with a timestep too small on vdd again, among
them function at ff_cold (617 ns), baseline_cal at ff_cold, startup at ff_hot
and ss_hot, inl_cal at ff_hot and ss_cold, inl_sci at ff_hot, and inl_sci at
ss_cold at its operating point. We ran some of those decks again by hand with
the default sparse solver in place of KLU:

| deck, corner | KLU | sparse solver |
|---|---|---|
| function, ff_cold | stops at 617 ns | 0.5137 V, runs through (615 s) |
| function, ss_cold | 0.4289 V | 0.4265 V (757 s) |
| function, tt sample 7 | 0.4724 V | 0.4724 V (413 s) |
| inl_cal, ff_hot | stops at 1.50 us | stops at 0.96 us |

The sparse solver carries some of these decks and not others, so it is no cure,
and the shared bench keeps KLU until the cause is found; the stopped runs are on
the pending list. The failures now fall inside the crossings, mostly at the fast
corners, where the first build's ran through, so the revised blocks' bootstrap
and class AB nodes are where we look next.

## Warm-up crossings
The first crossing after the operating point reads within 0.07 mV of the next
one at its end (differential calibration output, tt, schematic), against a
calibration full scale of 0.44 V. The function, baseline and INL decks
therefore take crossing 0 as their empty reference, and the weighting deck
crossing 1.
