#!/usr/bin/env bash
# Icarus bench of the sequencer (rows seq_bench and seq_reset)
# Usage: benches/seq_bench.sh [--netlist]
# --netlist runs the synthesised netlist (build/rtl/sequencer_synth.v) with the
# kit's zero-delay cell models instead of the RTL.
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
design=$root/rtl/sequencer.sv
label=rtl
if [ "${1:-}" = "--netlist" ]; then
    design=$root/build/rtl/sequencer_synth.v
    label=netlist
elif [ $# -gt 0 ]; then
    echo "usage: $0 [--netlist]" >&2
    exit 2
fi
[ -f "$design" ] || { echo "seq_bench: $design missing" >&2; exit 1; }

run=$root/build/seq_bench
mkdir -p "$run"

# Compile
# Icarus warns once for each ifnone path of the kit's specify blocks, which it
# ignores; only those lines are dropped from the log.
if ! iverilog -g2012 -o "$run/$label.vvp" "$root/rtl/sequencer_tb.sv" "$design" \
        "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$run/$label.compile.log" 2>&1; then
    grep -v "ifnone with an edge-sensitive path" "$run/$label.compile.log" >&2
    echo "seq_bench: compile failed" >&2
    exit 1
fi

# Simulate
if ! vvp -n "$run/$label.vvp" > "$run/$label.log" 2>&1; then
    tail -20 "$run/$label.log" >&2
    echo "seq_bench: simulation failed" >&2
    exit 1
fi
grep -E "^(FAIL|start:|further)" "$run/$label.log"

# Figures
status=0
for figure in samples crossings_checked starts_checked bypass_periods bypass_amp_periods overlaps failures unknown_outputs; do
    line=$(grep -E "^$figure = -?[0-9]+$" "$run/$label.log" | tail -1)
    if [ -z "$line" ]; then
        echo "seq_bench: figure $figure missing" >&2
        status=1
    else
        echo "$line"
    fi
done
exit $status
