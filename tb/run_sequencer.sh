#!/bin/sh
# The sequencer's Icarus benches: the self-checking bench around the channel model and the
# reset test. Compiles both into OUT, runs them, and prints their figures:
#   failures = N          (tb/raikol_sequencer_tb.sv)
#   unknown_outputs = N   (tb/raikol_sequencer_reset_tb.sv)
# Exits non-zero if a compilation or a run fails or a figure line is missing; the figures'
# values are judged by the specification's rows, not here.
#
# Usage: tb/run_sequencer.sh [OUT]
#   OUT, relative to the project's root, defaults to $SIGNOFF_DIR.
#   RAIKOL_MODEL names the model source (default model/raikol_model.sv), IVERILOG and VVP
#   the tools (default iverilog and vvp).
set -eu

cd "$(dirname "$0")/.."

out=${1:-${SIGNOFF_DIR:-}}
model=${RAIKOL_MODEL:-model/raikol_model.sv}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}

die() {
    echo "run_sequencer: $*" >&2
    exit 1
}

[ -n "$out" ] || die "no output folder: give one or set SIGNOFF_DIR"
for tool in "$iverilog" "$vvp"; do
    command -v "$tool" >/dev/null 2>&1 || die "missing tool: $tool"
done
for source in rtl/raikol_sequencer.sv "$model" tb/raikol_sequencer_tb.sv \
    tb/raikol_sequencer_reset_tb.sv; do
    [ -f "$source" ] || die "missing source: $source"
done
mkdir -p "$out"

"$iverilog" -g2012 -o "$out/sequencer_tb.vvp" -s raikol_sequencer_tb \
    rtl/raikol_sequencer.sv "$model" tb/raikol_sequencer_tb.sv ||
    die "the sequencer bench does not compile"
"$iverilog" -g2012 -o "$out/sequencer_reset_tb.vvp" -s raikol_sequencer_reset_tb \
    rtl/raikol_sequencer.sv tb/raikol_sequencer_reset_tb.sv ||
    die "the reset test does not compile"

# run one bench; print its log, then its one figure line. The log's other lines are printed
# with '=' turned to ':', so that none of them (the model's own messages among them) reads as
# a figure.
run() {
    bench=$1
    figure=$2
    if ! "$vvp" -n "$out/$bench.vvp" >"$out/$bench.log" 2>&1; then
        cat "$out/$bench.log"
        die "$bench failed to run"
    fi
    grep -v "^$figure = " "$out/$bench.log" | tr '=' ':' || true
    lines=$(grep -c "^$figure = " "$out/$bench.log" || true)
    [ "$lines" = 1 ] || die "$bench printed $lines lines of $figure, not one"
    line=$(grep "^$figure = " "$out/$bench.log")
    echo "$line" | grep -Eq "^$figure = [0-9]+\$" || die "$bench printed an unreadable figure: $line"
    figures="$figures$line
"
}

figures=""
run sequencer_tb failures
run sequencer_reset_tb unknown_outputs
printf '%s' "$figures"
