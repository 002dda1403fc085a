# inp below 0 V on a full-scale science charge

## What we saw
During the 5 ns pulse of 18 pC, inp falls from 0.339 V to -0.038 V, and out_sci
is pulled down through the 72 pF from 0.339 V to 0.099 V before it turns (inl_sci
bench, inp_min_v, tt, schematic). The design review's finding 5 asks that inp
stay above 0 V so that the grounded reset switches do not conduct.

With the 1.4 mA amplifier the science block bench gives -47 mV at tt, where the
first build's amplifier gives -24 mV on the same bench (csa_science, tt,
schematic).

## Cause
The detector delivers 3.6 mA. The push branch was sized to source about 2 mA,
as the plan asked, and in science mode it must also charge the 29 pF that
stabilises the science loop. The new pair has 1.8 times the first build's gm,
and the science loop's feedback factor is near 0.77, so it crosses over higher
and the 29 pF cannot be made lighter.

## Attempts
A class AB branch with its gates coupled to the mirror node through 4 pF, each
idling at a small current set through 2 MOhm, adds little gm in small signal and
sources several mA on the charge (csa_science and pm_csa_sci, tt, schematic; the
three attempts ran before the regulation capacitor was parked in science mode,
see the note on the science latch):

| branch | inp_min | science residual | pm_csa_sci |
|---|---|---|---|
| as built: PMOS on the mirror node, 0.2 mA NMOS sink | -47 mV | 0.23 % | 65.4 deg |
| PMOS coupled, 30 uA idle; NMOS sink 30 uA | +2 mV | 5.0 % | 49.8 deg |
| both coupled, 30 uA idle | -3 mV | 3.4 % | 41.8 deg |
| both coupled, 10 uA idle in weak inversion | -22 mV | 3.4 % | 51.2 deg |

The coupled PMOS keeps inp up, but a light sink cannot take the 72 pF's charge
back in RST, and the stronger branch lowers the science margin.

## Fix
The push branch's sink now draws only in RST, through a switch on the rst port,
and science mode opens part of the tail, so the output cascode carries the
branch's idle current (note on the science reset). The push device is 30 um by
0.13 um. With no fixed sink against it on the charge, inp now falls to -3.4 mV
at ss_cold and stays at +3.1 to +14.6 mV at the other corners (inl_sci,
`signoff sim`, three drawn blocks extracted). Finding 5 stays open at ss_cold.
