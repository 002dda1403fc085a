# Calibration ENC over its limit

## What we saw
The ENC estimate is 3601 e- rms at tt against the specification's 2000 e-
(enc bench, tt, schematic, 12 impulse delays). Its terms are 2933 e- from the
amplifier's noise against the weighting function up to 56 MHz, 1747 e- of
wideband noise sampled at the integrator's input, 970 e- from the integrator's
kT/C, 508 e- from the reset and 338 e- from the level shift.

## Cause
The charge amplifier's input-referred noise is about 4.5 nV/rtHz at 10 MHz
(a .noise run of the amplifier with its feedback, tt), against the plan's 2 to
3 nV/rtHz. The folding sinks add about as much as the input pair, and the
regulation amplifier's small devices add about 20 % more at 1 MHz. The rise of
the weighting function lasts 2.0 periods, not the plan's five, which raises the
series term by about 1.4 times. The wideband term comes mostly from the v_refi
follower, which has no capacitor of its own, so Cs alone sets its bandwidth.

## Fix
Not done yet. The next steps are a slower release (a lower C_sr/C_h once the
switch starts nearer 2 kOhm), quieter folding sinks, larger regulation devices,
and a filter capacitor on v_refi. The row stays on the pending list with this
figure.
