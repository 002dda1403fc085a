# Integrator OTA bandwidth at ss_hot

## What we saw
With the class AB OTA at 0.33 mA (int_block, tt) the unity-gain frequency into
its loads is 145 MHz at tt but 100 MHz at ss_hot, against the architecture's
120 MHz, with a phase margin of 58 to 65 deg over the five corners (pm_ota,
schematic).

## Cause
The input pair runs in weak inversion from a fixed 10 uA bias, so its gm falls
with temperature, and Cc and the nulling resistor trade bandwidth against
margin. In a sweep of Cc, the nulling resistor, the tail and the output
devices, every setting that gave 120 MHz at ss_hot left ff_cold or ss_cold
under 55 deg, or drew more than 0.35 mA.

## Fix
Not done. A tail current that rises with temperature, or more current in the
second stage within the budget, are the next steps.
