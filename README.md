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
whole run that `.ci/run` makes, in one run of commit b5ba002 on a clean clone
with an empty HOME. That run ended SIGNOFF FAIL for the channel only because
function's ss_hot run stopped with a timestep too small, which its pending list
did not name. Both planted faults were caught, and cal_cap, slow_reset and
csa_amp ended SIGNOFF PASS. The run took 100 minutes. The list was corrected from that run's report afterwards
and has not been through a sign-off run since. The channel
simulates cal_cap, slow_reset and csa_amp extracted (capacitance only) and
every other block as its schematic; each drawn block's own configuration
simulates that block alone extracted. Other figures name their run.
Everything not met or not built is on `signoff/pending`, which CI prints.

| row | limit | figure | run |
|---|---|---|---|
| function_tt | 0.40 to 0.55 V | 0.464 V | sign-off, tt |
| function | 0.36 to 0.58 V | 0.421 V (ss_cold) to 0.518 V (ff_cold); the ss_hot run stops (unmet) | sign-off, five corners |
| function_mismatch | 0.36 to 0.58 V | 0.461 to 0.465 V in ten tt samples | sign-off |
| baseline_cal | at most 1 % | 0.26 % at tt, 1.98 % at ss_cold; the ss_hot run stops (unmet) | sign-off |
| startup | at most 3.0 us | 0.82 us at ff_cold, 1.12 us at tt and ff_hot, 3.28 us at ss_hot, not levelled out at ss_cold (unmet) | sign-off |
| baseline_cal_mismatch | at most 1 % | 0.07 to 0.61 % in ten tt samples | sign-off |
| baseline_sci | at most 1 % | 0.05 % at ss_hot, 0.13 % at tt, 0.83 % at ff_cold, 1.15 % at ff_hot; the ss_cold run stops (unmet) | sign-off |
| inl_cal | at most 0.5 % | 0.16 to 0.28 % at tt and ff, 0.68 % at ss_cold; the ss_hot run stops (unmet) | sign-off |
| inl_sci | at most 1 % | 0.42 to 0.61 % at four corners; the ss_cold run stops (unmet) | sign-off |
| enc_cal | at most 2000 e- | no figure: the bench refuses the weighting function at tt (it ends at 5.4 % of its peak) and ff_cold (7.3 %), and the three other runs stop (unmet) | sign-off; estimates in the note on ENC |

The other rows of that run are in its report and the pending list. In the
clean-clone run of 765a384 before it, power read 2.93 mW, pm_csa_cal 62.3 to
65.8 deg, pm_csa_sci 65.2 to 73.9 deg and pm_ota 57.8 to 65.1 deg, and
seq_bench and seq_reset were met.

The sequencer now gives the amplifier's bias filters their own bypass, opened
a crossing before the references'. The opening of those filters had left the
decks' reference crossing 3.4 mV low, and with it a crossing earlier
baseline_cal reads 0.26 % at tt where the run before read 0.97 to 1.85 % in
its samples. At the slow corners the amplifier's regulated output cascode
still keeps a memory of a full-scale crossing (note on the channel baseline).
Channel runs stop with a timestep too small on the supply node at clock edges
where many gates switch; the note on channel speed records the solver, method
and tolerance runs. The start-up bench now takes its settled values from the
ramped run itself (note on the start-up reference).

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
function at tt (one deck of 45 crossings). `make ranges` runs the block benches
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

The whole `.ci/run` on a clean clone of 765a384 took 103 minutes on 8 cores
with an empty HOME, against our aim of 30 and within CI's 120. Its longest runs were the ENC
bench (31 minutes at tt, 18 crossings) and the start-up bench (28 minutes at
tt). One crossing of the channel took about 2 minutes of one core under that
load (the function deck's four crossings in 499 s at tt). The decks that
compare crossings start at `tready`, the first crossing after the sequencer's
bypass, which costs each of them two crossings. The channel decks run at
`reltol=1e-3` under the trapezoidal rule, and the note on channel speed records
what the tolerance, the method and the solver cost.
