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
Not done. The branch is as built, and finding 5 stays open at -47 mV (block
bench, tt). The next attempt is the coupled PMOS with a sink that is strong only
in RST, for which the amplifier needs the rst phase as a port.
