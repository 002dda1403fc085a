# Sampled references pulled by the integrator

## What we saw
In the first build each PHI1 pulled `v_refi` from 0.56 V to about 0.17 V (tt).
With the bootstrap capacitors' bottom plates moved to a replica node and
10.6 pF on `v_refi`, the error on `v_refi` at the end of PHI1 still changed by
4.9 mV, 2.1 % of the full-scale step on `buf`, between an empty and a
full-scale crossing (ref_sample bench, tt, schematic).

## Cause
Two charges. The bootstrap capacitor of each switch took 0.12 pC from the
node it switched when it closed, a constant kick. The second moves with the
signal: PHI2 shorts the input plates of the two Cs, so at the next PHI1 the
`v_refi` plate starts from the mean of `buf` and `v_refi` and draws
Cs(buf - v_refi)/2 from `v_refi`, about 33 fC at full scale. The 30 uA
follower must supply the mean of that current, which leaves an offset of a few
millivolts whatever capacitor sits on the node.

## Fix
The bottom plates of the bootstrap capacitors on `buf`, `v_refi` and the
input-plate short charge from `v_boot`, a replica of the buffer's baseline in
the bias block. In the first nanosecond of PHI1 a precharge switch puts the
`v_refi` plate of Cs on `v_pre`, a second replica, and the `v_refi` switch
closes only after it, so `v_refi` gives up only the charge between the two
replicas.

A first cut precharged from `v_boot`. The bottom plates draw about 24 uA from
it while the integrator runs, so it sagged by 15 mV, 5 mV less in a full-scale
crossing, and `v_refi` took that difference: 0.15 % of full scale at tt and
0.16 % at ss_cold (ref_sample bench, schematic). `v_pre` carries only the
precharge, but it still moves with the signal. The precharge draws
Cs(buf - v_refi)/2 from it, whose mean shifts it by that current over its gm,
and each precharge kicks it by the same charge over its capacitor. With 10 uA
and 5.4 pF that left 0.24 % on `v_refi`; at 30 uA, 0.13 %; with the followers of
the buffer and the three replicas twice as wide (weak inversion, more gm for
the current) 0.10 %; and with 20 pF on `v_pre`, 0.07 % (ref_sample, tt). What
reaches `v_refi` scales as Cs squared over the product of the two followers'
gm. Over the corners the change is 0.069 % at tt, 0.077 % at ss_cold, 0.097 %
at ss_hot, 0.068 % at ff_cold and 0.119 % at ff_hot, so ff_hot is still open; on `buf` it is at
most 0.020 % (ref_sample, schematic). A flipped voltage follower on `v_pre`, or
more current in it, is the next step.
