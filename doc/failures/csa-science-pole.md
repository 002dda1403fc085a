# Science branch on the mirror node

## What we saw
The calibration loop showed 50 degrees of phase margin at a reset switch of
1.5 kOhm, and the science loop 34 degrees (pm_csa_cal and pm_csa_sci benches, tt,
schematic).

## Cause
The science branch mirrors the left branch with a 400 um by 2 um PMOS whose gate
sits on the mirror node. Its 6 pF put the mirror pole near 12 MHz, inside the
calibration loop's bandwidth. In science mode the branch also multiplies the
output current for a given input by about four, so the loop crossed at 73 MHz.

## Fix
The branch device is now 100 um by 0.5 um, and science mode switches 29 pF onto
the output. The worst margins over the switch states are now 63.4 degrees in
calibration and 61.0 in science at tt. Over the five corners the least are 56.0
(calibration, ss_cold) and 56.3 (science, ff_cold) (signoff sim, schematic).
