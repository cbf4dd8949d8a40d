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
# Block decks, at most three at once
# ------------------------------------------------------------------------------

# ngspice can end with status 0 after an error in its control section, so a
# run also fails on any error line in its log
run_deck() {
    local name=$1
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$root|" \
        "$root/model/blocks/$name.sp" > "$outdir/$name.sp"
    if ! (cd "$outdir" && ngspice -b "$name.sp" > "$name.log" 2>&1); then
        echo "model_params.sh: ngspice failed on $name.sp, see $outdir/$name.log" >&2
        return 1
    fi
    if grep -E -i -q '^(error|.*fatal)|no such vector|failed' "$outdir/$name.log"; then
        grep -E -i '^(error|.*fatal)|no such vector|failed' "$outdir/$name.log" | head -5 >&2
        echo "model_params.sh: errors in $outdir/$name.log" >&2
        return 1
    fi
}

pids=()
for deck in ac wake cubic; do
    run_deck "$deck" &
    pids+=($!)
done
status=0
for pid in "${pids[@]}"; do
    wait "$pid" || status=1
done
[[ $status -eq 0 ]] || exit 1

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

python3 "$root/model/fit_params.py" "$outdir" --corner "${SIGNOFF_CORNER:-unnamed}"
echo "model_params.sh: wrote $outdir/model_params.txt"
