#!/usr/bin/env bash
# ==============================================================================
# run.sh   Pair sizing sweep over corners and candidates
# ==============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
lengths=${LENGTHS:-"1.8 2.0"}
widths=${WIDTHS:-"300 400"}
currents=${CURRENTS:-"200 300 350"}
work=$(mktemp -d "${TMPDIR:-/tmp}/pair_sizing.XXXXXX")
trap 'rm -rf "$work"' EXIT

# ------------------------------------------------------------------------------
# Corners: name, process, temperature
# ------------------------------------------------------------------------------

corners=("tt tt 27" "ss_cold ss -40" "ff_hot ff 85")

run_corner() {
    local name=$1 process=$2 temp=$3
    local dir=$work/$name
    mkdir -p "$dir"
    printf '.lib %s %s\n.temp %s\n' "$lib" "$process" "$temp" > "$dir/corner.spice"
    for deck in device_noise pair_transfer; do
        sed -e "s/\$lengths/$lengths/" -e "s/\$widths/$widths/" -e "s/\$currents/$currents/" \
            "$here/$deck.sp" > "$dir/$deck.sp"
    done
    (cd "$dir" && ngspice -b device_noise.sp > device_noise.log 2>&1) &
    (cd "$dir" && ngspice -b pair_transfer.sp > pair_transfer.log 2>&1) &
    wait
    for log in "$dir"/*.log; do
        if grep -qi "error\|no convergence" "$log"; then
            echo "run.sh: $name: simulation failed, see $log" >&2
            exit 1
        fi
    done
}

for corner in "${corners[@]}"; do
    run_corner $corner
done

# ------------------------------------------------------------------------------
# Cubic fit and table
# ------------------------------------------------------------------------------

python3 - "$work" <<'PY'
import math, pathlib, sys
import numpy as np

work = pathlib.Path(sys.argv[1])
peak = 15.8e-3
print(f"{'corner':8} {'L um':>5} {'W um':>5} {'I uA':>5} {'Id uA':>6} {'gm mS':>6} {'gm/Id':>6} "
      f"{'Cgg pF':>6} {'Vtail V':>7} {'th nV':>6} {'1/f nV':>6} {'pair nV':>7} {'HD3 dBc':>8}")
for corner in ("tt", "ss_cold", "ff_hot"):
    folder = work / corner
    noise, bias = {}, {}
    for line in (folder / "device_noise.log").read_text().splitlines():
        if line.startswith("noise "):
            field = line.split()
            noise[tuple(field[1:4])] = [float(x) for x in field[4:]]
    for line in (folder / "pair_transfer.log").read_text().splitlines():
        if line.startswith("bias "):
            field = line.split()
            bias[tuple(field[1:4])] = float(field[4])
    if not noise or len(noise) != len(bias):
        sys.exit(f"run.sh: {corner}: missing noise or bias lines")
    for key, (id_ua, gm_ms, gm_id, cgg_pf, thermal, flicker, total) in noise.items():
        data = np.loadtxt(folder / f"transfer_{key[0]}_{key[1]}_{key[2]}.txt")
        window = np.abs(data[:, 0]) <= peak + 1e-9
        if window.sum() < 20:
            sys.exit(f"run.sh: {corner} {key}: too few sweep points")
        a3, a2, a1, a0 = np.polyfit(data[window, 0], data[window, 1], 3)
        hd3 = 20 * math.log10(abs(a3) * peak**2 / (4 * abs(a1)))
        pair = math.sqrt(2) * total
        print(f"{corner:8} {key[0]:>5} {key[1]:>5} {key[2]:>5} {id_ua:6.1f} {gm_ms:6.2f} {gm_id:6.1f} "
              f"{cgg_pf:6.2f} {bias[key]:7.3f} {thermal:6.2f} {flicker:6.2f} {pair:7.2f} {hd3:8.1f}")
PY
