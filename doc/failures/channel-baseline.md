# Calibration baseline and linearity lost when the revised blocks met

## What we saw
With the revised amplifier, release, buffer, references and class AB OTA in
one channel, the calibration output of the empty crossing after a full-scale
one read 2.55 % of full scale off the baseline at tt, where the first build read
0.08 to 0.12 %, and inl_cal read 0.76 % at tt, 1.41 % at ss_hot and 1.73 % at
ff_cold (clean-clone sign-off run, schematic apart from the three drawn blocks,
trapezoidal rule with KLU).

## Cause
The charge amplifier keeps a memory of the full-scale crossing in its
regulated output cascode. We ran the baseline_cal deck at tt twice by hand,
once as it stands and once with no charge, and compared the two runs node by
node (decks from the sign-off run, csa_amp extracted). Without the charge the
empty crossing after it moved by 0.3 % of full scale against crossing 0, which
is the channel still settling from its operating point. With the charge it
moved by 2.55 %, so 2.2 % is the charge's own memory.

When the reset pulls `out_sci` back from full scale, the output cascode's
drain falls by 0.25 V and its regulation amplifier has to raise `vreg` by
about 38 mV. That loop sits near 2 MHz, because its 4 pF filters its noise.
`vreg` overshoots by 8 mV and then settles with a time constant of about
3.5 periods, and while it does the fold nodes differ by up to 18 mV. That is
an input offset of up to 1 mV that decays through the release and the
integrating periods. Across the detector's 20 pF and the 1.6 pF of Cf it
shows at the output 14 times larger. The level shift samples `out_sci` at
the end of LS, in the middle of this transient, so the buffer's baseline
carries the difference between that sample and the level in the integrating
periods, about 4 mV at tt, and the integrator doubles it differentially.

| node, crossing after full scale against no charge, tt | end of LS | end of period 7 | end of period 15 |
|---|---|---|---|
| `out_sci` | -2.1 mV | +2.1 mV | +3.1 mV |
| `buf` | -0.6 mV | +3.4 mV | +4.3 mV |
| `v_ls` | -0.5 mV | -0.6 mV | -0.6 mV |
| `v_refi` | +1.3 mV | -0.6 mV | -0.5 mV |
| `vreg` | +9.5 mV | +1.3 mV | 0.0 mV |

An empty run of eight crossings from the operating point at tt puts the
differential output of crossing 0 at 8.54 mV, crossing 1 at 10.94 mV and
crossings 2 to 7 at 9.99 to 10.16 mV, with the output common mode at 309 mV
after crossing 0 and 532 to 535 mV from crossing 1 on. The decks that take
crossing 0 as their empty reference, as the note on channel speed chose for
the first build, therefore read up to 0.3 % of full scale of start-up drift
into baseline_cal and inl_cal with the revised blocks.

The other candidates were read from the same runs. `v_ls` takes a kick of
0.6 mV from the 8 pF level shift, but `v_refi` follows `v_ls` and cancels it.
The OTA's output common mode settles over the first two crossings after the
operating point in both runs alike, so it does not depend on the charge.

## Attempts
| change | deck's figure | against the run with no charge | note |
|---|---|---|---|
| none, csa_amp extracted | 2.55 % | 2.23 % | sign-off deck |
| none, csa_amp schematic | 2.21 % | not run | |
| regulation capacitor 2 pF, schematic | 3.17 % | 2.82 % | `vreg` settles faster but overshoots by 22 mV in the reset |
| regulation amplifier's tail 90 uA in RST and 10 uA after, schematic | 1.93 % | 3.04 % | the step at the end of RST moves the empty crossing's output by 76 mV, and it drifts 20 mV over three crossings |
| none, csa_amp schematic, at 5adc236 | 1.76 % | 1.45 % | the reference for the rows below |
| regulation amplifier's reference `fl` through 1 MOhm and 2 pF, schematic | -0.08 % | -0.45 % | `vreg` no longer sees `fl`'s excursion, but csa_noise reads 9.91 nV/rtHz at 1 MHz, was 3.95 |
| regulation capacitor 8 pF, schematic | 0.47 % | 0.20 % | kept |
| 8 pF and the input pair's tail x140 of its diode, 24 uA folding, schematic | -0.05 % | -0.29 % | not kept, see below |
| regulation capacitor 16 pF, schematic | 0.26 % | 0.05 % | one 104 um square, over MIM.g; two 73 um squares read 0.99 % at ss_hot |

All are hand runs of the sign-off run's baseline_cal deck at tt. The deck's
figure compares the third crossing with crossing 0. The last column compares
the third crossing with the same crossing of a run without the charge, which
takes the start-up drift out. The last five rows come from the deck that
`signoff sim signoff/ottava.toml baseline_cal --corner tt --schematic` wrote
at commit 5adc236, with only csa_amp changed, and their reference reads less
than the 2.21 % of the second row.

### The reset's overdrive
Sampling the paired runs every tenth of a period shows what drives `vreg`.
When the reset closes on the full-scale output, the amplifier pulls `out_sci`
down by 0.25 V within a period. The current this takes is far more than the
13 uA that folds, and `fl` rises by 86 mV while `fr` falls by 45 mV (tt,
schematic). The regulation amplifier sees 130 mV between its gates for
about a period and slews `vreg` at its full tail current. Between the two
output levels `vreg` only has to rise by 14.5 mV, but with 4 pF it rises by
22 mV and then settles back with a time constant of about three periods,
right through the level shift's sample.

Filtering `fl` for the regulation amplifier removes most of the drive, but
the noise at 1 MHz rose two and a half times. With a noiseless resistor in the
filter it read the same, so we take it to be noise common to both fold nodes,
such as the tail's, which cancels only while `fr` follows `fl`. A larger
regulation capacitor halves the slew, and `vreg` ends the reset 2.6 mV under
its level instead of 7 mV over it. It then settles with a time constant of
about seven periods, which moves the output little between the sample and
the integrating periods. The loop's noise falls with it.

| bench, schematic, tt | 4 pF | 8 pF | 16 pF |
|---|---|---|---|
| csa_noise at 10 MHz | 2.71 nV/rtHz | 2.70 nV/rtHz | 2.69 nV/rtHz |
| csa_noise at 1 MHz | 3.95 nV/rtHz | 3.99 nV/rtHz | 4.06 nV/rtHz |
| csa_gain, least over 0.35 to 0.60 V | 83.42 dB | 83.41 dB | 83.39 dB |
| pm_csa_cal | 64.51 deg | 65.90 deg | 66.60 deg |
| pm_csa_sci | 71.75 deg | 71.75 deg | 71.75 deg |

At the slow corners the overdrive lasts about half a period longer, and the
level shift's sample falls in its end. There the crossing after full scale
moves by the following against the same deck with no charge (hand runs of
the sign-off decks, csa_amp schematic). The ss_cold deck runs with the sparse
solver, since with KLU it found no operating point for the transient either
way.

| regulation capacitor | tt | ss_hot | ss_cold |
|---|---|---|---|
| 4 pF | 1.45 % | 1.66 % | 2.99 % |
| 8 pF | 0.20 % | 0.78 % | 1.59 % |
| 16 pF, two 73 um squares | | 0.99 % | |
| 8 pF, tail x140 | -0.29 % | 0.08 % | 0.81 % |

The deck's own figures with 8 pF are 0.47 % at tt, 1.15 % at ss_hot and
1.84 % at ss_cold.

The overdrive lasts as long as the left fold node takes to come back, and
that is paced by the current that folds. A tail of x140 of its diode in place
of x145 takes 25 uA from the input pair and doubles the folded current to
24 uA. With 8 pF it brought ss_cold to 0.81 %, with 2.71 nV/rtHz at 10 MHz,
4.09 nV/rtHz at 1 MHz and 81.55 dB of csa_gain at tt (72.40 dB at ss_hot).
We did not keep it. pm_csa_sci fell to 58.49 deg at ff_hot, was 65.31, the
three-block pm_csa_cal deck at ss_cold found no operating point, and the
start-up deck at tt stopped at 1.42 us with a timestep too small on vdd
(`signoff sim signoff/ottava.toml` at each corner and a hand run of the
start-up deck, csa_amp extracted in the first and schematic in the second).
With 8 pF alone the same start-up deck read 1.29 us, as the pending list
gives for 4 pF.

## The bypass edge in the same crossing
The bypass that shorts the reference filters, and since this revision the
amplifier's own bias filters, opens at the start of crossing 2. The baseline decks used
to read their crossing after the full-scale one there, and every deck read its
first charged crossing a quarter period after that edge. The reset that pulls `out_sci` back
from full scale starts on the same edge, so its kick on the amplifier's bias
nodes is held by their filters once the bypass has opened. With the
amplifier's bypass switches the deck read 3.84 % at tt, and 3.89 % against the
same deck with no charge, where the same deck with those switches held off
read 2.23 % (hand runs, csa_amp schematic with the smaller mirror).

In operation the bypass opens once after the supply rises, so this was the
bench's timing. The channel bench now defines `tready`, period 0 of crossing 2,
and the function, power, baseline and INL decks place their empty reference
there and their charges in the crossings after it. The weighting deck's
reference is crossing 2 and its first impulse is in crossing 3. That costs the
baseline and INL decks two more crossings a run, and the weighting deck one.

| deck, corner | crossings 0 to 2 | from `tready` |
|---|---|---|
| baseline_cal, tt | 3.84 % | 2.18 % |
| inl_cal, ff_hot | 3.31 % | 0.32 % |
| function, tt | 0.47312 V | 0.47333 V |
| function, tt, output common mode against `v_cm` | down to -330 mV | -2.8 to +15.1 mV |

The left column is from the hand runs in this note and in the note on channel
speed, the right from `signoff sim` of the moved decks (cal_cap, slow_reset and
csa_amp extracted, the rest schematic). What is left in baseline_cal is the
amplifier's own memory above.

Crossing 2 itself still carried the edge. The ENC bench at tt read every
impulse 1.5 to 1.7 mV above its reference crossing, impulses in RST and at
period 15.6 alike, so it refused the weighting function. We ran the baseline
deck at tt with its charge set to zero. Its three empty crossings read 8.07,
9.96 and 9.67 mV, so crossing 2 sat 1.6 mV (0.35 % of full scale) under the
crossings after it. The sequencer now opens the bypass at the start of period
15 of crossing 1, in the hold, one period before the reset of crossing 2, and
the same empty run reads 10.22, 9.88 and 9.67 mV. The 0.55 mV left in crossing 2
falls by about 0.6 a crossing, a time constant near the 0.5 us of the
amplifier's bias filters, so we take it as their settling from the bypass
switches' charge (hand run of the decks that `signoff sim` wrote, three drawn
blocks extracted).

The ENC bench at tt with that sequencer (4 pF regulation capacitor, `signoff
sim`) then read the impulses in RST at -0.51 to -0.67 mV and the one at period
15.6 at -0.53 mV against its reference crossing, with a peak of 4.27 mV, so it
refused the weighting function for ending at 11.6 % of its peak. That is the
same 0.55 mV of settling in crossing 2 with the sign turned. The bench needs
its reference where the bias filters have settled, or the bypass switches
need less charge, and neither is done yet.

## Fix
In part. The regulation capacitor is now 8 pF, one 73 um square, the largest
under MIM.g. The memory at tt falls from 1.45 % to 0.20 % of full scale
against the same deck with no charge, and at ss_hot from 1.66 % to 0.78 %.
At ss_cold it is still 1.59 %, where the level shift samples before the
reset's overdrive has ended. Switching the loop's speed with the phases moves
its offset by far more than the memory it removes, so the rest needs the
overdrive to end sooner or the sample to come later. baseline_cal,
baseline_cal_mismatch, inl_cal and enc_cal stay on the pending list.

The redrawn csa_amp is clean in DRC, matches in LVS and holds pm_csa_cal
at every corner with its own configuration (`signoff run
signoff/csa_amp.toml -j 2`, csa_amp extracted).

| run, 8 pF | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pm_csa_cal, csa_amp's configuration | 63.47 | 65.57 | 66.03 | 62.49 | 64.37 |
| pm_csa_cal, three blocks extracted | 63.30 | 65.35 | 65.83 | 62.35 | 64.14 |
| pm_csa_sci, three blocks extracted | 70.23 | 73.40 | 73.89 | 65.19 | 65.31 |

Phase margins are in deg. The three-block rows come from `signoff sim
signoff/ottava.toml` at each corner, where the note on the calibration margin
gave 60.29 to 63.25 deg for pm_csa_cal and 65.22 to 73.91 deg for pm_csa_sci
with 4 pF. Power is unchanged, since only a capacitor grew.

## Sign-off run with the 8 pF capacitor
In the clean-clone sign-off run of this revision (cal_cap, slow_reset and
csa_amp extracted) baseline_cal read 0.56 % at ff_cold, 1.93 % at ff_hot, 2.34 %
at ss_hot and 2.76 % at ss_cold, and 0.97 to 1.85 % in the ten tt samples; the
tt run stopped with a timestep too small. These are above the paired hand runs,
because the slower regulation loop also settles slowly after the bypass. The
ENC bench's impulses in RST read 3.3 mV (tt), 4.3 mV (ss_hot) and 2.6 mV
(ss_cold) above its reference, crossing 2, where with 4 pF they read 0.5 mV
under it. So crossing 2 sits a few mV under the later crossings, and every deck
that takes it as the empty reference reads that as memory. The reference
belongs later, or the loop has to settle within the bypass. The start-up
bench also takes crossing 2 of a run from its operating point as its settled
values (note on channel speed).

## The amplifier's bypass edge
With the 8 pF capacitor, crossing 2 still read a few mV under the later
crossings. We ran the baseline_cal deck of `signoff sim` at tt with its charge
set to zero for seven crossings (hand runs, three drawn blocks extracted) and
varied only what drives the bypass switches. The table gives the differential
calibration output at the end of each crossing, in mV.

| bypass | crossing 2 | crossings 3 to 6 |
|---|---|---|
| as built, both open at period 15 of crossing 1 | 6.15 | 9.52 to 9.89 |
| both open at period 15 of crossing 0 | 9.56 | 9.62 to 9.87 |
| never closed | 9.62 | 9.59 to 9.88 |
| never opened | 10.10 | 9.99 to 10.32 |
| references never closed, amplifier's as built | 6.03 | 9.53 to 9.99 |

The run with the amplifier's filters never bypassed and the references' as
built stopped at 0.92 us with a timestep too small, so it has no figure. The
step of 3.4 mV follows the opening of the amplifier's own bias filters and is
gone a crossing later, so crossing 2 needs that edge a whole crossing before
it.

Opening both a crossing earlier costs the references their settling. The bias
start-up bench (hand runs, schematic) then leaves `v_rst` 1.33 mV off its
settled level 3 us after the supply's 90 % point at tt and 6.72 mV off at
ss_hot, where the longer bypass leaves 0.13 and 0.83 mV. The baseline's
start-up tolerance is 2.5 mV, and `v_rst` then moves only with its 4 us filter.

So the sequencer now has two bypass outputs. `bypass` keeps the references'
filters shorted until period 15 of crossing 1, as before, and `bypass_amp`
opens the amplifier's bias filters at period 15 of crossing 0.
