# The SAR model kicked the amplifier in calibration mode

## What we saw
inl_cal read 0.457 % at tt, close to its 0.5 % limit, and a fit with the previous
crossing's charge as a term showed a memory of 1.26 % of full scale (inl_cal,
tt, schematic). Long runs at ss_cold stopped with a timestep too small about
2 ns after the model's switch closed in period 15.

## Cause
The bench's SAR model sampled out_sci in every crossing, in calibration mode
too. Its 1 pF still held the previous crossing's level, and the charge it
dumped on the amplifier's output in the last integrating period reached the
integrator.

## Fix
Calibration decks now keep the model's switch closed, so the 1 pF stays on
out_sci as a plain load. With the switch held, inl_cal read 0.127 % at tt (the
same deck run by hand) and 0.15 % in the sign-off run. Science decks still sample in period 15.
