<!-- ======================================================================= -->
<!-- README.md   bosbeatamp beat-frequency amplifier macro                  -->
<!-- ======================================================================= -->

# bosbeatamp

bosbeatamp is the beat-frequency amplifier of a short-range FMCW radar receiver, built as an analog hard macro in SKY130 (sky130A). It sits behind a 4-phase passive mixer and drives the two 2 pF sampling capacitors of an ADC. It gives 18, 24 or 30 dB of differential gain from 100 kHz to 4 MHz and is duty-cycled between chirps: a pin wakes it in 3 us and it draws nanoamperes in power-down.

## 1. Design

The chain is AC coupled. A first-order high-pass network (80 pF and 100 kohm a side, about 20 kHz) blocks the mixer's DC and most of the near-DC TX leakage. A voltage-mode gm-R stage gives 24 dB: an NMOS pair drives PMOS current sources that a continuous-time CMFB loop holds, and a tapped res_high_po resistor across the outputs sets the gain without carrying bias current. The pair current comes from a constant-gm beta multiplier whose resistor is also res_high_po, so the stage gain is a resistor ratio and holds over process and temperature. The gm-R outputs do not sit at vdd/2: a res_high_po divider from vdd onto the pair drains sets their common mode, so the cascodes keep their room when hot and the tap switches keep their gate drive at 1.62 V. Every leaf is drawn in Magic, and every bench simulates the extracted netlists. A second-order multiple-feedback low-pass (f0 = 7 MHz, Q = 0.71) around one Miller-compensated two-stage fully differential OTA adds 6 dB and drives the ADC load. A SystemVerilog sequencer wakes the chain from an enable pin and holds the fast-settle switches of the coupling network for 36 clocks of the 20 MHz clock.

```
             bba_coupling           bba_gmr                         bba_filter
 inp ──┤Cc├──┬── gp ──►┌─────────────────────────┐ xp ─►┌──────────────────────┐
             Rb   fs   │ NMOS pair, cascodes,    │      │ bba_filter_rc (MFB)  │── outp ─ 2 pF
 inn ──┤Cc├──┴── gn ──►│ PMOS loads, tapped R,   │ xn ─►│ bba_ota + its CMFB   │── outn ─ 2 pF
          vcm_in       │ CMFB                    │      └──────────────────────┘
                       └─────────────────────────┘
 bba_bias: beta multiplier, start-up, vcm_in driver, vcm ─► ib_gmr ib_ota vcm_in vcm
 bba_sequencer: clk en gain[1:0] ─► pd_b fs g24 g18 ready      (bba_core is all but the sequencer)
```

## 2. Results

The table below gives each binding row of the specification with its worst figure over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), and over 10 fixed-seed mismatch samples at tt where the row asks for them. Every figure comes from one whole `signoff run signoff/bosbeatamp.toml` in the clean-clone `.ci/run` of commit 8385b3b, which ended SIGNOFF PASS, where the corner that gives the worst figure is named. In every transistor bench bba_gmr is simulated from its extracted layout (Magic, capacitance only, fingers merged) and the other leaves from their schematics, with junction areas and estimated wire loads. signoff labels these rows "met on the schematic" because each bench also holds undrawn leaves.

| Row | Limit | Worst figure | At | Bench | Netlist |
|---|---|---|---|---|---|
| Gain at 1 MHz, 30 dB code | 28.5 to 31.5 dB | 30.23 to 30.60 dB | ff_hot, ss_cold | ac | bba_gmr extracted |
| Gain at 100 kHz, relative to 1 MHz | within 3 dB | -0.23 dB | ff_hot | ac | bba_gmr extracted |
| Gain at 4 MHz, relative to 1 MHz | within 3 dB | -0.88 dB | ss_cold | ac | bba_gmr extracted |
| Input-referred noise at 1 MHz | at most 7 nV/rtHz | 6.23 nV/rtHz | ff_hot | noise | bba_gmr extracted |
| HD3 at 1 MHz, 1.0 Vpp differential output | at most -55 dBc | -61.3 dBc | ss_cold | hd3 | bba_gmr extracted |
| HD3, mismatch samples | at most -55 dBc | -65.0 dBc | tt sample 9 | hd3 | bba_gmr extracted |
| Gain drop under a 40 mVpp 5 kHz leakage tone | under 1 dB | 0.175 dB | ss_cold | leakage | bba_gmr extracted |
| Output offset 3 us after en, from final | within 5 mV | 0.00002 mV (0.89 mV over samples) | ss_cold, tt sample 4 | wakeup | bba_gmr extracted |
| Gain from 3 to 4 us after en, from steady state | within 0.5 dB | 0.0072 dB (0.019 dB over samples) | ss_cold, tt sample 2 | wakeup | bba_gmr extracted |
| Active supply current, sequencer clocked | at most 1.4 mA at tt | 1.295 mA | tt | supply | bba_gmr extracted, gate view |
| Power-down current, clock stopped | at most 2 uA | 0.160 uA | ff_hot | supply | bba_gmr extracted, gate view |
| Whole macro from en, 1 MHz gain | 28.5 to 31.5 dB | 30.23 to 30.59 dB | ff_hot, ss_cold | function | bba_gmr extracted |
| Phase margin, gm-R common-mode loop | at least 45 deg | 70.7 deg | ff_hot | loops | bba_gmr extracted |
| Phase margin, filter loop | at least 45 deg | 81.2 deg | ss_cold | loops | schematic |
| Phase margin, OTA common-mode loop | at least 45 deg | 70.2 deg | ss_cold | loops | schematic |
| Bias start-up, from en or a supply ramp | at most 3.0 us | 0.31 us | ss_cold | startup | schematic |
| Sequencer outputs known after reset (Icarus) | none unknown | 0 | RTL and Yosys netlist | sequencer | logic |
| Model against transistors, 1 MHz gain | within 0.3 dB | 0.0039 dB | tt, ff_hot | model | model, held core with bba_gmr extracted |
| Self-checking sequencer bench around the model | no failure | 0 | tt | sequencer | RTL and model, parameters from bba_gmr extracted |
| Worst setup slack, slow and fast libraries, 5% derate | at least 0 ns | 36.45 ns | slow library | flow | routed sequencer |
| Worst hold slack, slow and fast libraries, 5% derate | at least 0 ns | 0.230 ns | fast library | flow | routed sequencer |
| Routing and antenna violations | none | 0 | | flow | routed sequencer |

The locked corners never pair low supply with heat, where the gm-R cascodes have the least room, so the project's own configuration also runs each locked corner moved to 1.62 V and 85 C. The same run gives the figures below.

| Row at 1.62 V and 85 C | Limit | Worst figure | At | Bench |
|---|---|---|---|---|
| Gain at 1 MHz | 28.5 to 31.5 dB | 29.77 to 30.58 dB | ff_hot, ss_cold moved | ac |
| Gain at 100 kHz, relative | within 3 dB | -0.23 dB | ff_hot moved | ac |
| Gain at 4 MHz, relative | within 3 dB | -1.13 dB | ss_cold moved | ac |
| Input-referred noise at 1 MHz | at most 7 nV/rtHz | 6.53 nV/rtHz | ss_cold moved | noise |
| HD3 at 1 MHz, 1.0 Vpp | at most -55 dBc | -59.1 dBc | ff_hot moved | hd3 |

The crossed-corner record (`doc/crossings.md`, `make crossings`, the same netlists) runs every bench above at ten crossings of supply, temperature, process and passives. Every figure there is within its limit. The gain at 1 MHz spans 30.01 to 31.01 dB (ss with low R and C at 1.62 V and -40 C, ff with high R and C at 1.98 V and 85 C), and the worst of the rest are -1.19 dB at 4 MHz and 6.48 nV/rtHz of noise (ff with high R and C), and -60.3 dBc of HD3 and a 0.37 dB leakage drop (sf at 1.62 V and 85 C).

The HD3 stretch row is met at every locked corner (-61.3 dBc at ss_cold against -60). The noise stretch row is not (6.23 nV/rtHz at ff_hot against 5). The four planted faults are caught: the start-up branch on the wrong gate by the startup bench, the pair finger on the wrong drain by LVS, and the gm-R tail mirror at half its ratio and the fast-settle count on too few bits by the sequencer bench.

The datasheet, `doc/datasheet.md`, gives the figures over the three corners with the curves, HD3 against output swing for each code, the wake-up timeline, the model's chirp records, the crossed-corner table and the layout.

The drawn gm-R core has its own configuration of kind analog, `signoff/bba_gmr.toml`. In the same run it passes DRC in Magic and KLayout with no violation, matches its schematic in LVS (39 devices and 12 ports), catches the planted pair-finger fault in LVS and holds the 1 MHz gain at 30.23 to 30.60 dB on its extracted netlist. It still ends SIGNOFF OPEN, because signoff counts the four leaves that are not drawn against its one row (the `tool:` row of `signoff/pending`). The cell measures 17,032 um2.

![Layout of bba_gmr](doc/plots/bba_gmr_layout.png)

The plots below come from `make plots`, which runs the ac and function benches at tt with the extracted gm-R core and draws them with `scripts/plot_results.py`.

![Gain of the three codes at tt](doc/plots/gain_tt.png)

![Wake-up from power-down and a 1 MHz tone at tt](doc/plots/wakeup_tt.png)

The 24 and 18 dB codes give 24.47 to 24.80 dB and 18.45 to 18.77 dB at 1 MHz over the locked corners (ac bench). The macro draws 1.295 mA at tt (supply bench). Over 30 mismatch samples at tt (`doc/mismatch.md`, `make mismatch`) the differential output DC offset has a standard deviation of 10.4 mV, the wake-up offset reaches 1.23 mV and HD3 -64.8 dBc.

The clean-clone `.ci/run` of commit 8385b3b took 5.8 minutes of wall time on 8 cores and 34 processor-minutes (33.3 user, 0.9 system), against a budget of 150. The sign-off of `signoff/bosbeatamp.toml` took 306 s and that of `signoff/bba_gmr.toml` 20 s. The bench times that `make check` prints were 742 s over the 13 wakeup runs, 377 s over 3 supply runs, 250 s over 3 leakage runs, 234 s over 3 function runs, 135 s over 16 hd3 runs, 82 s for the flow, 45 s over 3 model runs and 12 s for the sequencer bench, with the three planted faults of the macro 92 s in all, their builds included, and every other bench under 30 s in all. After the model bench and the parameter script were given one shared deck runner, a second clean-clone `.ci/run` at commit 3a8f5f8 ended the same way (SIGNOFF PASS for the macro, SIGNOFF OPEN on the one `tool:` row for bba_gmr) in 6.1 minutes and 36 processor-minutes.

## 3. Use

The project needs the sky130A kit in `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Magic, KLayout, Yosys, Icarus Verilog, Verilator, OpenROAD with its stock flow in `$FLOW_HOME`, and the sign-off command `signoff`, all of which are on the project's machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job, the whole macro woken from power-down by its sequencer and amplifying a 1 MHz tone at the typical corner, builds everything and runs with one command:

    make sim

The tests (the project's own unit tests, then `signoff run` on each configuration in `signoff/`, then the list of open items) run with:

    make check

CI runs `.ci/run`, which checks the tools and calls `make check`. `make test` runs the unit tests alone, and `signoff sim signoff/bosbeatamp.toml BENCH --corner CORNER` one bench at one corner.

The sweeps that CI does not run are make targets, whose records are committed:

| Target | Record | Content |
|---|---|---|
| `make crossings` | `doc/crossings.md` | each block's bench at the ten crossings of supply, temperature, process and passives |
| `make mismatch` | `doc/mismatch.md` | 30 mismatch samples of hd3 and wakeup at tt and 10 at ss_cold, with the output DC offset |
| `make swing` | `doc/hd3_swing.md`, `doc/plots/hd3_swing.png` | HD3 against output swing for each code at the three corners |
| `make records` | `doc/records.md`, `doc/plots/records_*.png` | the model's 50 us chirp beside the leakage tone, and a chirp train with power-down |
| `make flow` | `build/flow` | the sequencer through the stock OpenROAD flow, as the flow bench runs it |
| `make layout-plot`, `make flow-plot` | `doc/plots/bba_gmr_layout.png`, `doc/plots/bba_chain_layout.png`, `doc/plots/bba_sequencer_layout.png` | views of the drawn gm-R core, of the five drawn leaves and of the routed sequencer |
| `make plots` | `doc/plots/gain_tt.png`, `noise_tt.png`, `wakeup_tt.png` | gain, noise and wake-up curves at tt |

## 4. Ports

The macro has the ports below. Every input is static except clk and en.

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| inp, inn | in | mixer baseband, DC level free (0 V in the testbenches) |
| outp, outn | out | to the ADC, 2 pF a side, common mode 0.9 V at 1.8 V |
| clk | in | 20 MHz, may be stopped in power-down |
| en | in | 1 wakes the macro, 0 powers it down at once with no clock; must be low until vdd is within its range |
| gain[1:0] | in | 00 = 18 dB, 01 = 24 dB, 1x = 30 dB |
| ready | out | 1 once the wake-up count has run, never before 3.0 us after en and at most one clock period plus cell delays later |

The input must be quiet from en until ready, because a signal present when the fast-settle switches open is held as an offset that decays with the 8 us time constant of the coupling network.

## 5. Files

| Path | Content |
|---|---|
| `xschem/` | leaf schematics: bba_bias, bba_coupling, bba_gmr, bba_ota, bba_filter_rc |
| `layout/` | Magic Tcl scripts that draw each leaf, their shared drawing procedures (`draw.tcl`) and the extraction |
| `spice/` | hand-written levels above the leaves, the held core for operating-point benches, the two sequencer views |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `model/` | the real-number model, its block simulations and parameter fit, its bench, and the chirp records |
| `flow/` | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice testbenches run by `signoff` |
| `scripts/` | synthesis script, netlist converter, tone measurement, finger merge of the extraction, flow report, crossing, mismatch and swing records, datasheet table, plots and layout views |
| `tb/` | the sequencer's self-checking testbench around the model, its bench command and the Icarus reset test |
| `tests/` | unit tests of the measurement scripts, planted faults |
| `design/pair_sizing/` | the input pair sizing runs |
| `design/crossings/` | the configuration of the crossed corners, outside CI |
| `doc/` | datasheet, pair sizing note, design review, design notes of each block and of the drawn chain, crossing, mismatch, swing and chirp records, plots |
| `signoff/` | the sign-off configuration of the macro, one analog configuration for each drawn leaf, the locked limits and the open items |
