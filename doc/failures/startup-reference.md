# Start-up bench: the settled values came from an unsettled run

## What we saw
In the clean-clone sign-off run the start-up bench read 3.45 us, the last
instant it measures, at ss_cold, ss_hot and ff_hot, because the ramped run's
output common mode levelled off 5 to 15 mV from the bench's settled value,
against a tolerance of 4.4 mV. The bench took that value, and the baseline's,
from crossing 2 of a run started at the operating point with the supply steady.

## Which run was wrong
We ran the run from the operating point to 3.5 us at ff_hot and ss_hot and the
ramped run to 4.5 us at ff_hot, printing the baseline (`out_sci` at period 7.5)
and the output common mode (period 16.25) of every crossing with the
integrator's and the references' nodes. These are hand runs of the decks that
`signoff sim signoff/ottava.toml startup` wrote at 62ea318 (cal_cap,
slow_reset and csa_amp extracted), one core each. We cut those decks before
the `.param vdd` that signoff appends after the deck, so they ran with the
corners' models and temperatures at the 1.2 V of the channel bench, not at
1.32 V and 1.08 V; "ff_hot" and "ss_hot" in this section and the next mean
that. The sign-off runs under Fix are at the full corners.

| crossing | cm, from the op, ff_hot | cm, ramped, ff_hot | cm, from the op, ss_hot | base, from the op, ff_hot | base, ramped, ff_hot |
|---|---|---|---|---|---|
| 2 | 551.81 mV | 542.22 mV | 524.77 mV | 336.45 mV | 320.58 mV |
| 3 | 546.61 | 540.16 | 529.34 | 338.68 | 335.97 |
| 4 | 544.17 | 543.26 | 531.97 | 338.63 | 336.68 |
| 5 | 543.43 | 543.06 | 533.06 | 338.56 | 336.72 |
| 6 | 540.49 | 542.98 | 534.57 | 338.54 | 336.74 |
| 7 | 542.87 | 542.98 | 533.71 | 338.55 | 336.77 |
| 8 | 543.12 | 542.92 | 533.77 | 338.56 | 336.81 |
| 9 | 543.05 | 542.98 | 533.83 | 338.57 | 336.84 |
| 10 | 543.04 | 542.98 | 533.84 | 338.58 | 336.88 |

The crossings of the ramped run count from its own period 0 after rst_n, so
its crossing 2 ends 0.89 us later than the same crossing of the other run.

The run from the operating point is the wrong one. Its common mode at crossing
2 sits 8.8 mV over the level it reaches from crossing 7 on at ff_hot, and 9.0
mV under it at ss_hot, and at ff_hot that level is the ramped run's to within
0.06 mV. The operating point with the supply steady is not a state the channel
passes through: it puts the integrator's outputs at 9 mV, its inputs at 0.84 V
and the second-stage CMFB gates at 0.79 V (ff_hot), where the running channel
has 0.54 V, 0.41 V and 0.76 V. The first integrator resets then draw `v_cm`
down by 28 mV (ff_hot) and 45 mV (ss_hot), and the CMFB gates and `v_cm` come
back over six to seven crossings (`g_p` 0.730 V at crossing 2 and 0.762 V from
crossing 7 on, ff_hot). No state keeps a difference between the two runs'
common mode: the CMFB gates, `ctrl1` and the first-stage output level of the
two runs agree to 0.13 mV at their ends.

The baseline of the run from the operating point at crossing 2 is 2.1 mV under
its later level too, the bypass edge of period 15 in crossing 1 and the
amplifier's bias filters after it (the note on the channel baseline).

## What the ramped run keeps from its start
The ramped run's baseline levels off 1.7 mV under the other run's, and rises
by 0.035 mV a crossing. That is `v_rst`, which ends the run at 336.30 mV
against 338.02 mV at the operating point and 338.01 mV at the end of the run
from the operating point. The baseline follows it one to one (`out_sci` less
`v_rst` is 0.58 mV in both runs). `v_rst` read 339.9 mV at the end of crossing
1, just after the bypass opened, and 336.4 mV at the end of crossing 2, while
the amplifier's baseline came down from 0.75 V in crossing 1 to 0.32 V in
crossing 2, so the amplifier was still starting when the bypass opened, and
its 2 MOhm and 20 pF filter keeps the error with a time constant of about
40 us. `v_ls` is held the same way and far more: 106.0, 93.1 and 88.8 mV at
the ends of crossings 0, 1 and 2, and 86.6 mV at the end of the run, against
53.0 mV at the operating point, falling by 0.27 mV a crossing, so `v_refi` and
`buf` sit 33 mV high. The differential output and the common mode do not see
it (12.90 mV differential against 12.45 to 12.66 mV in the other run), but
the channel keeps that history for about 100 us, and what decides it is where
the references and the amplifier stand when the sequencer's bypass opens, in
the sequencer and the bias block, outside this change. At ff_hot the
baseline's 1.7 mV take most of its 2.5 mV tolerance.

## Fix
The bench takes its settled values from the ramped run's own last two
crossings (9 and 10) and drops the run from the operating point, which saves
1 us of simulated time a run. Two checks keep it honest:
- the last three crossings must agree within a tenth of the tolerance (0.25 mV
  of baseline, 0.44 mV of common mode), or the bench reads the end of the run;
- the baseline's settled value is corrected by what `v_rst` still lacks at the
  end of the run against an operating point with the supply steady, which
  costs seconds. The operating point gives v_rst's final level: the run from
  the operating point kept it within 0.01 mV (ff_hot) and 0.07 mV (ss_hot).
A run that stops or a measure that fails still prints no figure.

`signoff sim signoff/ottava.toml startup --corner C --samples 0 --out
build/signoff/startup_C`, three runs at once, 21 to 22 minutes each on a
shared machine:

| corner | ready_us | settled baseline | `v_rst`, end of run against operating point | settled common mode | spread of crossings 8 to 10, baseline and common mode | what limits it |
|---|---|---|---|---|---|---|
| tt | 1.123 us | 350.93 mV | +0.78 mV | 534.33 mV | 0.02 and 0.04 mV | baseline in crossing 3, 6.1 mV under |
| ss_hot | 2.048 us | 357.40 mV | -2.33 mV | 490.75 mV | 0.02 and 0.20 mV | baseline in crossing 6, 2.77 mV under |
| ff_hot | 1.123 us | 351.40 mV | -1.70 mV | 597.39 mV | 0.07 and 0.01 mV | baseline in crossing 3, 2.65 mV under |

At ss_hot the baseline ends the run 2.33 mV under its settled value, all of it
`v_rst`'s error, against a tolerance of 2.5 mV: it is inside from crossing 7
on with 0.1 mV to spare. The amplifier's baseline there read 1.06 V in
crossing 2, after the bypass had opened, so the amplifier was starting well
after the bypass opened. ss_cold and ff_cold were not run. The bench now runs
the 4.5 us ramp and an operating point, 1 us of simulated time less than
before. The three runs read the deck with an earlier wording of its comment;
the commands are the same.
