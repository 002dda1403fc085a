# Release steps of 30 mV too small

## What we saw
The plan steps the reset switch's gate down about 30 mV a period (C_sr/C_h about
0.035). A 6 um switch at 0.35 V goes from 1.5 kOhm at 0.90 V to 8 kOhm at 0.80 V
and 104 kOhm at 0.70 V (DC sweep of the switch, tt, schematic), so near its
threshold 30 mV raises the resistance only 1.7 times, and five steps end near
20 kOhm (the second review, case 4, expects the same).

## Fix
C_sr/C_h is now about 0.055 (58 fF on 1 pF), about 50 mV a step. With the replica on rppd the release bench
reads 1.8, 4.0, 10.5, 32 and 99 kOhm in periods 2 to 6 (release bench, tt,
schematic), about e-fold a period. The weighting function then rises over 2.0
periods (10 to 90 %) and falls over 6.3 (weighting bench, tt, schematic).
