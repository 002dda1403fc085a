# Co-simulated sequencer: a stop at the dac bridge's edge

## What we saw
With the sequencer's core co-simulated and the integrator started in IRST, the
function deck at tt stopped at 101.5 ns with a timestep too small
(`signoff sim`, drawn blocks merged). That is 5.2 ns after the falling clock
edge in period 1 of crossing 0, at the end of the dac bridge's 0.2 ns edge on
rst_next and release_next_n. Before, with 0.99 ns in place of the 1 ns print
step, the same deck had stopped at such an edge at 987.88 ns, where four D pins
of phase_driver switch together.

## Cause
We ran the deck to 200 ns with every node saved. The dac bridge ramped both D
pins linearly over 0.2 ns. Their flops' input inverters were still half way
when the ramp ended, and in the next step of 170 ps they went from 0.54 V to
1.22 V while the flops' inner nodes fell by 0.94 V. No step from that point
converged. A 0.2 ns linear ramp is slower than any kit flop's output into one
D pin.

## Fix
The dac bridge's edges are now 50 ps. The function deck then ran through at tt
(0.46553 V), ss_hot (0.41490 V) and ff_hot (0.51058 V) (`signoff sim`, drawn
blocks merged). Changing the ramp, the d_cosim delay, `minbreak` or trtol each
carried that one deck past 200 ns in our hand runs, so the single run shows
only that the stop moved; the sign-off run is the test over every deck.
