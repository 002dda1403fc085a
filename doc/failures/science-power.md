# Power over its limit in science mode

## What we saw
The specification's power row names no mode, and the mode is a pin, so the row
holds in science mode too. The power bench ran calibration mode alone. Run in
both modes at tt, the previous amplifier drew 3.132 mW in science mode against
2.855 mW in calibration mode, over the limit of 3.0 mW (power, tt, schematic
apart from the three drawn blocks, the whole sequencer as transistors). The
amplifier alone drew 1.805 mA in science mode and 1.574 mA in calibration mode.

## Cause
Every current of the amplifier's core ends in its sinks, so in science mode it
drew the two fold sinks' 1.43 mA and the push branch's fixed 0.2 mA sink. The
sink set the push branch's idle current through the mirror and took no part in
the signal but for pulling the output down in RST. The same sink left the
output cascode without current in science mode, which is the cause in the note
on the science reset.

## Fix
The push branch's sink now draws only in RST, through a switch on rst, and the
amplifier has rst as a port. Science mode opens 4 of the tail's 29 fingers, so
the sinks carry 0.23 mA more than the pair, and the output cascode takes it.
The amplifier's supply then reads 1.555 mA in science mode and 1.573 mA in
calibration mode.

| run at tt | calibration | science |
|---|---|---|
| previous amplifier | 2.855 mW | 3.132 mW |
| sink in RST alone, tail opened in science | 2.854 mW | 2.832 mW |

Both rows are `signoff sim` runs of the power bench at tt with the three drawn
blocks extracted. The sign-off run's figure is in the README.

## Attempts
A sink of 50 uA for the whole crossing, on the output or on the right fold node,
cuts the power as well, but the mirror then carries 10 uA, and its pole at xl
took pm_csa_sci to 44 to 56 deg at tt (pm_csa_sci, tt, schematic). Shunting the
amplifier's input bias diode in science mode lowers every current, but the
bias lines behind their 0.5 us filters then settle for microseconds after each
mode change: on the block bench the science baseline moved by 1.7 % of full
scale from crossing 1 to crossing 5 at tt, a settling that the mode-change run
already misses.
