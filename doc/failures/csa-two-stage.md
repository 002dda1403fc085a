# Two-stage charge amplifier unstable during the slow release

## What we saw
A PMOS common-source output stage with Miller compensation gave 72 to 74 dB, but
in the channel the amplifier rang between 0.1 and 0.8 V while the reset switch
passed through the slow release (transient of the charge amplifier with buffer
and bias, tt, schematic).

## Cause
While the reset switch is at a few kOhm, its resistance and the 25 pF at the
input make a pole in the feedback factor, and the loop crosses over near the
unity-gain frequency of the amplifier. The output stage's own pole near 70 MHz
then leaves no phase margin.

## Fix
We went back to the plan's single folded stage, whose only other pole is at the
fold nodes, and got the gain back with a regulated cascode instead.
