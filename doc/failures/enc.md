# Calibration ENC over its limit

## What we saw
Before the bias and integrator revision the estimate was 2435 e- rms at tt and
3420 e- rms at ss_hot against the specification's 2000 e- (enc bench by block,
hand runs, schematic). In the clean-clone sign-off run of b5ba002 the bench
refused its weighting function at tt, which ended at -5.4 % of its peak, and at
ff_cold (7.3 %). Its charges in RST, which the reset clears, read -3.4 and
-4.9 % of the peak, so every impulse crossing sat low against the one empty
crossing that the bench read, crossing 2.

## Cause
We ran the weighting deck that `signoff sim` wrote at tt with its impulses
removed (hand runs, three drawn blocks extracted, crossings 2 to 18) and read
each crossing as the bench does. Three things move the readings of a 4 fC
impulse, whose peak is about 4.7 mV in the sum at the integrator input.

| effect | size at tt | where |
|---|---|---|
| the baseline settles after the bypass opens | the sum of buf falls 0.25 mV over crossings 2 to 6, then rises 0.17 mV by crossing 18 | buf, smooth, the same with trtol=3 within 16 uV |
| v_refi's error at the end of PHI1 scatters | 0.69 mV low in crossing 6 alone, in the empty run and the impulse run alike; trtol=3 moves its sum by 0.63 to 0.81 mV | v_refi, numerical |
| a late charge leaves part of itself in the next crossing | -10, -31 and -52 uV (0.2, 0.7 and 1.1 % of the peak) after charges at 5.0, 13.0 and 15.6 periods | buf |

v_refi takes no part in the response: the impulse run and the empty run agree
on its sum within 4 uV in every crossing except two where one run has such a
dip (87 and 119 uV). With the first empty crossing alone the function ends at
-5.4 % of its peak, as in the sign-off run. With the empty run's baseline
subtracted crossing by crossing the estimate is 1885 e-, and with the baseline
interpolated between crossings 2, 10 and 18 but v_refi read as it is, 1932 e-,
almost all of the difference from crossing 6. The same deck with a print step
of 0.8 or 0.5 ns stopped at 1.169 us with a timestep too small on vdd, and with
reltol=1e-4 it found no initial timepoint.

## Fix
The weighting run has empty crossings at its start (crossing 2), at the knee of
the settling (crossing 5) and at its end (crossing 17), and ottava's weighting
code interpolates the baseline under each impulse crossing between them. The
sum at the integrator input takes v_refi as its mean over the run's PHI1 ends.
The crossings before the empty ones hold charges early in the crossing, and the
delay at 1.0 period, which confirmed a zero, is gone, so the run is 18
crossings as before. The delays keep their 0.75 period over periods 2 to 7,
and the bench checks that gap and fails under a rise of 3 periods. The OTA's
noise is now its own term, split out of the integrator by its instance.

ENC bench by block, `signoff sim signoff/ottava.toml enc --corner C --samples
0`, three drawn blocks extracted, estimate (e- rms):

| term | tt | ff_cold |
|---|---|---|
| charge amplifier (enc_csa_e) | 1254 | 1177 |
| bias block and references (enc_references_e) | 543 | 496 |
| sampled wideband: followers, integrator switches (enc_sampled_wideband_e) | 629 | 543 |
| reset, kT Cf (enc_reset_e) | 508 | 485 |
| level shift, kT/C1 (enc_level_shift_e) | 234 | 224 |
| integrator kT/C (enc_integrator_e) | 994 | 851 |
| OTA at the integrator input, PHI1 alone (enc_ota_e before the PHI2 term) | 1.1 | 1.0 |
| total without the PHI2 term (enc_e) | 1888 | 1714 |
| rise, 10 to 90 % (periods) | 3.54 | 3.21 |
| gain (V/pC) | 1.167 | 1.300 |
| weighting run (minutes) | 18.7 | 18.4 |

At tt the estimate agrees with the empty run's crossing-by-crossing baseline
(1885 e-). The weights at the function's ends read 0.013 and 0.006 at tt.
At ss_cold the weighting run found no operating point (gmin stepping, source
stepping and the transient operating point failed), and at ss_hot it stopped
with a timestep too small on vdd at 0.863 us, in crossing 2, as every ss_hot
channel deck did in the sign-off run. At ff_hot it stopped the same way at
0.572 us, in crossing 1, as in the sign-off run. Those three corners have no
figure.

`make weighting` (tt, schematic, 42 impulses with empty crossings 2, 5, 25 and
47, 37 minutes) gives a smooth function in the sum at the integrator input,
rising over 3.69 periods to its peak at 6.75 periods, with 1.21 V/pC and ends
at -0.028 and -0.010. The calibration output reads 0.23 at 1.97 periods, where
that sum reads 0.10. That charge is in crossing 6, whose v_refi dip the real
integrator samples.

## The OTA's sampled noise
The OTA's noise reaches the output in two ways that the .noise run at the
integrating operating point does not see. When each PHI2 opens, the two Cs
keep the noise that stands between the OTA's inputs, and Cf sums the eight of
them. At the read instant the output carries that noise once more, since in the
hold Cf alone closes the loop. The bench now runs a third deck for it: the
integrator alone in PHI2, with the DC state of the OTA's loop bench (pm_ota),
and a .noise run at the OTA's inputs summed over the OTA's devices. The eight
PHI2 samples are weighted by |sum of exp(j 2 pi f k T)|^2, so the flicker noise
adds in step and the white noise at random (ottava.enc.sample_sum_variance,
with tests on white and on slow noise). The read instant takes one sample of
the same spectrum, where the hold's wider loop would give about 10 % more.

At tt the OTA's input noise is 6.7 nV/rtHz at 10 MHz, with its flicker corner
near 1 MHz, and 125 uV rms over the PHI2 loop's band. The term is 831 e-, most
of it from the read instant, against the plan's 250 e-, and with it the
estimate at tt is 2063 e- (`signoff sim signoff/ottava.toml enc --corner tt
--samples 0`, three drawn blocks extracted; its weighting run and noise decks,
with the OTA term's estimate run again from that run's files after a fix to the
bench's log check). The terms at tt are the table's above but for the OTA.

## Still open
The OTA's own term puts the estimate over the specification's 2000 e- at tt,
and enc_cal stays on the pending list with its terms. The OTA's input noise,
not the integrator's capacitors, sets that term, so a quieter OTA within its
0.35 mA is the first lever. The middle empty crossing sits at the knee that
we measured at tt. Whether the other corners settle as fast is not known yet;
each run prints how far the middle empty crossing leaves the line between the
first and the last (sampled_drift_bow_mv, 0.22 mV at tt and 0.03 mV at ff_cold).
