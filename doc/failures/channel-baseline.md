# Calibration baseline and linearity lost when the revised blocks met

## What we saw
With the revised amplifier, release, buffer, references and class AB OTA in
one channel, the calibration output of the empty crossing after a full-scale
one read 2.55 % of full scale off the baseline at tt, where the first build read
0.08 to 0.12 %, and inl_cal read 0.76 % at tt, 1.41 % at ss_hot and 1.73 % at
ff_cold (clean-clone sign-off run, schematic apart from the three drawn blocks,
trapezoidal rule with KLU). The function bench of a trial merge at tt put the
output common mode 330 mV below `v_cm` at the end of one integrating period of
the full-scale crossing and 30 mV above it at another (cm_low_mv and
cm_high_mv), where the integrator's block bench gives at most 39 mV at tt.

## Cause
Not found yet. Each block passed its own benches, so the fault lies in how
they meet. Three candidates are open, none tested in the channel:

| candidate | why it fits |
|---|---|
| `v_ls` kicked by the 8 pF level shift | LS and RST start on the same edge, so C1 samples `csa_out` while it still holds the full-scale level, up to about 2 pC into `v_ls` by hand calculation, which its 2 MOhm filter holds for many crossings |
| the OTA's CMFB no longer reset in IRST | its refresh takes about ten crossings to settle from an upset (int_block), so a full-scale crossing can leave a common-mode error for the next |
| the output common mode in the channel | 330 mV off `v_cm` in the channel against 39 mV on the block bench, which points at a load or phase the block bench lacks |

## Fix
Not done. baseline_cal, baseline_cal_mismatch and inl_cal stay on the pending
list. The next step is one baseline_cal run at tt that saves `v_ls`, the OTA's
CMFB nodes and the output common mode over the three crossings.
