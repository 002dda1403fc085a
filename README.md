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
whole run that `.ci/run` makes, in one run on a clean clone with an empty HOME.
That run ended SIGNOFF FAIL, because the pending list it carried did not yet
name the rows that stopped or the science load fault, which the 8 pF
regulation capacitor no longer lets pm_csa_cal catch. The list now names them,
and no circuit, bench or configuration has changed since that run. The channel simulates cal_cap, slow_reset and csa_amp extracted
(capacitance only) and every other block as its schematic; each drawn block's
own configuration simulates that block alone extracted. Other figures name
their run. Everything not met or not built is on `signoff/pending`, which CI
prints.

| row | limit | figure | run |
|---|---|---|---|
| function_tt | 0.40 to 0.55 V | 0.465 V | sign-off, tt |
| function | 0.36 to 0.58 V | 0.423 V (ss_cold) to 0.520 V (ff_hot) | sign-off, five corners |
| function_mismatch | 0.36 to 0.58 V | 0.461 to 0.469 V in ten tt samples | sign-off |
| power | at most 3.0 mW | 2.93 mW (amplifier 1.58 mA, integrator 0.44, buffer 0.24, bias 0.13, sequencer 0.04) | sign-off, tt |
| pm_csa_cal | at least 55 deg | 62.3 (ff_cold) to 65.8 deg | sign-off, five corners |
| pm_csa_sci | at least 55 deg | 65.2 to 73.9 deg | sign-off, five corners |
| pm_ota | at least 55 deg | 57.8 (ss_cold) to 65.1 deg; 58.3 to 61.6 deg in ten tt samples | sign-off |
| baseline_cal | at most 1 % | 0.56 % at ff_cold, 1.93 to 2.76 % at ff_hot and ss; 0.97 to 1.85 % in ten tt samples; the tt run stops (unmet) | sign-off |
| baseline_sci | at most 1 % | 0.38 to 0.79 % at tt and ss, 1.33 % at ff_cold, 1.55 % at ff_hot (unmet) | sign-off |
| inl_cal | at most 0.5 % | 0.12 to 0.41 % at ff and ss_hot, 0.64 % at ss_cold; the tt run stops (unmet) | sign-off |
| inl_sci | at most 1 % | 0.50 to 0.54 % at ss and ff_cold; the tt and ff_hot runs stop (unmet) | sign-off |
| startup | at most 3.0 us | 1.12 us at ff_cold, 1.29 us at tt, 3.45 us (the end of the run) at ss and ff_hot (unmet) | sign-off |
| enc_cal | at most 2000 e- | no figure: the bench refuses the weighting function at tt and ss, whose reference crossing reads 2.6 to 4.3 mV low; one run stops, one misreads PHI1 (unmet) | sign-off; estimates in the note on ENC |
| seq_bench, seq_reset | 0 | 0 failures, 0 unknown outputs | sign-off |
| cal_cap, slow_reset | DRC, LVS, pm_csa_cal | clean, matched, 65.2 and 65.4 deg at least | sign-off of each block, extracted |
| csa_amp | DRC, LVS, pm_csa_cal | clean, matched, 62.5 deg at least | sign-off of the block, extracted |

The revised blocks were designed on their own benches (the notes under
doc/failures/ give those runs and what they left open). In the channel, the
calibration baseline after a full-scale crossing keeps a memory of that
crossing in the amplifier's regulated output cascode, which an 8 pF regulation
capacitor brought under 1 % at tt and ss_hot in hand runs but not at ss_cold,
and the slower regulation loop leaves the decks' reference crossing a few mV
low. That drags baseline_cal, the ENC bench and the INL at ss_cold. The note on
the channel baseline holds what we know. Some channel runs stop with a timestep
too small on the supply node at clock edges where many gates switch; the note
on channel speed records the solver, method and tolerance runs.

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

The whole `.ci/run` on a clean clone took 103 minutes on 8 cores with an empty
HOME, against our aim of 30 and within CI's 120. Its longest runs were the ENC
bench (31 minutes at tt, 18 crossings) and the start-up bench (28 minutes at
tt). One crossing of the channel took about 2 minutes of one core under that
load (the function deck's four crossings in 499 s at tt). The decks that
compare crossings start at `tready`, the first crossing after the sequencer's
bypass, which costs each of them two crossings. The channel decks run at
`reltol=1e-3` under the trapezoidal rule, and the note on channel speed records
what the tolerance, the method and the solver cost.
