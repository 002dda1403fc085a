# Integrator block bench at 0 C with the slow passives

## What we saw
int_block found no operating point at ss_cold_high_supply (mos_ss, res_wcs,
cap_wcs, 1.32 V, 0 C) in its first run (timestep too small at the initial
timepoint, "trouble with node ib"), while its second run, with 2 mV in series
with one OTA input, converged and read -4.17 mV after the reset. At
ff_mos_wcs_passives (mos_ff, res_wcs, cap_wcs, 1.32 V, 0 C) the first run went
through with the output common mode 69.9 mV from `v_cm` (cm_dev_mv) against
the 50 mV of the pending row ota_common_mode, and the second run found no
operating point. ff_hot_low_supply and ss_mos_bcs_passives (85 C) went through
both runs with 35.4 and 34.9 mV (`make ranges`, doc/runs/ranges.md, the
ss_cold_high_supply run repeated by hand for its log, schematic).

## Cause
Not found. Both failures are at 0 C, like the ss_cold run of the same bench
that the pending row ota_common_mode already lists, and the pending row's
87 mV at ff_cold matches the 69.9 mV here. The whole channel (schematic) at
ss_cold has no operating point either (note on the mode change), so the
integrator's bias at 0 C is the first suspect.

## Fix
Not mended.
