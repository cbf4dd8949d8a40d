#!/usr/bin/env bash
# ==============================================================================
# model_params.sh   Block simulations and parameters of the model
# ==============================================================================

set -euo pipefail

if [[ $# -ne 1 ]]; then
    echo "usage: model_params.sh OUTDIR" >&2
    exit 2
fi
for variable in SIGNOFF_HEADER SIGNOFF_NETLIST; do
    if [[ -z ${!variable:-} || ! -s ${!variable} ]]; then
        echo "model_params.sh: $variable names no file" >&2
        exit 1
    fi
done

root=$(cd "$(dirname "$0")/.." && pwd)
outdir=$1
mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)
rm -f "$outdir/model_params.txt"

# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

source "$root/model/run_deck.sh"

run_deck ac "$outdir"
run_deck wake "$outdir"
for code in 30 24 18; do
    run_deck cubic "$outdir" "$code"
done

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

python3 "$root/model/fit_params.py" "$outdir" --corner "${SIGNOFF_CORNER:-unnamed}"
echo "model_params.sh: wrote $outdir/model_params.txt"
