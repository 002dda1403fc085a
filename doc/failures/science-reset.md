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
