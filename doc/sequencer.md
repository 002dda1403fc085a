# Sequencer

The sequencer makes every phase of the channel from the 51.9 MHz bench clock.
It is SystemVerilog (`rtl/sequencer.sv`), synthesised by yosys to
sg13g2_stdcell, and the channel benches simulate it as the kit's standard-cell
SPICE, so its real delays make the non-overlap gaps (the design review, finding 7).

A four-bit period counter steps through the sixteen periods of a crossing.
Flops decode the next period, so each phase leaves either a flop or a clock gate
whose enable changes only while the gate's clock input holds it inactive. The
integrate phases come from a cross-coupled NOR pair. Each NOR takes the other
phase back from its output pin through two `sg13g2_dlygate4sd3_1` cells, so a
phase rises only after the other has fallen at the pins. Every output leaves
through an `sg13g2_buf_4`, since it drives switch gates of up to a few hundred fF.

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
period 14 of the crossing before (two synchroniser flops and the latch). A
change of `mode_in` after that edge acts one crossing later. `mode` is low in
reset.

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
with the typical Liberty, writes `build/rtl/sequencer_synth.v` and its JSON
form, and `rtl/spice.py` writes `build/rtl/sequencer.sp` with each cell's pins
in the order of the kit's `sg13g2_stdcell.spice`. The delay cells and the
platform's dont-use cells are kept out of the mapping. The result is 72 cells,
1513 um2, of which 20 are `sg13g2_dfrbpq_1`.

## Benches

| bench | command | what it checks |
|---|---|---|
| seq_bench | `benches/seq_bench.sh` | Icarus, RTL with the kit's cell models: every output in each half period against a reference model of the timing table, pulse widths, counts and order, phi1 and phi2 never both high, the mode latch over calibration, science, calibration, the lengths of both bypasses, three starts under the start rule, no X or Z after reset |
| seq_bench on the netlist | `benches/seq_bench.sh --netlist` | the same on the synthesised netlist (zero-delay cell models) |
| seq_spice | `python3 benches/seq_spice.py` | ngspice, two crossings of `build/rtl/sequencer.sp` with the clock through 50 Ohm and 0.2 ns edges and 200 fF on each output: every half period, glitches, pulse counts, the start rule and the phi1/phi2 gaps |

The kit's cell models have zero delay, so the Icarus bench cannot see the gaps.
A fault that removes the NOR feedback passes there and fails in seq_spice.

## Results

Transistor-level figures come from `benches/seq_spice.sp` on the synthesised
netlist as the kit's standard-cell SPICE (schematic, no wire loads), through
`benches/seq_spice.py --corner NAME`. Every half period of every output was
right at each corner, with no glitch and the start two edges after E1. The gap
is taken from one phase falling to the other rising, at mid-supply and at 10 %
of the supply.

| corner | gap at 50 % (ns) | gap at 10 % (ns) | shortest phi pulse (ns) | supply current (uA) |
|---|---|---|---|---|
| tt | 1.13 | 0.875 | 8.48 | 50.7 |
| ss_cold | 1.66 | 1.28 | 7.93 | 44.7 |
| ss_hot | 1.76 | 1.36 | 7.83 | 44.7 |
| ff_cold | 0.79 | 0.61 | 8.83 | 58.8 |

The two gaps (phi1 to phi2 and phi2 to phi1) agree within 3 ps at every corner,
so the table gives the smaller. The supply current is the mean over two
crossings with 200 fF on each output. One run of two crossings takes about four
to five minutes of one thread.

The Icarus bench gives `failures = 0` and `unknown_outputs = 0` on the RTL and
on the synthesised netlist, over 16 crossings and three starts.
