# ottava-reset

ottava-reset is one channel of a calorimeter front end on IHP SG13G2 at 1.2 V,
built from the kit's sg13_lv devices. A charge amplifier with a slow reset
integrates the detector charge on 1.6 pF (calibration) or 72 pF (science). In
calibration mode a source-follower buffer drives a fully differential
switched-capacitor integrator that sums the amplifier's output over eight clock
periods, so the channel weights each bunch crossing with a quasi-triangular
function. A synthesised sequencer makes every phase from a 51.9 MHz clock. The
design carries the published 1.8 V BeamCal front end (Abusleme, Dragone and
Haller, "BeamCal front-end electronics: design and simulation") to 1.2 V. The
limits are the specification's.

```
             mode (latched)               rst, ls        phi1/phi2, irst
              |                              |                  |
 det 20p  +---+-- cal_cap 1.6p ---+    +-----+-----+    +-------+--------+
 charge ->|    sci_fb 70.4p ------+    | level     |    | int_sc  Cs 300f|--> out_cal_p
   inp ---+--[csa_amp]---- out_sci --->| shift and |--->| Cf 1.2p        |--> out_cal_n
          |  slow_reset across Cf      | buffer    |buf | int_ota + CMFB |    (1 pF each)
          +----------------------------+-----------+    +----------------+
               out_sci (1 pF SAR)                           v_refi --^
 ibias 10 uA --> [bias] --> v_rst, v_ls, v_refi, v_icm, v_cm    clk --> [sequencer] --> phases
```

## Results

The sign-off figures below come from `signoff run` on each configuration, the
whole run that `.ci/run` makes, in its first run on a clean clone with an empty
HOME. The channel simulates cal_cap, slow_reset and csa_amp extracted
(capacitance only) and every other block as its schematic; each drawn block's
own configuration simulates that block alone extracted. Other figures name
their run. Everything not met or not built is on `signoff/pending`, which CI
prints.

| row | limit | figure | run |
|---|---|---|---|
| function_tt | 0.40 to 0.55 V | 0.474 V | sign-off, tt |
| function | 0.36 to 0.58 V | 0.426 to 0.490 V at four corners; the ff_cold run stops with a timestep too small (unmet), and reads 0.514 V by hand with the sparse solver | sign-off; hand run of its deck |
| function_mismatch | 0.36 to 0.58 V | 0.468 to 0.476 V in ten tt samples | sign-off |
| power | at most 3.0 mW | 2.99 mW (amplifier 1.52 mA, integrator 0.55, buffer 0.24, bias 0.13, sequencer 0.04) | sign-off, tt |
| pm_csa_cal | at least 55 deg | 54.2 deg at tt and 54.3 at ff_cold, 56.8 to 57.7 elsewhere (unmet) | sign-off |
| pm_csa_sci | at least 55 deg | 59.7 to 72.4 deg | sign-off, five corners |
| pm_ota | at least 55 deg | 57.8 (ss_cold) to 65.1 deg; 56.9 to 61.6 deg in ten tt samples | sign-off |
| baseline_cal | at most 1 % | 2.55 % at tt, 4.1 to 4.7 % at ss; 1.9 to 3.6 % in ten tt samples; ff_cold and ff_hot stop (unmet) | sign-off |
| baseline_sci | at most 1 % | 0.44 % at tt, 0.45 % at ss_hot, 1.54 % at ff_cold, 2.03 % at ff_hot; ss_cold finds no operating point (unmet) | sign-off |
| inl_cal | at most 0.5 % | 0.76 % at tt, 1.41 % at ss_hot, 1.73 % at ff_cold; two corners stop (unmet) | sign-off |
| inl_sci | at most 1 % | 0.85 % at tt, 0.94 % at ss_hot; three corners stop (unmet) | sign-off |
| startup | at most 3.0 us | 3.28 us at ff_cold, 3.45 us at tt and ss_cold; two corners stop (unmet) | sign-off |
| enc_cal | at most 2000 e- | no figure: the bench refuses a weighting function that ends at 23.9 % of its peak (tt); 2435 e- at tt and 3420 e- at ss_hot before the bias and integrator revision (unmet, estimates) | sign-off; hand runs in the note on ENC |
| seq_bench, seq_reset | 0 | 0 failures, 0 unknown outputs | sign-off |
| cal_cap, slow_reset | DRC, LVS, pm_csa_cal | clean, matched, 56.2 and 56.4 deg at least | sign-off of each block, extracted |
| csa_amp | DRC, LVS, pm_csa_cal | clean, matched, 54.4 deg at tt (unmet) | sign-off of the block, extracted |

The revised blocks were designed on their own benches (the notes under
doc/failures/ give those runs and what they left open), but in the channel the calibration baseline after a
full-scale crossing lost its 0.1 % of the first build, and with it the
weighting function's tail, the ENC bench and the INL. The note on the channel
baseline holds what we know. Some channel runs stop with a timestep too small
on the supply node, mostly at the fast corners; the note on channel speed
records the solver and method runs.

The weighting function of the first build at tt (`make weighting`, 42
impulses of 4 fC, schematic) is below; it has not been rerun on the revised
blocks.

![Weighting function at tt, first build](doc/weighting_tt.png)

The three drawn blocks (`make layout-pictures`):

![cal_cap](doc/layout_cal_cap.png) ![slow_reset](doc/layout_slow_reset.png) ![csa_amp](doc/layout_csa_amp.png)

## Use

The project needs `signoff`, the sign-off tool of this machine image, as well as
ngspice, yosys, Icarus Verilog, KLayout's Python module, Magic, netgen and the
IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that all that failed is on the pending list.

On a fresh machine, as root, the sign-off of the channel and of the three drawn
blocks is

    make setup signoff

and the tests (the measurement package's pytest suite and the sequencer's
Icarus bench) are

    make setup test

While designing, `make sim BENCH=function CORNER=tt` runs one bench at one
corner, `make layout` draws the core into build/layout, and `make
release-bench` prints the reset switch's resistance in each release period.

Runs too long for CI are make targets. `make weighting` runs the weighting
function at tt (one deck of 44 crossings). `make ranges` runs the block benches
at the crossings that the specification's ranges allow beyond the corners,
and `make mode-change` runs the mode-change and over-range decks at tt and
ss_cold. Both write their tables to doc/runs/.

## Layout of the repository

| folder | content |
|---|---|
| design/ | one block a file as a SPICE subcircuit; the parents csa.sp, integrator.sp and frontend.sp hold no devices, only the estimated wire loads of the nets between blocks |
| layout/ | the klayout.db script that draws cal_cap, slow_reset and csa_amp |
| rtl/ | the sequencer in SystemVerilog, its bench and its synthesis to kit cells |
| benches/ | ngspice decks and the commands that measure the rows |
| ottava/ | the measurement package: rawfiles, weighting function, ENC, INL |
| tests/ | its tests, with inputs written here in cases/ and planted faults in faults/ |
| signoff/ | the configurations, the copies of the locked limits and the pending list |
| doc/ | the design review table, the sequencer, a note for each design failure, and the plots |

## Simulation time

The whole `.ci/run` on a clean clone took 85 minutes on 8 cores, against our
aim of 30, with up to eight more hand runs beside it for part of that time. Its
longest runs were the ENC bench (38 minutes at tt, 17 crossings) and the
start-up bench (31 minutes at tt). Under that load one crossing of the channel
took about 2.2 minutes of one core (the function deck's two crossings in 271 s
at tt); on a lightly loaded machine the function deck of a trial merge took 183 s. The channel decks run at
`reltol=1e-3` under the trapezoidal rule; the note on channel speed records
what the tolerance, the method and the solver cost, and why the decks take
crossing 0 as their reference.
