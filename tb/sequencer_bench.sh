#!/usr/bin/env bash
# ==============================================================================
# sequencer_bench.sh   Sequencer bench around the model, and the reset test
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Model parameters from this corner's block simulations
# ------------------------------------------------------------------------------

# A fault planted in a leaf must move the model that the testbench checks, so
# the parameters are simulated here and never taken from another bench.
bash "$root/model/model_params.sh" "$work/model" > "$work/model_params.log" 2>&1 || {
    tail -n 20 "$work/model_params.log"
    echo "model_params.sh failed, see $work/model_params.log"
    exit 1
}
params=$work/model/model_params.txt
[ -s "$params" ] || { echo "model_params.sh wrote no $params"; exit 1; }

# ------------------------------------------------------------------------------
# Testbench in Icarus
# ------------------------------------------------------------------------------

iverilog -g2012 -o "$work/bench.vvp" "$root/rtl/bba_sequencer.sv" "$root/model/bosbeatamp_model.sv" \
    "$root/tb/bba_sequencer_tb.sv" > "$work/bench_build.log" 2>&1 || {
    cat "$work/bench_build.log"
    echo "testbench did not compile"
    exit 1
}
vvp -n "$work/bench.vvp" +model_params="$params" +model_seed=1 > "$work/bench.log" 2>&1 || {
    tail -n 20 "$work/bench.log"
    echo "testbench stopped with an error"
    exit 1
}

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/bench.log")
[ -n "$failures" ] || { echo "no failures line from the testbench"; exit 1; }
grep -q '^wakeups = [1-9]' "$work/bench.log" || { echo "the testbench checked no wake-up"; exit 1; }

# Failures first, at most 40 of them
grep '^FAIL' "$work/bench.log" | head -n 40 || true

# A gain that could not be measured is printed as inf or nan and is already
# among the failures
number='-?[0-9]+(\.[0-9]+)?'
for name in wakeups ready_earliest_ns ready_latest_ns gain_00_db gain_01_db gain_10_db gain_11_db; do
    line=$(grep "^$name = " "$work/bench.log") || { echo "no $name line from the testbench"; exit 1; }
    if [[ $line =~ ^$name\ =\ $number$ ]]; then
        echo "$line"
    elif [ "$failures" -gt 0 ]; then
        echo "$name not measured: ${line#*= }"
    else
        echo "unparsed line from the testbench: $line"
        exit 1
    fi
done

# ------------------------------------------------------------------------------
# Reset test, RTL and Yosys netlist
# ------------------------------------------------------------------------------

SIGNOFF_DIR=$work/reset bash "$root/tb/sequencer_reset.sh" > "$work/reset.log" 2>&1 || {
    cat "$work/reset.log"
    echo "reset test failed to run"
    exit 1
}
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
[ -n "$unknown" ] || { echo "no unknown_outputs line from the reset test"; exit 1; }

echo "failures = $failures"
echo "unknown_outputs = $unknown"
