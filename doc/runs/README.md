# Runs outside CI

The tables here are written by benches/outside.py (`make ranges`,
`make mode-change`); each names the commit its decks came from. Those of
2026-12-23 were run from the worktree of commit 1dd7657 before it was committed,
so they say "62ea318 with uncommitted changes": the changes are that commit's.
The runs were started by hand with the targets' own commands and a smaller
--jobs (2 for the mode change, 1 for the ranges), to keep three ngspice
processes at once. All figures are schematic.

| table | what | misses | note |
|---|---|---|---|
| ranges.md | shortest bench of each block at ss_cold_high_supply, ff_hot_low_supply, ff_mos_wcs_passives, ss_mos_bcs_passives | pm_ota 54.0 deg (ss_cold_high_supply) and 49.1 deg (ff_mos_wcs_passives) against 55; int_block without an operating point in one of its two runs at both 0 C cases, and 69.9 mV of output common mode at ff_mos_wcs_passives against 50 | ota-margin-ranges.md, int-block-cold.md |
| ranges_sequencer.md | seq_spice at ss_cold_high_supply and ff_hot_low_supply | failures = 4 at both, the same four as at tt: the bench's table still expects the bypass closed in period 15 of crossing 1 | seq-spice-bypass.md |
| mode_change.md | mode change and over-range at tt and ss_cold | calibration baseline 19.0 % and -18.1 % of full scale in the two calibration crossings after science (tt), back within 1 % only in the fourth; no operating point at ss_cold in the schematic channel; by hand at ss_cold (extracted) 12.8 % and -54.0 % after the change, science -1.08 % after the charge, over-range 3.08 % at the output and 1.07 % at the amplifier in the first crossing | mode-change.md |

Rows that hold: pm_csa_cal 65.1 to 70.2 deg and pm_csa_sci 66.9 to 75.1 deg in
all four range cases; pm_ota 64.8 and 59.8 deg at 85 C; the release's switch
steps from 170 to 349 Ohm in period 1 to 0.1 to 0.14 MOhm in period 6 and
over 0.1 GOhm in period 7 in all four; bias start-up within 3.2 mV of the
settled references; buffer gain error 3.0 to 4.1 % (3.1 % at tt, no row);
the sequencer's phi1/phi2 gaps 1.08 and 1.19 ns. The release bench drives its
release pulse at a fixed 1.2 V whatever the supply (benches/release.sp), so
its release input sits 0.12 V above the supply at 1.08 V and 0.12 V under it
at 1.32 V; the figures are read with that.

Mode change and over-range references: crossings count from `tready`
(crossing 2, the first after the bypass opens), and the empty calibration
reference is crossing 4, the last empty calibration crossing before the
change or the charge, since crossing 2 has not settled from the bypass. At tt
from the operating point crossing 2 read -0.11 % (mode_change) and +0.001 %
(over_range) against crossing 4, and crossing 3 +0.005 %, so in these runs
crossing 2 was within 0.5 mV of the later crossings (the 3 mV of the
sign-off run's note was with the drawn blocks extracted).

The ss_cold rows of mode_change.md failed for want of an operating point. The
over-range deck at ss_cold was run with `signoff sim` through a configuration
in build/ that adds the two decks to signoff/ottava.toml (drawn blocks
extracted), and the mode change with a hand variant of its deck whose SAR
switch stays closed, since with it open at t = 0 the extracted channel found
no operating point either; their figures are in doc/failures/mode-change.md.
