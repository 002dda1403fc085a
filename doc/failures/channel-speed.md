# One crossing of the channel takes about a minute

## What we saw
With the sequencer as the kit's standard-cell SPICE, three crossings of the
channel took 8.5 minutes with `method=gear reltol=1e-4` and a 0.1 ns step limit,
and the operating point failed before falling back to a transient one (function
deck, tt, schematic, one thread).

## Cause
Evaluating about 1500 PSP devices dominates (90 % of the time in matrix load),
and the 72 standard cells switch on every clock edge. The switched-capacitor
CMFB of the integrator has no DC path, which stalls the operating point.

## Fix
The channel decks run with `reltol=1e-3`, a 1 ns print step with no step limit,
and `rshunt=1e12`, which gives the floating nodes a path. Three crossings then
took 2 minutes 44 seconds with the trapezoidal rule (same deck), and the
operating point converges. Runs of ten crossings and more stopped with a
timestep too small on vdd under the trapezoidal rule, so the shared bench now
uses gear with the KLU solver, which carried the INL decks through at tt in
7 minutes for eleven crossings. The slower run printed no figure, so how far the
looser tolerance moves the figures is not yet measured.

Gear in turn stopped some runs (a tt mismatch sample at 49 ns, ss_cold runs at
the start of IRST in the fourth crossing) with a timestep too small on vdd,
while the supply had 0.2 Ohm and 100 pF of decoupling. With 1 nF of decoupling
those decks ran through (hand runs of the sign-off's decks), but in the next
whole sign-off run other decks stopped the same way (mismatch sample 7, and long
runs at several corners). On the failing sample-7 deck a 0.25 ns step limit and
the trapezoidal rule each ran through (hand runs to 120 ns); neither is applied
yet, and the case stays on the pending list.
