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

The figures below come from `signoff run` on each configuration, the whole run
that `.ci/run` makes, on a clean clone of 89cc7a7 with an empty HOME. The
revision after it changed comments and documents alone. The channel simulates
cal_cap, slow_reset and csa_amp as their merged extracted netlists (capacitance
only) and every other block as its schematic, with the sequencer's core
co-simulated in Icarus and its phase driver as transistors. Each drawn block's
own configuration simulates that block alone extracted. The channel's run ended
SIGNOFF OPEN, since everything that failed is on `signoff/pending`; cal_cap,
slow_reset and csa_amp ended SIGNOFF PASS, and both planted faults of the
channel were caught. The start-up run at ss_cold gave no figure (its output
common mode had not levelled out by the end of the run).

| row | limit | worst | where | least | status |
|---|---|---|---|---|---|
| function_tt | 0.40 to 0.55 V | 0.4643 V | tt | | met |
| function | 0.36 to 0.58 V | 0.5193 V | ff_cold | 0.4223 V | met |
| function_mismatch | 0.36 to 0.58 V | 0.4443 V | tt sample 3 | | met |
| startup | at most 3.0 us | 3.28 us | ss_hot | 0.98 us | missed, pending |
| enc_cal | at most 2000 e- | 2449 e- | ss_hot | 1856 e- | missed, pending |
| inl_cal | at most 0.5 % | 0.493 % | ss_cold | 0.133 % | met |
| inl_sci | at most 1 % | 0.659 % | ff_cold | 0.095 % | met |
| baseline_cal | at most 1 % | 1.50 % | ss_cold | 0.10 % | missed, pending |
| baseline_cal_mismatch | at most 1 % | 1.89 % | tt sample 3 | 0.02 % | missed, pending |
| baseline_sci | at most 1 % | 0.612 % | ss_hot | 0.007 % | met |
| pm_csa_cal | at least 55 deg | 64.2 deg | ff_cold | | met |
| pm_csa_sci | at least 55 deg | 63.7 deg | ff_cold | | met |
| pm_ota | at least 55 deg | 57.7 deg | ss_cold | | met |
| pm_ota_mismatch | at least 55 deg | 58.8 deg | tt sample 9 | | met |
| power | at most 3.0 mW | 2.854 mW, calibration mode (science mode 2.832 mW) | tt | | met |
| seq_bench, seq_reset | 0 | 0 | | | met |
| model_peak, seq_setup_slack, seq_hold_slack, seq_route | | | | | not built, pending |

All figures are the channel's with the three drawn blocks extracted, and ENC
is an estimate. Everything not met or not built is on `signoff/pending`, which
CI prints.

The ENC estimate now counts the OTA's own noise, which the integrator samples
at the end of each PHI2 and which the output carries at the read instant. That
term alone is 738 to 894 e-, against the plan's 250, and it puts the estimate
over the specification's 2000 e- at tt (note on ENC).

The weighting function at tt (`make weighting`, 42 impulses of 4 fC with empty
crossings 2, 5, 25 and 47, every block as its schematic, 37 minutes) is below.
It was run on the revision before the co-simulated core and the integrator's
start, and not again since.

![Weighting function at tt](doc/weighting_tt.png)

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

The start-up figures hold for the power-up sequence of the start-up bench:
the supply ramps from 0 to its level in 1 us with the clock running, and
rst_n is held low until the supply reaches 90 %. From a supply that comes up
in 20 ns, with rst_n rising 0.1 us later, the amplifier's input takes longer to
reach v_rst and the calibration output longer to settle, so the start-up row
fails at tt as well as at the slow corners.

While designing, `make sim BENCH=function CORNER=tt` runs one bench at one
corner, `make layout` draws the core into build/layout, and `make
release-bench` prints the reset switch's resistance in each release period.

Runs too long for CI are make targets. `make weighting` runs the weighting
function at tt (one deck of 48 crossings). `make ranges` runs the block benches
at the crossings that the specification's ranges allow beyond the corners,
and `make mode-change` runs the mode-change and over-range decks at tt and
ss_cold. Both write their tables to doc/runs/.

## Layout of the repository

| folder | content |
|---|---|
| design/ | one block a file as a SPICE subcircuit; the parents csa.sp, integrator.sp and frontend.sp hold no devices, only the estimated wire loads of the nets between blocks |
| layout/ | the klayout.db script that draws cal_cap, slow_reset and csa_amp, and the script that merges the parallel fingers of their extracted netlists |
| rtl/ | the sequencer in SystemVerilog, its bench, its synthesis to kit cells, and the scripts that write it as SPICE and as the co-simulated core |
| benches/ | ngspice decks and the commands that measure the rows |
| ottava/ | the measurement package: rawfiles, weighting function, ENC, INL |
| tests/ | its tests, with inputs written here in cases/ and planted faults in faults/ |
| signoff/ | the configurations, the copies of the locked limits and the pending list |
| doc/ | the design review table, the sequencer, a note for each design failure, and the plots |

## Simulation time

The whole `.ci/run` on a clean clone of 89cc7a7 took 64 minutes on 8 cores with
an empty HOME, against the specification's aim of 30 and our budget of 45, so
it stands on the pending list. Under the full load each ENC weighting run took
18 to 20 minutes, the science baseline bench, which runs its deck twice, about
14 minutes a corner, and the power bench, the last row, ran alone for its last
8 minutes. The channel decks co-simulate
the sequencer's core and simulate the drawn blocks' merged netlists, which made
a function run about 2.4 times cheaper in hand runs at tt (note on channel
speed, with each bench's time). The decks that compare crossings start at
`tready`, the first crossing after the references' bypass, which costs each of
them two crossings. The power bench keeps the whole sequencer as transistors,
since the co-simulated core draws no supply current.
