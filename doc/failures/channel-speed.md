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
