# Science reset too weak at ss_cold

## What we saw
After a full-scale science crossing, the next empty crossing read 38 % of full
scale at ss_cold (baseline_sci, ss_cold, schematic). out_sci fell only from
0.652 V to 0.489 V over the two RST periods.

## Cause
v_rst was 10 uA in a high-resistance rhigh resistor, which rises 25 % at the
slow resistor corner, so v_rst sat at 0.423 V. The 40 um science switch then
saw 0.43 to 0.65 V on its channel with 1.08 V on its gate, and with body effect
it had almost no overdrive.

## Fix
v_rst and the slow reset's replica now use rppd, which moves 10 % with its
corner, so v_rst is 0.356 V at tt. The residual at ss_cold fell to 2.63 %, still
over the 1 % limit (sign-off run, schematic), so the row stays pending. The
bench's SAR switch, an NMOS at 0.65 V
with 1.08 V on its gate, cannot track at ss_cold either, so part of that 38 % is
the model's own. A bootstrapped science switch and a bootstrapped sampling
switch in the SAR model are the next steps if the row stays unmet.

## Bootstrapped gate tried
We bootstrapped the science switch's gate from inp, the switch's low side, as
the integrator's switches are: a 1.35 pF capacitor charged to vdd while gs is
low, then lifted onto the gate. The gate reached 1.47 V at tt with inp near
0.34 V. On the science block bench the residual did not improve much
(csa_science, schematic, with the mirror of the note on the calibration
margin).

| corner | plain gate | bootstrapped gate |
|---|---|---|
| tt | 0.31 % | 0.63 % |
| ss_hot | 0.03 % | 0.03 % |
| ff_cold | 0.51 % | 0.43 % |
| ff_hot | 1.18 % | 1.10 % |
| ss_cold | latched low | latched low |

The switch is no longer what limits the reset. After the full-scale charge out
falls from 0.585 V at about 6 mV/ns through the whole of RST and ends 7 mV
under its baseline, with either gate (csa_science, tt). That points to the
amplifier's pull-down, which must take the 18 pC back. In science mode it
sinks through the 0.2 mA of its push branch while the output cascode idles
off (vreg near 10 mV in the empty crossings). At ss_cold the bench latches
low before any reset, as in the note on the science latch, so the switch
cannot be judged there. We kept the plain gate. The science reset needs the
amplifier's pull-down first.
