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

Every figure below comes from the schematic (no block is drawn yet). The sign-off
figures are from `signoff run signoff/ottava.toml`, the whole run that CI makes,
at the corners its rows name; the others name their run. Everything not met or
not built is on `signoff/pending`, which CI prints.

| row | limit | figure | run |
|---|---|---|---|
| function_tt | 0.40 to 0.55 V | 0.475 V | sign-off, tt |
| function | 0.36 to 0.58 V | 0.473 to 0.476 V in nine tt mismatch samples (one stopped); 0.409 to 0.532 V over the five corners | sign-off; `signoff sim signoff/ottava.toml function --corner NAME --samples 0` with 100 pF of supply decoupling |
| non-overlap gap | | 0.97 ns at tt, 0.69 ns at ff_cold | the same hand runs, `gap_ns` |
| power | at most 3.0 mW | 2.71 mW | sign-off, tt |
| pm_csa_cal | at least 55 deg | 61.0 deg (ss_cold) to 65.6 deg | sign-off, five corners |
| pm_csa_sci | at least 55 deg | 56.7 deg (ff_cold) to 66.8 deg | sign-off, five corners |
| pm_ota | at least 55 deg | 66.0 to 72.9 deg | sign-off, tt and ten mismatch samples |
| baseline_cal | at most 1 % | 0.08 to 0.12 % in nine tt mismatch samples (one stopped) | sign-off |
| inl_cal | at most 0.5 % | 0.15 % at tt, 1.05 % at ss_cold (unmet) | sign-off |
| inl_sci | at most 1 % | 0.08 % at tt, 2.09 % at ss_cold (unmet) | sign-off |
| baseline_sci | at most 1 % | 0.13 % at tt, 2.63 % at ss_cold (unmet) | sign-off |
| startup | at most 3.0 us | 0.68 us at ff_hot, 3.28 us at ss_cold and ss_hot (unmet) | sign-off |
| enc_cal | at most 2000 e- | 3629 e- at tt (unmet, an estimate) | sign-off |
| seq_bench, seq_reset | 0 | 0 failures, 0 unknown outputs | sign-off |

Some long runs stop with a timestep too small on the supply node; the pending
list names each one.

The weighting function at tt rises over 2.0 clock periods and falls over 6.3,
with its flat top from period 6.3 to 7.6, where every bench places its charge
(`make weighting`, 42 impulses of 4 fC).

![Weighting function at tt](doc/weighting_tt.png)

## Use

The project needs `signoff`, the sign-off tool of this machine image, as well as
ngspice, yosys, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list.

On a fresh machine, as root, the channel's sign-off is

    make setup signoff

and its tests (the measurement package's pytest suite and the sequencer's
Icarus bench) are

    make setup test

While designing, `make sim BENCH=function CORNER=tt` runs one bench at one
corner, and `make release-bench` prints the reset switch's resistance in each
release period.

## Layout of the repository

| folder | content |
|---|---|
| design/ | one block a file as a SPICE subcircuit; the parents csa.sp, integrator.sp and frontend.sp hold no devices |
| rtl/ | the sequencer in SystemVerilog, its bench and its synthesis to kit cells |
| benches/ | ngspice decks and the commands that measure the rows |
| ottava/ | the measurement package: rawfiles, weighting function, ENC, INL |
| tests/ | its tests, with inputs written here in cases/ and planted faults in faults/ |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | the design review table, the sequencer, a note for each design failure, and the plots |

## Simulation time

One crossing of the whole channel, with the sequencer as the kit's
standard-cell SPICE, takes about 55 s of one core at tt (three crossings of the
function deck in 2 minutes 44 seconds, one thread). The plan's estimate of 500
crossings for all rows, corners and samples would take about 8 hours of one
core, so the sweeps in CI are short (consecutive crossings in one deck, few
points), and longer sweeps are make targets. The whole CI run, set-up, tests
and sign-off, took 31 minutes on 8 cores in the first run of `.ci/run` on a
clean clone and 38 minutes in the second, after the supply decoupling grew from
100 pF to 1 nF (291 core-minutes).
