# Calibration ENC over its limit

## What we saw
The ENC estimate is 2435 e- rms at tt and 3420 e- rms at ss_hot against the
specification's 2000 e- (enc bench, tt and ss_hot, schematic, 19 impulse delays).
The first build gave 3629 e- at tt. The terms are:

| term | tt | ss_hot | plan, tt | plan, ss_hot |
|---|---|---|---|---|
| charge amplifier (enc_csa_e) | 1298 | 1786 | 1200 | 1430 |
| references and bias block (enc_references_e) | 1363 | 2379 | 150 | 150 |
| sampled wideband: followers, integrator switches (enc_sampled_wideband_e) | 1087 | 1073 | 260 | 300 |
| reset, kT Cf | 508 | 555 | 508 | 555 |
| level shift, kT/C1 with C1 = 8 pF (the buffer in these runs still has 4 pF) | 234 | 256 | 240 | 260 |
| integrator kT/C | 945 | 1149 | 970 | 1050 |
| OTA | not printed yet | | 250 | 270 |
| total (RSS) | 2435 | 3420 | 1690 | 1930 |

The weighting function rises over 3.72 periods (10 to 90 %) at tt and 3.49 at
ss_hot, and falls over 6.56 and 6.65. A charge that arrives as RST ends keeps
16 % at tt and 47 % at ss_hot (the weight at a delay of 2.0 periods), so at
ss_hot most of the rise is a step at the end of RST and the 10 to 90 % figure
flatters it. The weights at 0.25 and 1.0 periods read -4 and -5 % at tt, -5 and
-8 % at ss_hot. The chain gain is 1.23 V/pC at tt and
1.10 at ss_hot, 10 % below tt where the budget assumes 5 %.

## Cause
The bench now splits the .noise run by block: each device's noise is summed
for the charge amplifier, the bias block and the rest, and each sum takes both
the weighting below the split frequency and the eight samples above it.

The amplifier's term is near the budget at tt. It shows 2.75 nV/rtHz at
10 MHz, not 2.2 (see the note on the amplifier noise), and the slow corner's
lower gain and the pedestal at the start of the rise add the rest at ss_hot.
Its largest device contributions:

The largest contributions now, referred to the input (csa_noise with each
device's part, tt, schematic):

| device | 1 MHz | 10 MHz |
|---|---|---|
| input pair, each (xm1, xm2) | 2.13 nV/rtHz | 1.50 nV/rtHz |
| folding sinks (xm4, xm3) | 1.00, 0.96 nV/rtHz | 0.97, 0.85 nV/rtHz |
| regulation inputs (xa2, xa3), each | 1.05 nV/rtHz | 0.25 nV/rtHz |
| v_rst filter resistor in the bias block (xr2) | 0.69 nV/rtHz | 0.07 nV/rtHz |
| mirror (xm8, xm7) | 0.33 nV/rtHz | 0.61, 0.56 nV/rtHz |
| output and left cascodes (xm6, xm5) | 0.14 nV/rtHz | 0.33, 0.31 nV/rtHz |
| tail (xtail) | 0.11 nV/rtHz | 0.32 nV/rtHz |
| total | 3.94 nV/rtHz | 2.75 nV/rtHz |

The bias block's term is the largest at ss_hot. At 10 MHz its largest
devices are the PMOS diode of the reference currents (xpd) and the NMOS that
feeds it (xn5), the v_refi follower (xmf) and its current source (xp5), and the
buffer's 10 uA mirror (xn2). None of these lines is filtered, and v_refi has no
capacitor of its own yet. The sampled wideband term is the buffer and the
integrator's switches above the split at 45 MHz.

## Fix
Done here: the amplifier's noise is halved at 10 MHz (5.56 to 2.75 nV/rtHz),
the release is slower and nearly linear (rise 2.0 to 3.7 periods at tt), and the
bench prints each block's term. Still needed, outside the amplifier: filters on
the bias block's reference current lines and the buffer's bias, the capacitor
on v_refi and the OTA's sampled term. In the slow reset, the first release
level must come down at ss_hot: the block bench shows a pedestal of 0.18 there
(see the note on the release steps) and the channel 0.47. The row
stays on the pending list with these figures.

## With the amplifier's own bypass
With the amplifier's bias filters opened a crossing before the references'
(note on the channel baseline), the ENC bench at tt reads a weighting function
that rises from 0.18 of its peak at 2.0 periods to its peak at 6.5 periods and
falls to -0.054 of it at 15.6 periods. The impulses in RST read -0.034 and
-0.049 of the peak. So about 5 % of the peak is still offset between crossing
2 and the later crossings, and the bench refuses the function for ending at
5.4 % of its peak against its 5 % (`signoff sim signoff/ottava.toml enc
--corner tt --samples 0`, three drawn blocks extracted). Where the refusal
came from 2.6 to 4.3 mV before, it is now about 0.2 mV. The other corners have
not been run with it outside the sign-off run.
