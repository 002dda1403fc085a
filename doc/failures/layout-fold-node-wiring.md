# Phase margin lost to the fold nodes' wiring in csa_amp

## What we saw
The first drawing of the revised csa_amp matched in LVS but failed
pm_csa_cal at ff_cold with the block extracted: 54.68 deg against the
specification's 55 (`signoff run signoff/csa_amp.toml -j 2`). The schematic
gives 58.21 deg at the same corner (`signoff sim signoff/ottava.toml pm_csa_cal
--corner ff_cold`). The same run found two LU.a errors in the middle of the
input pair, whose two inner halves of 40 fingers stood 56 um wide with no well
tap between them.

## Cause
The extracted fl and fr carried about 230 fF of wiring each, which lowers the
fold nodes' poles. Of this, 91 fF went to tail (mostly the pair's own Metal1
finger strips), and about 45 fF to the neighbouring Metal2 tracks csl, nb and
each other at 0.4 um spacing.

## Fix
In the channel, fl and fr now have gaps of 1.0 to 1.6 um on either side, and
tail is the track next to the PMOS row, so the pair's drain and source lanes run
side by side for the shortest length. The wiring on fl and fr fell to about
190 fF each, and pm_csa_cal at ff_cold rose to 55.49 deg. A tail tap now
stands between the two inner halves, which keeps the pair A B B A about its
centre and clears LU.a. The margin at ff_cold stays thin, since tail still
puts about 67 fF on each fold node, most of it through the pair's finger strips.

After the bias revision the margin fell to 54.19 deg at tt. The wiring was not
the cause, and the fold nodes still carry about 190 fF each in the redrawn block.
The note on the calibration margin gives the cause and the smaller mirror and its
cascodes that brought it back to 60.29 deg at tt.
