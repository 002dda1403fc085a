# Sequencer at transistor level: the bench still expects the old bypass

## What we saw
seq_spice at ss_cold_high_supply (mos_ss, 1.32 V, 0 C) and ff_hot_low_supply
(mos_ff, 1.08 V, 85 C) each ended with failures = 4: bypass is 0 at 689.01 and
698.64 ns where the bench expects 1 (two window errors), and bypass leaves its
level in the two halves around them (two glitches) (`make ranges`,
doc/runs/ranges_sequencer.md, the sequencer's standard-cell SPICE). The same
run at tt by hand (`python3 benches/seq_spice.py --corner tt`) gives the same
four lines. The phi1/phi2 gaps are 1.08 ns (ss_cold_high_supply) and 1.19 ns
(ff_hot_low_supply) with no overlap, no weak level, the start rule and every
other window met.

## Cause
The bench's reference table, `"bypass": int(crossing < 2)` in
benches/seq_spice.py, predates commit 4324b0e, where the sequencer opens the
bypass at the start of period 15 of crossing 1 (in the hold) instead of at
period 0 of crossing 2. The four lines are that period, the sequencer doing
what its RTL says. Nothing at these crossings differs from tt.

## Fix
The bench's table now holds `bypass` high until period 15 of crossing 1 and
the new `bypass_amp` high until period 15 of crossing 0. With it the
sequencer reads failures = 0 at tt (`python3 benches/seq_spice.py --corner
tt`, gaps 1.13 ns). The two range cases have not been run again.
