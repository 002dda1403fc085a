# inp below 0 V on a full-scale science charge

## What we saw
During the 5 ns pulse of 18 pC, inp falls from 0.339 V to -0.038 V, and out_sci
is pulled down through the 72 pF from 0.339 V to 0.099 V before it turns (inl_sci
bench, inp_min_v, tt, schematic). The design review's finding 5 asks that inp
stay above 0 V so that the grounded reset switches do not conduct.

## Cause
The detector delivers 3.6 mA. The push branch was sized to source about 2 mA,
as the plan asked, and in science mode it must also charge the 29 pF that
stabilises the science loop.

## Fix
Not done yet. A class AB branch that sources at least 4 mA at its peak, or a
compensation that loads the output less, would keep inp up. The science INL is
0.093 % at tt despite the dip, so the case stays open on the pending list.
