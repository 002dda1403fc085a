# Co-simulated sequencer: a stop at the dac bridge's edge

## What we saw
We ran the function deck at tt with the sequencer's core co-simulated at three
print steps (hand runs of the deck that `signoff sim` wrote, cal_cap,
slow_reset and csa_amp extracted). At 1 ns and 1.01 ns it ran through. At
0.99 ns it stopped at 987.88 ns with a timestep too small, cause unrecorded.
That instant lies 5.11 ns after the falling clock edge in period 15 of
crossing 2, within the last 10 ps of the dac bridge's 0.2 ns edge, where four
D pins of phase_driver (rst_next, hold_off_next, phi2_next_n and frame_next)
switch together from the core.

The same deck with the whole sequencer as transistors stopped too, at a print
step of 1.01 ns, at 649.09 ns with a timestep too small on vdd, 3.6 ns after a
rising clock edge. At 1 ns and 0.99 ns it ran through.

## Cause
Not found. Both stops move with the print step, so they are the channel's
numerics under the trapezoidal rule (the note on channel speed) and not a
fault of either sequencer. The co-simulated core moves the D pins' edges a
quarter period away from the clock edges, so it brings switching instants of
its own, and a stop can land on them.

## Fix
None yet. The shared channel bench keeps its 1 ns print step, at which the
function deck runs through at tt and ss_cold with either sequencer.
