# References too slow to settle within the bypass

## What we found
By calculation, not in a run: v_rst came from 10 uA in 33 kOhm, so its 20 pF
filter capacitor charged through 33 kOhm even with the bypass closed, a time
constant of 0.66 us. The bypass opens two crossings (0.62 us) after rst_n, and
from then on the 2 MOhm filter leaves any error for 40 us. v_icm and v_cm, 5 uA
into 72 and 104 kOhm with 10 pF each, had 0.7 and 1.0 us.

## Fix
v_rst now takes 50 uA in five of the reset replica's resistors in parallel
(6.6 kOhm, 0.13 us), and v_icm and v_cm take 20 uA each (0.18 and 0.26 us). The
bias block draws about 140 uA in place of 70 uA. In the start-up run at tt the
amplifier baseline is within 0.1 mV of its settled value from the third crossing
after rst_n on (startup bench, tt, schematic).

## Second revision
The bias block drew about 140 uA, against a budget of 100 uA for the bias and
the references. `v_rst` now comes from 5 uA in two resistors and an NMOS
follower in weak inversion at 5 uA, whose output resistance of about 7 kOhm
charges the 20 pF through the bypass as the five parallel resistors did, and
the `v_icm` and `v_cm` divider takes 15 uA in place of 42 uA. The follower
gives back its gate level less its own gate-source voltage, which its unequal
drain voltage leaves 15 to 28 mV above the resistors' level, so the resistors
are 6 % shorter than the replica's; `v_rst` is 0.346 to 0.363 V over the
corners, against 0.341 to 0.365 V before (operating point, schematic).
