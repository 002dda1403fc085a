# Charge amplifier starved for 2 us after the supply ramp

## What we saw
In the clean-clone sign-off run the startup bench read 3.28 to 3.45 us against
the specification's 3.0 us. Its per-crossing print showed the amplifier's
baseline in hold-off at 0.06 to 0.09 V for nine crossings at tt, where it
settles at 0.351 V, and still at 0.058 V after eleven crossings at ss_cold.

## Cause
We ran the ramp half of the startup deck at tt by hand for 3 us and saved the
amplifier's bias nodes. Its three bias filters (220 kOhm with 2.4 pF on `pg`
and `vcnf`, 26 kOhm with 11 pF on `ns`) charge one after another, since each
mirror feeds the next. `pg` starts near the supply through its capacitor to
vdd and was still 0.23 V above its settled level when the ramp ended and
0.07 V above it 1 us later, so the sinks and the
cascodes came up over about 2 us more. Until then the tail sat at the supply,
and as it fell by 0.4 V it pulled `v_rst` down by 40 mV through the input
device's gate capacitance. The bypass of `v_rst` had already opened, so that
error would have taken its 40 us filter to recover.

## Fix
An NMOS switch of 1 um by 0.13 um across each of the three filter resistors,
on the sequencer's `bypass`, which is high from reset to the hold period
before the third crossing.
The amplifier is biased about 0.2 us after the supply reaches 90 %, and the
hand run then read the startup figure as 1.29 us at tt (schematic amplifier,
3 us run). The switches' charge moves each filtered node by under 0.1 mV when
the bypass opens, an estimate from their size and not a run.
