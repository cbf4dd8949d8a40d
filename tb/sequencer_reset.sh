#!/usr/bin/env bash
# ==============================================================================
# sequencer_reset.sh   Icarus reset test on the RTL and the Yosys netlist
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer/reset}
mkdir -p "$work"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# RTL
iverilog -g2012 -o "$work/rtl.vvp" "$root/rtl/bba_sequencer.sv" "$root/tb/bba_sequencer_reset_tb.sv"
vvp -n "$work/rtl.vvp" > "$work/rtl.log"

# Yosys netlist on the kit's cell models, whose ports carry the bus bits by name
sed 's/bba_sequencer dut (\.\*);/bba_sequencer dut (.clk(clk), .en(en), .\\gain[0] (gain[0]), .\\gain[1] (gain[1]), .pd_b(pd_b), .fs(fs), .g24(g24), .g18(g18), .ready(ready));/' \
    "$root/tb/bba_sequencer_reset_tb.sv" > "$work/gate_tb.sv"
grep -q 'gain\[0\] (gain\[0\])' "$work/gate_tb.sv"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/gate.vvp" "$root/build/sequencer/bba_sequencer.v" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$work/gate_tb.sv" 2> "$work/gate_build.log"
vvp -n "$work/gate.vvp" > "$work/gate.log"

total=0
for view in rtl gate; do
    count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/$view.log")
    [ -n "$count" ] || { echo "no unknown_outputs line from the $view run"; exit 1; }
    grep -q '^samples = [1-9]' "$work/$view.log" || { echo "the $view run took no samples"; exit 1; }
    echo "${view}_unknown_outputs = $count"
    total=$((total + count))
done
echo "unknown_outputs = $total"
