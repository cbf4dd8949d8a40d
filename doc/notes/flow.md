# bba_sequencer flow notes

## 1. Flow

The sequencer is placed and routed by the stock OpenROAD flow on sky130hd at 20 MHz. `flow/run_flow.sh` runs the flow on `flow/config.mk`, times the final design once with the slow and once with the fast Liberty, checks its antennas and prints the figures through `scripts/flow_report.py`. The flow works in `$SIGNOFF_DIR` when the flow bench of `signoff/bosbeatamp.toml` runs it, and in `build/flow` under `make flow`. `make flow-plot` then draws `doc/plots/bba_sequencer_layout.png` from the routed GDS.

The settings that differ from the platform's defaults are given below.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read as in the project's own synthesis |
| GDS_FILES | the kit's sky130_fd_sc_hd.gds | the platform's copy has DRC errors in one cell (section 4) |
| CORNERS | slow fast | repair sees setup at the slow library and hold at the fast one |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60 | kit Liberty from `$PDK_ROOT` |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | kit Liberty from `$PDK_ROOT` |
| HOLD_SLACK_MARGIN | 0.2 ns | repair works on estimated wires, so hold is kept 0.2 ns clear of the extracted check |
| CORE_UTILIZATION | 40% | of the synthesised cell area, before repair adds buffers |
| NUM_CORES | 2 | |

Synthesis maps onto the typical Liberty, as the platform does. The derate is written into the SDC (`set_timing_derate`, 0.95 early and 1.05 late on every cell and net delay), so every repair step of the flow and the final timing see it.

## 2. Constraints

The SDC `flow/constraint.sdc` gives the ports the constraints below. Every input is driven by a sky130_fd_sc_hd__buf_2, and the clock has 0.25 ns of uncertainty.

| Port | Constraint | Reason |
|---|---|---|
| clk | 50 ns period | |
| en | false path | asynchronous clear of every register, synchronised by two stages |
| gain[1:0] | false path | set while en is low and held while the macro runs |
| pd_b, fs, g24, g18, ready | output delay 10 ns late and 0 ns early, 50 fF load | ready can be sampled on clk by the system logic, the others drive the analog switch buffers |

The release of en is not timed. At that edge only the first synchroniser stage has a 1 at its input, while the second stage, the counter, fs and ready all hold their cleared values, so a late release can only delay the wake-up by one clock.

## 3. Results

The figures below come from `signoff sim signoff/bosbeatamp.toml flow` at commit 3cf80c2, which ran the whole flow in 84 s of wall time, and `make flow` gave the same figures. The final timing reads the routed layout with the parasitics that OpenRCX extracted from the platform's rules (one typical RC corner), with the derate applied.

| Library | Worst setup slack | Worst hold slack |
|---|---|---|
| ss_n40C_1v60 (slow) | 36.45 ns | 1.253 ns |
| ff_n40C_1v95 (fast) | 38.73 ns | 0.230 ns |

The worst setup path runs from the second synchroniser stage through the g18 decode to its output port (3.30 ns at the slow library against 39.75 ns allowed). The worst hold path runs between two counter bits at the fast library.

The routed layout is described below. The two DRC figures on the GDS are not part of the flow bench. They come from one run of Magic 8.3 with the kit's magicrc and one of the stock flow's `make drc`, both on the layout of the same commit.

| Figure | Value |
|---|---|
| Detailed routing DRC violations | 0 |
| Magic DRC errors, drc(full), on the GDS | 0 |
| KLayout DRC errors, platform deck, on the GDS | 0 |
| Antenna violations (nets, pins) | 0, 0 |
| Registers | 10 |
| Standard cells, without taps and fill | 61 |
| Buffers added by repair | 8 at the ports, 14 for hold |
| Cell area, with 14 tap cells | 772 um2 (68% of the core) |
| Core | 34.96 by 32.64 um |
| Die | 37.5 by 37.5 um |
| Flow time, 2 threads | 76 to 89 s |

![Routed sequencer](../plots/bba_sequencer_layout.png)

## 4. Failures met

### licon.8a in the platform's cell GDS
The routed layout first passed the router's DRC and the platform's KLayout deck, but gave 16 licon.8a errors (poly overlap of a poly contact) in Magic's full DRC. All of them lay inside the eight port buffers, each a sky130_fd_sc_hd__clkdlybuf4s15_1. The stock platform streams the layout from its own copy of the cell GDS, whose clkdlybuf4s15_1 has two such errors, while the same cell in the kit's GDS in `$PDK_ROOT` has none. `flow/config.mk` now streams from the kit's GDS, and Magic finds no error in the routed layout.

### Test reports named .log
The first known-answer reports for the figures script were named `*.log`, which the project's `.gitignore` drops, so they would have been left out of the commit and the tests would have failed in a clean clone. They are named `*.txt`.

### Constraint on a missing port
In a trial run with the clock created on a port that does not exist, the stock flow still ran to the end and wrote a routed layout, and only the final timing showed an infinite worst slack. The figures script refuses any slack that is not a number, so the flow bench fails in that case.
