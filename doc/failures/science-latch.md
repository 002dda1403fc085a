# Science mode: output cascode switched off, and a low latch at ss_cold

## What we saw
After the full-scale science charge, the science block bench read a residual of
1.77 % of full scale at tt with the 1.4 mA amplifier, against 0.16 % with the
first build's amplifier (csa_science, tt, schematic). In science mode the
operating point of the new amplifier has the regulated output cascode off:
vreg near 0 V, fr at 0.36 V against fl at 0.16 V (operating point, tt).

At ss_cold the same bench starts in calibration and changes to science in the
first RST, as the sequencer does. The output then settles near 0.07 V with inp
at the same level and stays there (csa_science, ss_cold, schematic). The first
build's amplifier does the same on this bench.

## Cause
In science mode the push branch copies the mirror's current about 4 times, and
the fixed 0.2 mA sink balances it. The output can then balance with the right
folding branch carrying nothing: the pair's right half takes all that the sink
gives, fr rises, and the regulation amplifier drives vreg to ground. Any
full-scale charge puts the amplifier there, because the right half takes the
whole tail for a few ns. To leave that state in RST the regulation amplifier
must recharge its 4 pF from 0 V with 10 uA, about 200 ns, so the science reset
relied on the 0.2 mA sink alone.

The low latch at ss_cold is a state with inp low, the pair's right half taking
the whole tail, and the mirror and the push branch too weak at 1.08 V to lift
the output against the sink.

## Fix
Science mode parks the 4 pF on vreg (both plates on vreg) and keeps 0.34 pF, so
the cascode comes back within a few ns. The residual at tt is now 0.23 %
(csa_science, tt, schematic) and the calibration noise is unchanged (2.75
nV/rtHz at 10 MHz, csa_noise, tt). pm_csa_sci stays between 59.4 and 71.5 deg
over the five corners.

The ss_cold latch is open. A push branch whose current does not depend on the
mirror node alone, or a sink that is strong only in RST, would remove it; both
need the same rework as finding 5. baseline_sci and inl_sci at ss_cold were
already failing in the first build (2.63 % and 2.09 %).

Science mode now opens part of the tail and draws the push branch's sink in RST
alone, so the output cascode carries current there (note on the science reset).
The block bench still settles near 0.07 V at ss_cold after the change in the
first RST (csa_science, ss_cold, schematic).
