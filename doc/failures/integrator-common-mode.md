# Integrator common mode with a second stable state

## What we saw
In the whole channel at ss_cold the integrator's outputs stuck near 0.97 V and
the full-scale output was -0.005 V (function bench, ss_cold, schematic). In its
block bench at ss_cold the common mode ran away after IRST, and pm_ota found no
operating point in most mismatch samples.

## Cause
Outside IRST the OTA's inputs float, and Cf carries the output common mode onto
them. At 1.08 V a higher input common mode starves the PMOS tail, the first
stage's outputs fall, the second stage's NMOS drivers turn off, and nothing
pulls the outputs down. The input-to-output common-mode gain was above unity
(+4 to +17 dB at ss_cold), so the loop latched. The switched-capacitor CMFBs,
whose sense capacitors were small against their loads' gates, could not win.
v_icm, 5 uA in a resistor, also rose to 0.44 V and more at the slow resistor
corner, which took the last of the tail's headroom.

## Fix
A wider, shorter input pair gives the tail 55 mV more headroom. Larger sense
and refresh capacitors strengthen both CMFBs, a reset in IRST sets their sense
capacitors from any earlier state, and a fixed 20 uA sink on each output pulls
down whatever the first stage does. v_icm and v_cm are now 29 % and 43 % of the
supply. The full-scale output is now 0.409 to 0.532 V over the five corners
(function bench, schematic), with the output common mode at 0.46 to 0.56 V.
