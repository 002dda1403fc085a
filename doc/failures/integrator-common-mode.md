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

# Integrator output common mode drifting through the crossing

## What we saw
In the first build the integrator's output common mode climbed about 0.1 V
over an empty crossing in the channel, which left the positive output near
0.75 V at full scale. In the block run the outputs sat at 0.11 V through IRST,
fell in common mode to 0.28 V when IRST ended, and then climbed back to
0.45 V by period 8 and 0.51 V at the end (int_block, tt, schematic).

## Cause
In IRST the second-stage CMFB parked its sense capacitors on `v_cm` and nothing
held the outputs, which ran low. When IRST ended, Cf came back charged to
`v_cm` against outputs 0.4 V lower and pulled the floating inputs down to
0.12 V, and the common-mode loops took the whole crossing to recover. A second
loop made it worse: with the inputs floating, Cf carries the output common
mode onto them, the tail's current follows the input common mode, the
first-stage output common mode follows the tail, and the drivers move the
output the same way. With the first class AB cut this loop had a gain near one
and drifted the outputs 0.19 V down over the release (int_block, tt).

## Fix
The class AB second stage senses the output common mode on the PMOS gates
through capacitors that stay on the outputs in every phase, so the outputs
stay near `v_cm` in IRST and no charge moves when Cf returns. The tail is a
long device fed from its own diode, and the first-stage CMFB is no longer
reset in IRST, which had left a step at its end. The output devices are eight units against the
drivers' ten, so the output common mode idles below `v_cm` and climbs with the
signal. Its largest distance from `v_cm` through the integrating periods is
39 mV at tt and 30 mV at ss_hot, but 87 mV at ff_cold and 73 mV at ff_hot,
where it starts 35 to 50 mV low and climbs about 0.1 V (int_block, schematic).
The ss_cold run found no operating point. The climb is still open: the
first-stage CMFB holds the first-stage common mode only to its small
transconductance, so the input common mode that Cf carries still moves the
drivers. A larger first-stage sense capacitor cut the climb at tt to 40 mV but
took the phase margin to 52 deg at ss_cold (pm_ota).
