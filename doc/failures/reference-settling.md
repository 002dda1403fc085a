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
