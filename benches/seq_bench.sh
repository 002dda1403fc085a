#!/usr/bin/env bash
# Icarus bench of the sequencer (rows seq_bench and seq_reset)
# Usage: benches/seq_bench.sh [--rtl | --netlist]
# By default the bench runs twice, on the RTL and on the synthesised netlist
# (build/rtl/sequencer_synth.v, whose sequencer_core the channel decks
# co-simulate) with the kit's zero-delay cell models, and failures and
# unknown_outputs are the sums of both runs.
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
labels="rtl netlist"
case "${1:-}" in
    "") ;;
    --rtl) labels=rtl ;;
    --netlist) labels=netlist ;;
    *) echo "usage: $0 [--rtl | --netlist]" >&2; exit 2 ;;
esac

run=$root/build/seq_bench
mkdir -p "$run"
status=0
failures=0
unknown=0

for label in $labels; do
    design=$root/rtl/sequencer.sv
    [ "$label" = netlist ] && design=$root/build/rtl/sequencer_synth.v
    if [ ! -f "$design" ]; then
        echo "seq_bench: $design missing" >&2
        exit 1
    fi

    # Compile
    # Icarus warns once for each ifnone path of the kit's specify blocks, which it
    # ignores; only those lines are dropped from the log.
    if ! iverilog -g2012 -s sequencer_tb -o "$run/$label.vvp" "$root/rtl/sequencer_tb.sv" "$design" \
            "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$run/$label.compile.log" 2>&1; then
        grep -v "ifnone with an edge-sensitive path" "$run/$label.compile.log" >&2
        echo "seq_bench: $label compile failed" >&2
        exit 1
    fi

    # Simulate
    if ! vvp -n "$run/$label.vvp" > "$run/$label.log" 2>&1; then
        tail -20 "$run/$label.log" >&2
        echo "seq_bench: $label simulation failed" >&2
        exit 1
    fi
    grep -E "^(FAIL|start:|further)" "$run/$label.log" | sed "s/^/$label: /"

    # Figures
    for figure in samples crossings_checked starts_checked bypass_periods bypass_amp_periods overlaps failures unknown_outputs; do
        line=$(grep -E "^$figure = -?[0-9]+$" "$run/$label.log" | tail -1)
        if [ -z "$line" ]; then
            echo "seq_bench: $label figure $figure missing" >&2
            status=1
            continue
        fi
        echo "${label}_$line"
        value=${line##* }
        [ "$figure" = failures ] && failures=$((failures + value))
        [ "$figure" = unknown_outputs ] && unknown=$((unknown + value))
    done
done

if [ $status -eq 0 ]; then
    echo "failures = $failures"
    echo "unknown_outputs = $unknown"
fi
exit $status
