# Calibration margin lost with the bias revision

## What we saw
With the revised bias and buffer, pm_csa_cal read 54.19 deg at tt with the
three drawn blocks extracted (`signoff sim signoff/ottava.toml pm_csa_cal
--corner tt`) and 54.36 deg in csa_amp's own configuration (same bench, tt,
csa_amp extracted). The drawing had passed with 57.1 deg before the revision.
The worst state in both runs is the reset switch with 0.85 V on its gate.

## Cause
We swapped the old and new bias and buffer blocks in hand runs of the same
deck (tt, csa_amp, slow_reset and cal_cap extracted, the bench's states).

| bias | buffer | pm_csa_cal |
|---|---|---|
| before the revision | before the revision | 56.76 deg |
| revised | before the revision | 56.59 deg |
| before the revision | revised | 55.91 deg |
| revised | revised | 54.19 deg |
| revised, ib_buf back at 10 uA | revised | 55.69 deg |

Most of the loss came through the buffer. The bias revision doubled ib_buf to
20 uA, and the revised buffer has a 320 um follower behind 8 pF. In the pm
benches the level-shift node of the buffer floats in every state but the hard reset,
because its switch is off and nothing else holds it. The operating point then
puts it at 0.66 to 0.72 V by leakage, where the follower is nearly off and buf
sits at 1.04 to 1.12 V with its current source in triode. The larger current
moved that state. In the channel the node keeps v_ls (0.057 V) from the last
RST. With the switch's gate at 0.2 V in the open states, which holds the node
at v_ls and leaves the switch open above a few kHz, the revised blocks read
55.93 deg and the old buffer 57.01 deg (hand runs, tt, extracted). The bias
block's lower v_rst (0.351 V against 0.359 V) is worth about 0.3 deg.
We have not changed the bench.

The amplifier had little margin to give because its folded current is small.
The sinks carry 0.715 mA and each half of the pair 0.702 mA, so 12.7 uA folds
(operating point, tt), not the 50 uA of the sinks' comment. The output
cascode then has 0.31 mS and the mirror 0.22 mS, in weak inversion, while their
gates were sized 40 um by 1 um. The mirror path's poles at xl and sr and the
output cascode's at fr sat close to the 21 to 25 MHz crossover.

## Fix
The mirror is 30 um by 0.75 um and its cascodes 20 um by 0.5 um, where each
was 40 um by 1 um. Each keeps its gm at this current with less gate. A mirror
device has 0.21 mS with 132 fF of gate, where it had 0.22 mS with 241 fF
(operating point, tt). The sinks, the pair, both NMOS cascodes and the
currents are unchanged.

| run | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pm_csa_cal, schematic | 62.49 | 64.02 | 65.08 | 63.62 | 66.00 |
| pm_csa_cal, three blocks extracted | 60.29 | 62.34 | 63.25 | 60.62 | 63.17 |
| pm_csa_sci, schematic | 71.75 | 74.72 | 74.36 | 66.80 | 66.26 |
| pm_csa_sci, three blocks extracted | 70.26 | 73.42 | 73.91 | 65.22 | 65.36 |
| csa_gain, schematic, was | 83.5 | 84.2 | 75.6 | 84.5 | 75.3 |
| csa_gain, schematic, now | 83.4 | 84.2 | 75.3 | 84.4 | 75.2 |

Phase margins are in deg from `signoff sim signoff/ottava.toml` at each
corner, gains in dB, the least over 0.35 to 0.60 V. The redrawn csa_amp is
clean in DRC, matches in LVS and reads 60.39 to 63.43 deg with its own
configuration, least at tt (`signoff run signoff/csa_amp.toml -j 2`).

The bench steps the release switch's gate by 25 to 100 mV, which can miss the
worst resistance. Hand runs of the same deck with 10 mV steps from 0.75 to
0.95 V give 59.94 deg at tt, 60.78 at ss_cold and 60.25 at ff_cold (three
blocks extracted), against 60.29, 62.34 and 60.62 from the bench's own
states. The planted science-load fault still takes the margin to 19.29 deg
(hand run, tt, schematic).

The noise is 2.71 nV/rtHz at 10 MHz and 3.95 nV/rtHz at 1 MHz at tt, where it
was 2.75 and 3.95, and 3.19 nV/rtHz at 10 MHz at ss_hot, where it was 3.21
(csa_noise, schematic). The amplifier still draws 1.49 mA.

The science residual moves both ways. On the science block bench it is
0.31 % at tt (was 0.19 %), 0.03 % at ss_hot (0.27 %), 0.51 % at ff_cold
(1.05 %) and 1.18 % at ff_hot (1.68 %), and inp falls to -51 mV at tt (-55 mV)
(csa_science, schematic). In the channel baseline_sci reads 0.61 % at tt,
1.14 % at ff_cold and 1.57 % at ff_hot, where it read 0.44, 1.54 and 2.03 %
(three blocks extracted). On the block bench the
residual is mostly how far out recovers in the 9 ns after the SAR switch
closes on the previous crossing's sample, which the output does against the
push branch alone, since the output cascode then idled off in science mode. At
ss_cold that bench latches low before and after the change, as in the note on
the science latch.

## Attempts
All pm_csa_cal runs by hand at tt on the schematic with the bench's states;
noise at 10 MHz from csa_noise and the least gain from csa_gain, both at tt.

| change | pm_csa_cal | noise | gain |
|---|---|---|---|
| as before | 56.17 deg | 2.75 nV/rtHz | 83.5 dB |
| tail x140, 24 uA folds | 57.32 deg | 2.75 nV/rtHz, 4.09 at 1 MHz | 81.7 dB |
| tail x135, 36 uA folds | 60.75 deg | 2.86 nV/rtHz | 78.5 dB |
| output cascode 20 um by 0.5 um | 57.35 deg | 2.76 nV/rtHz | 80.7 dB |
| output cascode 10 um by 0.5 um | 57.14 deg | 2.77 nV/rtHz | 78.9 dB |
| output cascode 30 um by 0.5 um | 57.45 deg | 2.75 nV/rtHz | 81.3 dB |
| both NMOS cascodes smaller, fl falls and 8.7 uA folds | 57.73 deg | 2.82 nV/rtHz | 81.3 dB |
| sinks 180 um by 1 um, 54 uA folds and 1.58 mA | 70.98 deg | 3.36 nV/rtHz | 68.0 dB |
| 20 um square cap_cmim from vcp to vdd | 55.75 deg | 2.74 nV/rtHz | 83.5 dB |
| mirror cascodes 20 um by 0.5 um | 59.54 deg | 2.72 nV/rtHz | 83.5 dB |
| output cascode and mirror 20 um by 0.5 um | 61.17 deg | 2.73 nV/rtHz | 80.6 dB |
| output cascode, mirror and its cascodes 20 um by 0.5 um | 65.89 deg | 2.70 nV/rtHz | 80.6 dB, 72.5 at ss_hot |
| mirror and its cascodes 10 um by 0.25 um, output cascode 20 um by 0.5 um | 69.27 deg | 2.71 nV/rtHz | 80.1 dB |
| all three 20 um by 0.5 um, science branch 50 um by 0.25 um | 68.02 deg | 2.70 nV/rtHz | 80.6 dB |
| mirror at 30 um by 0.75 um, its cascodes and the output cascode 20 um by 0.5 um | 63.45 deg | 2.71 nV/rtHz | 80.6 dB, 73.8 at ss_hot |
| kept: the same with the output cascode at 40 um by 1 um | 62.30 deg | 2.71 nV/rtHz | 83.4 dB, 75.3 at ss_hot |

A smaller tail folds more current at no cost in supply current, since the
sinks set it, but the pair loses gm and the noise rises. The smaller output
cascode gave 1 deg more but cost about 1.6 dB of gain at ss_hot and ff_hot, and
it raised the science block bench's residual at tt from 0.31 % to 0.50 %
(csa_science, tt, schematic), so we kept it at 40 um by 1 um. The first
drawing of this fix had it at 20 um by 0.5 um and read 61.35 deg at tt with
the three blocks extracted. We kept the mirror longer than the fastest
choice for the gain at the hot corners.

The bench then got the DC path for the follower's gate that the cause above
calls for: outside the hard reset the level-shift switch stays weakly on, which
puts the gate within 2 mV of `v_ls` at tt where it had floated to 0.72 V. With
the bias filters' bypass switches drawn in as well, pm_csa_cal reads 61.9 deg
at tt, 64.5 at ss_cold, 65.0 at ss_hot, 60.6 at ff_cold and 63.2 at ff_hot, and
pm_csa_sci 70.2 deg at tt (`signoff sim signoff/ottava.toml`, the three drawn
blocks extracted).
