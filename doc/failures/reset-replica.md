# Replica level not reached during RST

## What we saw
At the start of the release the reset switch's gate sat at 0.82 V, not at the
replica level near 0.95 V (charge amplifier transient, tt, schematic).

## Cause
C_h (1 pF) was charged up to the replica level by the replica's own 10 uA in the
38 ns of RST, which needs about 35 ns for the 0.35 V step, and C_h started from
the previous crossing's last level.

## Fix
C_h now waits at vdd through hold-off, and the diode-connected replica pulls it
down, which it does fast. The replica runs at 20 uA with half the switch's width.
