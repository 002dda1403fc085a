# Folded replica resistor out of tolerance

## What we saw
The first drawing of slow_reset folded each replica rppd into one PCell of four
legs (b = 3). LVS failed: xrr1 was rppd W=2 L=133 in the schematic and W=2
L=139.54 in the layout (`signoff extract signoff/slow_reset.toml slow_reset`).
With legs shortened to 31.615 um LVS matched, but the netlist then simulated 2 %
below the schematic's resistance.

## Cause
Magic counts each bend as 2 w + ps of length, the kit's rppd model as
2 w / 1.85 + ps. With three bends the two lengths differ by 2.7 um of 133, and
no leg length keeps both within the 1 % that LVS allows.

## Fix
Each resistor is now four straight PCells of 33.25 um in series, joined on
Metal1 at alternate ends. LVS merges the series pieces to L=133, and the model
sees the schematic's length. The six extra contact heads add 0.6 %: 34.45 against
34.24 kOhm in a hand operating point at typical.
