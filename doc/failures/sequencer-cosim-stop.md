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
The dac bridge's edges are now 50 ps, a kit flop's into one D pin. With that
alone the function deck ran through at tt, ss_hot and ff_hot (`signoff sim`),
but the clean-clone sign-off run of c50c6ba still stopped the ENC weighting
run at ss_hot at 1.296 us and the start-up run at ff_cold at 1.402 us, and a
mismatch sample of the function deck at 1.142 us, each about 5 ns after a clock
edge, where the D pins moved. A kit buffer between each dac output and its D
pin moved the ENC stop to 0.728 us, at the same place in another crossing.

The D pins now move 0.35 ns after the clock edge that moves the core, about a
kit flop's clock-to-output delay and where the whole sequencer's core moves
them, while the clock edge keeps the simulator's steps short. The driver's
flop still takes each of them half a period later, so both margins are over
9 ns. In the clean-clone sign-off run of a5ad0b1 every channel run went to its
end, and out_fs_v at tt moved by -0.03 % of full scale (0.46380 V against
0.46394 V).
