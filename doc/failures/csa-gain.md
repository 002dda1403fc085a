# Charge amplifier gain short of 70 dB

## What we saw
The plain folded cascode of the plan gave 45 dB at an output of 0.35 V and 53 dB
at 0.60 V (open-loop bench with the output held by a DC servo, tt, schematic).
The plan asks for at least 70 dB over that range (the design review, finding 14).

## Cause
The folding sinks carry 0.45 mA at about 0.2 V of drain voltage, the most that
the 0.35 V output leaves them. There this kit's NMOS shows an Early voltage near
1.5 V even at L = 2 um, so the sinks' output resistance is near 3 kOhm. A longer
or wider sink did not help, since the drain voltage, not the length, sets it.

## Fix
A small PMOS-input amplifier (10 uA) regulates the output cascode's source to the
left fold node. The gain is now 70.0, 72.2 and 71.3 dB at 0.35, 0.475 and 0.60 V
at 0.95 mA (same bench, tt, schematic). We first tried a second gain stage; see
the note on the two-stage attempt.
