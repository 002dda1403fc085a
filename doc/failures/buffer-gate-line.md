# Buffer current source crept after a step

## What we saw
After a full-scale step `buf` crept up by 2 to 3 mV over the next 40 ns, while
the supply current recovered by 5 uA, and the small step near full scale read
a gain above one (buffer_gain bench, tt and ss_hot, schematic). In the sampled
reference run the same creep counted as a 1.8 mV change of the error on `buf`
at the end of PHI1.

## Cause
The step on `buf` reaches the current source's gate line through its overlap
capacitance. The line was a 10 uA diode on about 0.7 pF of gate, so it needed
tens of nanoseconds to come back, and the integrator sampled the recovery.

## Fix
The gate line's diode takes 20 uA, and the current source is shorter and
narrower (80 um by 0.5 um), so the line recovers in about 2 ns, before the
next PHI1. The creep is gone from the buffer_gain run at tt.

The follower itself is now 320 um by 0.5 um, in weak inversion. The first
build's buffer ran `buf` up to 0.80 V at full scale, which at 1.08 V leaves the
current source 0.28 V, and its large-signal gain error was 7.5 % at ss_hot
against 3.7 % at tt (buffer_gain, schematic, first build's buffer). With the wide follower `buf`
stays under 0.75 V and the gain error is 3.39 % at tt and 3.43 % at ss_hot.
