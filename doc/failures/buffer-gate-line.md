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
