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

# ngspice can end with status 0 after an error in its control section, so a
# run also fails on any error line in its log. A failed gmin or source
# stepping is no error when the transient operating point after it succeeds.
errors='^error|fatal|no such vector|transient op failed|aborted|too small'
run_deck() {
    local name=$1
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$root|" \
        "$root/model/blocks/$name.sp" > "$outdir/$name.sp"
    if ! (cd "$outdir" && ngspice -b "$name.sp" > "$name.log" 2>&1); then
        echo "model_params.sh: ngspice failed on $name.sp, see $outdir/$name.log" >&2
        exit 1
    fi
    if grep -E -i -q "$errors" "$outdir/$name.log"; then
        grep -E -i "$errors" "$outdir/$name.log" | head -5 >&2
        echo "model_params.sh: errors in $outdir/$name.log" >&2
        exit 1
    fi
}

run_deck ac
run_deck wake
run_deck cubic

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

python3 "$root/model/fit_params.py" "$outdir" --corner "${SIGNOFF_CORNER:-unnamed}"
echo "model_params.sh: wrote $outdir/model_params.txt"
