# Mode change and over-range on the revised blocks

## What we saw
Mode change (finding 12): calibration in crossings 2 to 4, science in 5 to 8
with 18 pC in crossing 6, calibration again from crossing 9. Calibration
figures are against crossing 4, science figures against crossing 8, in % of
full scale (0.44 V; the measured 18 pC step in science).

| run | science, crossing 5 | science, crossing 7 | calibration, crossing 9 | calibration, crossing 10 |
|---|---|---|---|---|
| tt, `make mode-change` (schematic, SAR model sampling) | 0.23 | 0.69 | 18.98 | -18.10 |
| tt, hand run, SAR model's switch closed | 0.21 | 0.10 | 18.34 | -20.04 |
| ss_cold, `signoff sim`, drawn blocks extracted, SAR switch closed | 0.36 | -1.08 | 12.80 | -54.03 |

A longer hand run at tt (same deck to crossing 14) read -1.50 % in crossing
11, -0.23 % in crossing 12, -0.04 % in 13 and 0.00 % in 14: the calibration
baseline is back within 1 % in the fourth crossing after the change, not the
first. Science holds at tt; at ss_cold the crossing after the full-scale
charge reads -1.08 %, like baseline_sci.

At ss_cold the schematic channel found no operating point (`make
mode-change`, both decks, and a bare .op of channel_common.sp); with the SAR
model's switch open at t = 0 (sar_clock=1, as mode_change.sp has it) the
extracted channel found none either. The ss_cold row above is a hand variant
of the deck with the switch closed and out_sci read at period 15.5, where the
SAR holds it.

Over-range (0.8 pC in crossing 5, reference crossing 4): at tt 0.84 % and
-0.11 % in crossings 6 and 7 at the output, -0.10 % and -0.04 % for the
amplifier's baseline (`make mode-change`, schematic). At ss_cold (`signoff
sim`, drawn blocks extracted) 3.08 % and -0.21 % at the output, 1.07 % and
-0.16 % for the amplifier: the first crossing misses at both.

Crossing 2 against crossing 4: -0.11 % and 0.00 % at tt, -0.68 % (3.0 mV) at
ss_cold, so there the reference had to move.

## Cause
Calibration after science: in science mode the 8 pF regulation capacitor is
parked with both plates on vreg, the regulation amplifier's output. At the
change back its lower
plate returns to ground holding no charge, so vreg starts from 0 V and the
regulation amplifier's 10 uA tail charges 8 pF to 0.468 V: 0.32 V at the end
of crossing 9, 0.457 V at the end of crossing 10, 0.467 V in crossing 11
(hand run, tt). Meanwhile the amplifier's output moves through the
integrating periods (out_sci 0.371 V, 0.314 V, 0.341 V at the end of
crossings 9 to 11 against 0.348 V), and the integrator reads that drift. The
SAR model's kick is not the cause: the run with its switch closed gives the
same figures.

Over-range at ss_cold: the memory of the channel baseline note (1.59 % at
ss_cold for a full-scale charge, the level shift sampling before the reset's
overdrive of the fold nodes ends) doubled with twice the charge.

No operating point at ss_cold: not found; the integrator block bench has the
same trouble at 0 C (note on the integrator block at 0 C).

## Fix
Not mended. For the mode change, the parked capacitor could keep its
calibration charge (its lower plate held at a replica of vreg's calibration
level instead of on vreg), vreg could be precharged in the RST of the first
calibration crossing, or the sequencer could mark the first three
calibration crossings after a change as invalid.
