# Release steps and the rise of the weighting function

## What we saw
The first build stepped the reset switch's gate down from one replica level by
C_sr discharged to ground each period, about 50 mV a step. The release bench read
1.8, 4.0, 10.5, 32 and 99 kOhm in periods 2 to 6 (release bench, tt, schematic),
about e-fold a period, and the weighting function rose over 2.0 periods (10 to
90 %, weighting bench, tt, schematic). The plan asks for at least 3 periods at
every corner and 3.5 at tt.

## Cause
Equal steps near the switch's threshold give an exponential resistance, where a
linear rise needs R Cf to grow as the time since the release began. Two further
effects came out of the block runs below. The share formula reads long because
the amplifier takes about 8 ns to move a charge onto Cf, so a charge late in the
release is still on the detector when HOLD OFF opens the switch. And the
weighting function depends on the size of the test charge: at 40 fC the switch
sees 25 mV, about one thermal voltage, and its large-signal resistance in weak
inversion is 1.6 times the small-signal one. The benches use 4 fC.

## Fix
C_sr is now discharged each period to a second replica level, repx, instead of
ground, so C_h moves a fixed third of the way towards repx each period and the
steps shrink as the resistance grows. In weak inversion that gives
R = R_x exp(-c a^n), which follows R Cf = t within about 15 % over periods 3 to
6 with a = C_h/(C_h + C_sr) = 0.68. Both replicas are diode-connected copies of
the switch with their sources on the resistors that set v_rst. Their gap is
nUt times the log of their current densities, so it scales with temperature as
the switch does. Single-device runs show the replica and the switch within
9 mV of each other at every corner.

| replica | current | width | role |
|---|---|---|---|
| rep | 16 uA | 12 um | C_h's level in RST, the first release level |
| repx | 4 uA | 160 um, 5 pF | the level C_sr resets to each period |

The rise bench (release_rise, a charge amplifier with its feedback, the slow
reset, the buffer and the bias, 4 fC impulses a quarter period apart, schematic)
gave these rises while we set the two replica widths:

| rep, repx | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 10 um, 48 um | 3.52 | | 3.85 | 2.60 | |
| 40 um, 160 um | 3.79 | 3.73 | 3.69 | 3.79 | 3.79 |
| 20 um, 160 um | 3.73 | 3.70 | 3.60 | 3.61 | 3.61 |
| 12 um, 160 um | see below | | | 3.44 | |

Wide replicas give the steadiest rise over the corners, but the first half
period then holds the switch above 10 kOhm, so a charge that arrives just after
RST keeps 10 to 20 % (a pedestal in the weighting function, which the ENC
integral counts like a step). In the channel the pedestal is about twice the
block bench's: 0.23 at tt with the 20 um replica (enc bench, tt, schematic).
12 um takes it lower at the cost of the fast corners' rise.
