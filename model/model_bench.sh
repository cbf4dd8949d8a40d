#!/usr/bin/env bash
# ==============================================================================
# model_bench.sh   Model against transistors, 1 MHz gain at 30 dB
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# ------------------------------------------------------------------------------
# Parameters from the block simulations at this corner
# ------------------------------------------------------------------------------

if ! bash "$root/model/model_params.sh" "$dir/params" > "$dir/model_params.log" 2>&1; then
    cat "$dir/model_params.log" >&2
    echo "model_bench.sh: the block simulations failed" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Transistor reference: .ac of the held core
# ------------------------------------------------------------------------------

source "$root/model/run_deck.sh"
run_deck core_ac "$dir"
core_db=$(sed -n 's/^core_gain_db = \([-+0-9.eE]*\)$/\1/p' "$dir/core_ac.log" | tail -n 1)
if [[ -z $core_db ]]; then
    echo "model_bench.sh: no core gain in $dir/core_ac.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Model in Icarus, woken by the sequencer, 1 MHz tone of 1 mV peak
# ------------------------------------------------------------------------------

iverilog -g2012 -o "$dir/model_bench.vvp" \
    "$root/model/model_bench_tb.sv" "$root/model/bosbeatamp_model.sv" "$root/rtl/bba_sequencer.sv"
(cd "$dir" && vvp -n model_bench.vvp +model_params=params/model_params.txt +model_seed=1 \
    +wave=model_wave.txt +amplitude=1e-3 +gain=10 > model_sim.log 2>&1) || {
    cat "$dir/model_sim.log" >&2
    echo "model_bench.sh: the model simulation failed" >&2
    exit 1
}

# the tone starts 5 us after time zero, so 5 us of the 8.4 us coupling
# constant pass before the fitted periods
model_line=$(python3 "$root/scripts/tone.py" gain "$dir/model_wave.txt" --freq 1e6 --start 10e-6 --periods 8)
model_db=$(sed -n 's/^gain_db = \([-+0-9.eE]*\)$/\1/p' <<< "$model_line")
if [[ -z $model_db ]]; then
    echo "model_bench.sh: no model gain from tone.py ($model_line)" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 - "$model_db" "$core_db" "$dir/params/model_params.txt" <<'PYTHON'
import sys
model, core = float(sys.argv[1]), float(sys.argv[2])
print(f"gain_error_db = {abs(model - core):.4f}")
print(f"model_gain_db = {model:.4f}")
print(f"core_gain_db = {core:.4f}")
for line in open(sys.argv[3]):
    words = line.split()
    if len(words) == 3 and words[1] == "=" and words[0] in ("filter_f0", "filter_q", "coupling_tau_run", "cubic_30",
                                                             "cubic_24", "cubic_18", "input_noise_30"):
        print(f"model_{words[0]} = {float(words[2]):.6g}")
PYTHON
