# Sequencer

The sequencer makes every phase of the channel from the 51.9 MHz bench clock.
It is SystemVerilog (`rtl/sequencer.sv`), synthesised by yosys to
sg13g2_stdcell, in two modules under a top `sequencer`. `sequencer_core`
holds the reset and mode synchronisers, the period counter and the decode
flops. `phase_driver` holds the last flop of every output and of every clock
gate's enable, the clock gates, the non-overlap generator and the output
buffers. The channel benches co-simulate the core in Icarus and run the
driver as the kit's standard-cell SPICE, so every edge, gap and drive that
reaches a switch comes from transistors (the design review, findings 7 and 24).

A four-bit period counter in the core steps through the sixteen periods of a
crossing. The core decodes each phase into a flop half a period ahead, on the
clock edge opposite to the one on which the driver takes the decode into its
own flop. So every signal from the core ends
at a D pin of the driver, and each output's clock-to-output delay is that of a
driver flop. The half-period phases come from clock gates whose enable changes
only while the gate's clock input holds it inactive. The integrate phases
come from a cross-coupled NOR pair. Each NOR takes the other phase back from
its output pin through two `sg13g2_dlygate4sd3_1` cells, so a phase rises only
after the other has fallen at the pins. Every output leaves through an
`sg13g2_buf_4`, since it drives switch gates of up to a few hundred fF.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | bench clock, T = 19.27 ns, 50 % duty |
| rst_n | in | asynchronous reset, active low, released through a two-flop synchroniser |
| mode_in | in | mode pin, synchronised and applied only at the start of period 0 |
| mode | out | latched mode, same polarity as `mode_in` |
| rst | out | CSA reset |
| ls | out | level-shift sample |
| release | out | slow-release steps |
| hold_off | out | reset gate grounded |
| phi1, phi2 | out | integrator phases, non-overlapping |
| irst | out | integrator reset |
| bypass | out | reference filter bypass after reset |
| bypass_amp | out | bypass of the charge amplifier's bias filters after reset |
| frame | out | crossing marker, high in period 0 |
| vdd, vss | supply | last two ports of the SPICE subcircuit |

## Timing

Period k = 0 to 15 starts at a rising clock edge. All outputs are active high.

| output | high during |
|---|---|
| rst | periods 0 and 1 |
| ls | period 0 and the first half of period 1 |
| release | the second half of each of periods 2 to 6 (five pulses) |
| hold_off | periods 7 to 15 |
| irst | from the falling edge in period 0 to the end of period 1 |
| phi1 | the first half of each of periods 8 to 15, less the gaps |
| phi2 | the second half of each of periods 8 to 15, less the gaps |
| mode | changes only at the start of period 0 |
| bypass | from reset to the start of period 15 of the second crossing |
| bypass_amp | from reset to the start of period 15 of the first crossing |
| frame | period 0 |

`ls` falls half a period before `rst`, so the level shift samples while the CSA
is still hard reset. The phi1 enable falls at the falling edge in period 15, so
no phi1 pulse can start when the integrate window closes at period 0.

A crossing takes the value that `mode_in` had at the rising edge starting
period 14 of the crossing before (two synchroniser flops, the core's mode latch
at the falling edge in period 15 and the driver's flop). A change of `mode_in`
after that edge acts one crossing later. `mode` is low in reset.

## Core and driver

The driver's flops take these signals from the core. Each leaves a core flop
on the opposite clock edge, half a period before the driver takes it.

| core output | core flop's edge | driver flop's edge | reaches |
|---|---|---|---|
| rst_next | falling | rising | rst, and the gates of ls and irst |
| release_next_n | falling | rising | enable of the release gate |
| hold_off_next | falling | rising | hold_off |
| phi2_next_n | falling | rising | enable of the phi2 NOR |
| frame_next | falling | rising | frame |
| mode_next | falling | rising | mode (the core's flop is the mode latch) |
| bypass_next | falling | rising | bypass |
| bypass_amp_next | falling | rising | bypass_amp |
| ls_keep_next | rising | falling | gate of ls |
| irst_next | rising | falling | gate of irst |
| phi1_next_n | rising | falling | enable of the phi1 NOR |

The driver's flops reset from `rst_n` itself, so every output takes its reset
level at once. The core's flops reset from its synchroniser, so while the core
is held they give the driver the same reset levels, and a driver flop that
leaves reset close to a clock edge takes the level that it already holds.

## Start rule

While `rst_n` is low every output is at a defined level at once: `rst`, `ls`
and `bypass` high, all others low. When `rst_n` rises, let E1 be the first
rising clock edge at least 1 ns later. Period 0 of the first crossing starts at
the second rising edge after E1 (E3), and `frame` rises there. The first
crossing's mode is `mode_in` at E1.

The 1 ns covers the recovery time of `sg13g2_dfrbpq_1` (at most 0.8 ns in the
slow Liberty, with slow edges). If `rst_n` rises closer to an edge than that, E1
is that edge or the next and the whole sequence moves by one period. The
synchroniser's second flop gives a metastable first flop a whole period to settle.

`bypass` falls at the rising edge that starts period 15 of the second
crossing, E3 plus 31 periods, so it spans at least 32 periods after `rst_n`
rises (the design review, finding 4). It falls in a hold period rather than
with the third crossing's reset, because the amplifier's bias filters would
otherwise keep that reset's kick (the note on the channel baseline).

`bypass_amp` falls a crossing earlier, at the rising edge that starts period
15 of the first crossing, E3 plus 15 periods. The amplifier's regulation loop
takes about a crossing to recover from the opening of its bias filters, and
crossing 2, the first that the channel benches judge, must not see it. The
references keep the longer bypass, since `v_rst` and `v_ls` settle through
their 4 us filters from where the bypass leaves them.

## Synthesis

`make sequencer` (recipe in `rtl/Makefile.inc`) runs `rtl/synth.tcl` in yosys
with the typical Liberty and keeps the hierarchy, so the core that the channel
decks co-simulate is the very netlist of the core inside the whole sequencer.
It writes `build/rtl/sequencer_synth.v` and its JSON form. `rtl/spice.py`
writes `build/rtl/sequencer.sp` with the subcircuits `sequencer_core`,
`phase_driver` and `sequencer`, each cell's pins in the order of the kit's
`sg13g2_stdcell.spice`. The delay cells and the platform's dont-use cells are
kept out of the mapping.

| module | cells | of which `sg13g2_dfrbpq_1` | area (um2) | transistors |
|---|---|---|---|---|
| sequencer_core | 56 | 21 | 1341 | 858 |
| phase_driver | 47 | 11 | 894 | 488 |
| sequencer | 103 | 32 | 2235 | 1346 |

The single-module sequencer before the split had 76 cells, 21 flops, 1608 um2
and 960 transistors. The split adds the eleven driver flops, whose decodes
the core still makes in flops of its own.

## Co-simulation in the channel decks

`rtl/cosim.py` writes, from the core's ports in the JSON netlist, the Verilog
wrapper `build/rtl/sequencer_core_cosim.v` and the subcircuit
`sequencer_cosim` in `build/rtl/sequencer_cosim.sp`, with the sequencer's
ports. The wrapper gives the core one input vector and one output vector, with
a `timescale` line, and the Makefile compiles it with the synthesised netlist
and the kit's cell models into `build/rtl/sequencer_core.vvp`. In
`sequencer_cosim` an adc bridge feeds `clk`, `rst_n` and `mode_in` to a
d_cosim instance (`simulation="ivlng"`), a dac bridge drives the eleven D pins
of `phase_driver`, and `phase_driver` runs as transistors on the sequencer's
supply. The bridges work at the corner's supply, `vdd`.

| element | setting | reason |
|---|---|---|
| adc bridge | threshold vdd/2 for both levels, 0.1 ns delay | one threshold leaves no unknown state between the levels |
| d_cosim | output delay 0.225 ns | the dac output crosses mid-supply 0.35 ns after the clock edge that moved the core, about a kit flop's clock-to-output delay, and half a period before the driver's flop takes it, so its setup and hold margins are both over 9 ns |
| dac bridge | 0 to vdd, 50 ps edges, vdd/2 for an unknown | a kit flop's edge into one D pin; with 0.2 ns edges the D pins' input inverters flipped after the ramp's end within one step, and a run stopped there (note on the co-simulated sequencer's stop at the dac bridge's edge) |
| core's input pins | 38.9 fF on clk, 20.4 fF on rst_n, 1.4 fF on mode_in | the pin capacitance of the core's cells in the typical Liberty, which the co-simulated core does not load |

The subcircuit names the compiled core by its whole path, written at build
time, so a deck finds it from any folder. `signoff sim` and `signoff run`
link that file into each run folder. ngspice lowers the case of the path, so
`rtl/cosim.py` refuses a build folder whose path is not in lower case.

`design/frontend.sp` instantiates `sequencer_cosim` unless the deck sets
`sequencer_transistors=1`, which takes the whole `sequencer`.
`benches/channel_common.sp` holds the default and a control block that keeps
the deck's own trtol (7 unless its options set another), since ngspice would
take trtol to 1 for the whole channel once it holds an XSPICE device. Icarus
runs the core only once in an ngspice process: after a `reset` ngspice reports
"This VVP simulation has already run and can not be reused" and the core's
ports go missing (hand run of a test deck).

| bench | sequencer | why |
|---|---|---|
| function, inl_cal, inl_sci, baseline_sci, weighting, ENC weighting run, mode change, over range | core co-simulated | the channel's speed |
| power | whole, as transistors | the co-simulated core draws no supply current (finding 25) |
| startup | core co-simulated | its ramped run is its only analysis, and v_rst's final level comes from a copy of the bias block on a steady supply; the dac bridge holds the final supply's levels through the ramp, as the bench's clock does, and until rst_n rises they reach only D pins of flops that rst_n holds in reset |
| seq_spice | whole, as transistors | every corner and the ranges, outside CI |

## Benches

| bench | command | what it checks |
|---|---|---|
| seq_bench | `benches/seq_bench.sh` | Icarus, on the RTL and then on the synthesised netlist with the kit's zero-delay cell models: every output in each half period against a reference model of the timing table, pulse widths, counts and order, phi1 and phi2 never both high, the mode latch over calibration, science, calibration, the lengths of both bypasses, three starts under the start rule, no X or Z after reset; failures and unknown outputs are the sums of both runs |
| seq_spice | `python3 benches/seq_spice.py` | ngspice, two crossings of `build/rtl/sequencer.sp` with the clock through 50 Ohm and 0.2 ns edges and 200 fF on each output: every half period, glitches, pulse counts, the start rule and the phi1/phi2 gaps |

The kit's cell models have zero delay, so the Icarus bench cannot see the gaps.
A fault that removes the NOR feedback passes there and fails in seq_spice.
The planted fault that drops the synchroniser's second stage is rebuilt into
the netlist (`build = "make sequencer"` in its `[[fault]]`), so both runs of
seq_bench see it.

## Results

### The sequencer alone

Transistor-level figures come from `benches/seq_spice.sp` on the synthesised
netlist as the kit's standard-cell SPICE (schematic, no wire loads), through
`benches/seq_spice.py --corner NAME`. Every half period of every output was
right at each corner, with no glitch and the start two edges after E1. The gap
is taken from one phase falling to the other rising, at mid-supply and at 10 %
of the supply.

| netlist | corner | gap at 50 % (ns) | gap at 10 % (ns) | shortest phi pulse (ns) | supply current (uA) |
|---|---|---|---|---|---|
| split, 1346 transistors | tt | 1.127 | 0.875 | 8.48 | 64.7 |
| single module, 960 transistors | tt | 1.13 | 0.875 | 8.48 | 50.7 |
| single module | ss_cold | 1.66 | 1.28 | 7.93 | 44.7 |
| single module | ss_hot | 1.76 | 1.36 | 7.83 | 44.7 |
| single module | ff_cold | 0.79 | 0.61 | 8.83 | 58.8 |

The split netlist has been run at tt only (435 s). The two gaps agree within
3 ps in every run, so the table gives the smaller. The supply current is the
mean over two crossings with 200 fF on each output, and the split adds 14 uA
to it at tt. In the channel the power bench (`signoff sim`, tt, three drawn
blocks extracted, the whole sequencer as transistors) reads 2.931 mW in calibration mode, with
53.1 uA in the sequencer.

The same seq_spice deck with `sequencer_cosim` in place of `sequencer` (hand
run at tt) put every output edge within 2.1 ps of the whole sequencer's, in
129 s against 440 s.

### The co-simulated core in the channel

These are hand runs of the function decks that `signoff sim` wrote (cal_cap,
slow_reset and csa_amp extracted, the shared bench's options, 1 ns print
step), once with `sequencer_transistors=1` and once with the core
co-simulated. Edges are taken at mid-supply on the block pins inside xfe over
crossing 3 (rst, ls, release, hold_off, phi1, phi2, irst and frame), between
the saved time points. The runs went two at a time on the shared machine at a
load of 3 to 4.5 on 8 cores, so their times compare with each other.

| corner | sequencer | out_fs_v (V) | residual_pct | smallest gap (ns) | wall time (s) |
|---|---|---|---|---|---|
| tt | transistors | 0.463069 | 0.201 | 1.0431 | 476 |
| tt | core co-simulated | 0.463352 | 0.316 | 1.0518 | 248 |
| ss_cold | transistors | 0.421593 | 1.962 | 1.5005 | 533 |
| ss_cold | core co-simulated | 0.421542 | 1.960 | 1.4966 | 255 |

| corner | largest edge difference (ps) | largest gap difference (ps) | out_fs_v difference |
|---|---|---|---|
| tt | 23.5 (phi1) | 24.6 (phi2 to phi1) | +0.061 % |
| ss_cold | 39.0 (phi1) | 38.2 (phi2 to phi1) | -0.012 % |

Every edge lies within 0.3 ns and every gap within 0.1 ns of the whole
sequencer's. At ss_cold out_fs_v agrees within 0.05 %; at tt it differs by
0.061 %, which is inside the deck's own spread with the print step. At
0.99 ns the whole sequencer gave 0.463162 V (+0.020 %), and at 1.01 ns the
co-simulated core gave 0.463010 V (-0.074 % from its 1 ns run, -0.013 % from
the whole sequencer's). The whole sequencer at 1.01 ns and the co-simulated
core at 0.99 ns stopped (the note on the co-simulated sequencer's stop at the
dac bridge's edge). The co-simulated core makes a function run 1.9 times
faster at tt and 2.1 times at ss_cold.

These comparisons ran with the bridge's first timing: the D pins moved a
quarter period after the core's edge, with 0.2 ns edges. Moved there, in the
middle of a quiet stretch where the simulator's steps are long, they stopped
channel runs (the note on the co-simulated sequencer's stop at the dac
bridge's edge), so they now move where a real flop's output would.
`signoff sim` itself ran the function deck with the co-simulated core at tt
(0.46335 V, gap 1.052 ns, 244 s) and at ss_cold (0.42154 V, baseline 1.96 %,
gap 1.497 ns, 290 s), the wall times with signoff's own steps.

### Icarus bench

The Icarus bench gives `failures = 0` and `unknown_outputs = 0` on the RTL and
on the synthesised netlist, over 16 crossings and three starts each. With the
planted fault applied to a copy and `make sequencer` run there, it gave 1064
failures on each (by hand).
