# Integrator OTA margin with the slow resistor corner against fast, cold MOS

## What we saw
pm_ota read 54.0 deg at ss_cold_high_supply (mos_ss, res_wcs, cap_wcs, 1.32 V,
0 C) and 49.1 deg at ff_mos_wcs_passives (mos_ff, res_wcs, cap_wcs, 1.32 V,
0 C), against 55 deg, both in the hold and PHI1 states (Cf alone in the loop);
PHI2 held 62.5 and 59.6 deg. ff_hot_low_supply and ss_mos_bcs_passives held
64.8 and 59.8 deg (`make ranges`, doc/runs/ranges.md, schematic).

## Cause
Hand runs of the same deck at single crossings (schematic, PHI1 state):

| MOS, resistors, capacitors, supply, temperature | pm_phi1_deg | ugf_phi1_mhz |
|---|---|---|
| ff, bcs, bcs, 1.32 V, 0 C (ff_cold) | 58.9 | 206 |
| ff, wcs, bcs, 1.32 V, 0 C | 50.8 | 234 |
| ff, bcs, wcs, 1.32 V, 0 C | 58.6 | 199 |
| ff, wcs, wcs, 1.08 V, 0 C | 53.9 | 189 |
| ff, wcs, wcs, 1.32 V, 27 C | 52.2 | 207 |
| ss, wcs, wcs, 1.08 V, 0 C (ss_cold) | 57.8 | 142 |

The resistor corner takes 8 deg with fast MOS and the capacitor corner almost
none. The only resistors in this bench's loop are the nulling resistors
(rppd, 1 um by 7 um, int_ota.sp), and its comment there says that a longer one
lifts the bandwidth and costs margin; res_wcs lifts the unity-gain frequency
by 28 MHz here, as a longer one would. The sign-off
corners pair fast MOS with best-case resistors, so they never meet it. A
higher supply and a lower temperature each take a few more degrees (the
input pair in weak inversion gains gm in the cold, note on OTA bandwidth).

## Fix
Not mended. A nulling resistor that tracks the MOS (a triode device biased
from the second stage) instead of rppd, or a shorter rppd with more Cc, are
the candidates; either moves the ss_hot bandwidth of the note on OTA
bandwidth.
