# Science reset still slewing at the end of RST

## What we saw
After a full-scale science charge the science baseline bench read within the
limit at tt, but 1.23 % of full scale at ff_hot and 0.63 % at ff_cold. The bench
puts 30 % and 60 % of 18 pC in the two crossings before the full-scale one and
reads the empty crossing after it against the same crossing of a run with no
charge. The previous bench read against crossing 2 of the same run, whose held
sample still rises by 0.85 mV to crossing 4 and then falls by about 0.2 mV a
crossing (hand run, tt), and had no charges before the full-scale one. Our
runs did not give the -1.17 % at tt and -1.54 % at ss_hot that were filed with
the fault, with these charges or with 1, 10, 30, 60 and 100 % (+0.08 % at tt).

| corner | previous amplifier | now, plain SAR switch, schematic | now, bootstrapped SAR switch |
|---|---|---|---|
| tt | +0.18 % | +0.21 % | +0.47 % |
| ss_hot | -0.14 % | +0.30 % | +0.61 % |
| ss_cold | -0.13 % | -0.42 % | -0.01 % |
| ff_hot | +1.23 % | +0.18 % | +0.42 % |
| ff_cold | +0.63 % | -0.05 % | +0.32 % |

Each column is `signoff sim` of baseline_sci, with the three drawn blocks
extracted but for the middle one. The bench's SAR model samples out_sci
through a gate-bootstrapped switch now. The science baseline sits 25 mV
higher than the previous amplifier's at ss_cold (inl_sci's sampled reference,
0.350 V against 0.324 V), and there the plain NMOS no longer tracked the top
of the range (inl_sci 1.85 %). A SAR sampling up to 0.6 V at 1.08 V would
bootstrap its switch too. The sign-off run's figures are in the README.

## Cause
In science mode the output cascode carried no current. The push branch's fixed
0.2 mA sink was balanced by the push device alone, the right fold node took
what was left of the sinks' 30 uA, and the regulation amplifier held vreg near
0 V. In RST the science switch joins out to inp, and only that 0.2 mA pulled
the joined node and the 29 pF science load down until the regulation amplifier
had raised vreg from ground with its 10 uA, about 30 ns of the 38.5 ns of RST.
In the channel at tt the node fell at about 4 mV/ns and ended RST 5.5 mV under
its level (hand run against a run with no charge). Where on that slope RST
ended set the residual.

## Fix
Science mode opens 4 of the tail's 29 fingers, so the output cascode carries
0.2 mA and stays regulated, and the push branch's sink draws 0.3 mA in RST alone
(note on science-mode power). The push device is 30 um by 0.13 um where it was
100 um by 0.5 um, because with the output cascode in the signal path the pole
at xl sets the science margin.

At ss_cold the reset now pulls hard enough that vreg rises 0.26 V over its
level and takes about 50 ns to come back with the regulation amplifier's 10 uA,
into the release, which leaves the output 1.2 mV low after a half-scale charge
(hand run, schematic). 30 uA more in that amplifier in science mode did not
change the residual by more than 0.1 % at any corner, so we left it out.

## Attempts
The block bench runs the amplifier with its bias, buffer and slow reset on
phases from pulse sources through 50 Ohm. Figures against a run with no charge, schematic.

| change | pm_csa_sci at tt | residual |
|---|---|---|
| sink moved from out to the right fold node | 51.7 deg | 0.04 % at tt, block |
| tail opened in science, no sink | 65.4 deg | 0.36 % at tt, 1.71 % at ss_hot, channel |
| the same with 0.4 mA on the right fold node in RST | | 1.04 % at ss_hot, block |
| the same with 0.2, 0.3 or 0.4 mA on out in RST | 66.5 deg at 0.3 mA | 0.83, 0.14 and -1.72 % at ss_hot, block |

Without the sink in RST the reset at ss_hot was still settling when RST ended.
On the fold node a sink in RST changed the amplifier's offset in RST and left
the fold node 12 mV off in the charged run when RST ended. On out, 0.4 mA overshot.

A bootstrapped gate on the science switch was tried before the amplifier
revision and did not help, since the switch did not set the reset's speed.
