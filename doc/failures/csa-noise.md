# Charge amplifier noise above 2.2 nV/rtHz

## What we saw
The plan asks for at most 2.2 nV/rtHz at 10 MHz from the amplifier alone at tt.
With 1.40 mA in the input pair the amplifier gives 2.75 nV/rtHz at 10 MHz and
3.94 nV/rtHz at 1 MHz (csa_noise bench, tt, schematic), and 3.23 and 4.74 nV/rtHz
at ss_hot. The first build's amplifier gave 5.56 and 7.42 nV/rtHz in the same
circuit at tt.

## Cause
The input pair and its folding sinks alone come to about 2.5 nV/rtHz. Each
device of the pair gives 1.50 nV/rtHz at 10 MHz in the amplifier, where a
single-device run with its gate held by a source gives 1.40. The difference is
the pair's induced gate noise, which the kit's model carries and which flows
into the 20 pF at the input and the 20 pF on v_rst. Each sink gives 0.85 to
0.97 nV/rtHz. A sink at 0.74 mA with 0.2 V on its drain shows 8 to 10 pA/rtHz
whatever its size: narrower, longer or in triode, the channel conductance that
sets its noise stays the same (single-device runs of 30 to 480 um by 1 to 4 um,
tt). The plan's estimate of 2.2 nV/rtHz counted neither effect.

The first build's excess came from elsewhere, and that part is gone:

| source | first build, 10 MHz | now, 10 MHz | change |
|---|---|---|---|
| regulation amplifier (four devices) | 3.5 nV/rtHz | 0.39 nV/rtHz | 8 um by 1 um inputs, 2 um by 4 um loads, 4 pF on its output |
| bias devices inside the amplifier (xpb, xpc, xnc, xpn, xnb) | 1.1 nV/rtHz | 0.46 nV/rtHz | PMOS gates and the left cascode's gate behind 220 kOhm and 2.4 pF, sink gates behind 26 kOhm and 11 pF |
| the bias block (its 10 uA mirror, v_rst) | 0.73 nV/rtHz | 0.11 nV/rtHz | the same filters |

The largest contributions now are tabled in the note on ENC.

## Attempts
| change | 10 MHz, tt | note |
|---|---|---|
| pair 900 um by 0.4 um (gm/Id 16.8, 1.9 pF) | 2.82 nV/rtHz | the plan's sizing |
| pair 800 um by 0.3 um (gm/Id 17.6, 1.15 pF) | 2.75 nV/rtHz | kept: less noise and less input capacitance |
| pair 1000 um by 0.3 um (gm/Id 18.7) | 2.60 nV/rtHz | outside gm/Id 15 to 17 |
| mirror 20 um by 2 um instead of 40 um by 1 um | 2.79 nV/rtHz, was 2.82 | lower mirror pole, not kept |
| regulation inputs 20 um by 2 um | 2.76 nV/rtHz | no gain |
| regulation capacitor 1 pF or 0.34 pF | 2.89 or 3.01 nV/rtHz | the regulation amplifier comes back |

All are csa_noise runs at tt on the schematic. More current in the pair is what
remains: the noise falls as the square root of it, so 2.2 nV/rtHz needs about
2.2 mA, which the power budget does not hold.

## Fix
Not met. The amplifier stays at 1.49 mA with 2.75 nV/rtHz at 10 MHz, and the
ENC bench shows what that costs against the specification's 2000 e-. The
smaller mirror of the note on the calibration margin gives
2.71 nV/rtHz (csa_noise, tt, schematic).
