<!-- ======================================================================= -->
<!-- README.md   bosbeatamp beat-frequency amplifier macro                  -->
<!-- ======================================================================= -->

# bosbeatamp

bosbeatamp is the beat-frequency amplifier of a short-range FMCW radar receiver, built as an analog hard macro in SKY130 (sky130A). It sits behind a 4-phase passive mixer and drives the two 2 pF sampling capacitors of an ADC. It gives 18, 24 or 30 dB of differential gain from 100 kHz to 4 MHz and is duty-cycled between chirps: a pin wakes it in 3 us and it draws nanoamperes in power-down with clk stopped.

## 1. Design

The chain is AC coupled. A first-order high-pass network (80 pF and 100 kohm a side, about 20 kHz) blocks the mixer's DC and most of the near-DC TX leakage. A voltage-mode gm-R stage gives 24 dB: an NMOS pair drives PMOS current sources that a continuous-time CMFB loop holds, and a res_high_po resistor across the outputs sets the gain without carrying bias current. The pair's tail is split in two halves, and the 24 and 18 dB codes each close a switched res_high_po path between them, so the stage gain R_load / (R_s + 2/gm) drops by 6 or 12 dB while the whole load stays in place and the pair sees the same swing at full output in every code. The pair current comes from a constant-gm beta multiplier whose resistor is also res_high_po, so the gain of every code is a resistor ratio and holds over process and temperature. The gm-R outputs do not sit at vdd/2: a res_high_po divider from vdd onto the pair drains sets their common mode, so the cascodes keep their room when hot and the PMOS sources keep theirs at 1.62 V. Every leaf is drawn in Magic, and every bench simulates the extracted netlists. A second-order multiple-feedback low-pass (f0 = 7 MHz, Q = 0.71) around one Miller-compensated two-stage fully differential OTA adds 6 dB and drives the ADC load. The ADC samples at 20 MS/s and returns its capacitors to vdd/2 between samples, so each pin is driven through 1 kohm into 7.3 pF to vss, which takes the charge step of every track phase, and the OTA's second stage sinks in class AB through a MIM capacitor from its PMOS gate. A SystemVerilog sequencer wakes the chain from an enable pin and holds the fast-settle switches of the coupling network for 36 clocks of the 20 MHz clock.

```
             bba_coupling           bba_gmr                         bba_filter
 inp ──┤Cc├──┬── gp ──►┌─────────────────────────┐ xp ─►┌──────────────────────┐
             Rb   fs   │ NMOS pair, cascodes,    │      │ bba_filter_rc (MFB)  │── outp ─ 2 pF
 inn ──┤Cc├──┴── gn ──►│ PMOS loads, load R,     │ xn ─►│ bba_ota + its CMFB   │── outn ─ 2 pF
          vcm_in       │ switched degeneration,  │      └──────────────────────┘
                       │ CMFB                    │
                       └─────────────────────────┘
 bba_bias: beta multiplier, start-up, vcm_in driver, vcm ─► ib_gmr ib_ota vcm_in vcm
 bba_sequencer: clk en gain[1:0] ─► pd_b fs g24 g18 ready      (bba_core is all but the sequencer)
```

## 2. Results

The table below gives each binding row of the specification with its worst figure over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), and over 10 fixed-seed mismatch samples at tt where the row asks for them. Every figure comes from one whole `signoff run signoff/bosbeatamp.toml` in the clean-clone `.ci/run` of commit 3759966, which ended SIGNOFF PASS, where the corner that gives the worst figure is named. In every transistor bench all five leaves are simulated from their extracted layouts (Magic, capacitance only, fingers and MIM units merged under the schematic's device names), the levels above them from SPICE with estimated wire loads between blocks, and the kit's tie cells, buffers and the sequencer's gate view from the kit's SPICE netlists. signoff labels the rows of benches that hold those kit cells "met on the schematic", and names the kit cells in a note.

| Row | Limit | Worst figure | At | Bench | Netlist |
|---|---|---|---|---|---|
| Gain at 1 MHz, 30 dB code | 28.5 to 31.5 dB | 30.18 to 30.56 dB | ff_hot, ss_cold | ac | extracted leaves |
| Gain at 100 kHz, relative to 1 MHz | within 3 dB | -0.22 dB | ff_hot | ac | extracted leaves |
| Gain at 4 MHz, relative to 1 MHz | within 3 dB | -1.13 dB | ss_cold | ac | extracted leaves |
| Input-referred noise at 1 MHz | at most 7 nV/rtHz | 6.35 nV/rtHz | ff_hot | noise | extracted leaves |
| HD3 at 1 MHz, 1.0 Vpp differential output | at most -55 dBc | -61.6 dBc | ss_cold | hd3 | extracted leaves |
| HD3, mismatch samples | at most -55 dBc | -65.2 dBc | tt sample 4 | hd3 | extracted leaves |
| Gain drop under a 40 mVpp 5 kHz leakage tone | under 1 dB | 0.172 dB | ss_cold | leakage | extracted leaves |
| Output offset 3 us after en, from final | within 5 mV | 0.067 mV (0.57 mV over samples) | ff_hot, tt sample 9 | wakeup | extracted leaves |
| Gain from 3 to 4 us after en, from steady state | within 0.5 dB | 0.0067 dB (0.019 dB over samples) | ss_cold, tt sample 1 | wakeup | extracted leaves |
| Active supply current, sequencer clocked | at most 1.4 mA at tt | 1.320 mA | tt | supply | extracted leaves, gate view |
| Power-down current, clock stopped | at most 2 uA | 0.202 uA | ff_hot | supply | extracted leaves, gate view |
| Whole macro from en, 1 MHz gain | 28.5 to 31.5 dB | 30.18 to 30.55 dB | ff_hot, ss_cold | function | extracted leaves |
| Phase margin, gm-R common-mode loop | at least 45 deg | 70.5 deg | ss_cold | loops | extracted leaves |
| Phase margin, filter loop, ADC tracking | at least 45 deg | 104.9 deg | ff_hot | loops | extracted leaves |
| Phase margin, OTA common-mode loop, ADC tracking | at least 45 deg | 81.7 deg | ff_hot | loops | extracted leaves |
| Bias start-up, from en or a supply ramp | at most 3.0 us | 0.38 us | ss_cold | startup | extracted bias |
| Sequencer outputs known after reset (Icarus) | none unknown | 0 | RTL and Yosys netlist | sequencer | logic |
| Model against transistors, 1 MHz gain | within 0.3 dB | 0.0043 dB | ff_hot | model | model, held core with extracted leaves |
| Self-checking sequencer bench around the model | no failure | 0 | tt | sequencer | RTL and model, parameters from extracted leaves |
| Worst setup slack, slow and fast libraries, 5% derate | at least 0 ns | 36.45 ns | slow library | flow | routed sequencer |
| Worst hold slack, slow and fast libraries, 5% derate | at least 0 ns | 0.230 ns | fast library | flow | routed sequencer |
| Routing and antenna violations | none | 0 | | flow | routed sequencer |

The 24 and 18 dB codes get their gain from switched degeneration of the gm-R pair, and the project's own configuration holds them to the band and the distortion of the 30 dB code. The same run gives the figures below.

| Row of the lower codes | Limit | Worst figure | At | Bench |
|---|---|---|---|---|
| Gain at 1 MHz, 24 dB code | 22.5 to 25.5 dB | 23.81 to 23.97 dB | ff_hot, tt | ac |
| Gain at 100 kHz and 4 MHz, 24 dB code, relative to its 1 MHz gain | within 3 dB | -0.23 and -1.13 dB | ff_hot, ss_cold | ac |
| Gain at 1 MHz, 18 dB code | 16.5 to 19.5 dB | 17.79 to 17.91 dB | ff_hot, tt | ac |
| Gain at 100 kHz and 4 MHz, 18 dB code, relative to its 1 MHz gain | within 3 dB | -0.23 and -1.13 dB | ff_hot, ss_cold | ac |
| HD3 at 1 MHz, 1.0 Vpp, 24 dB code | at most -55 dBc | -66.8 dBc | ss_cold | hd3 |
| HD3 at 1 MHz, 1.0 Vpp, 18 dB code | at most -55 dBc | -71.0 dBc | ss_cold | hd3 |
| HD3 at 1 MHz, 1.0 Vpp, 24 dB code, at 1.62 V and 85 C | at most -55 dBc | -61.4 dBc | ff_hot moved | hd3 |
| HD3 at 1 MHz, 1.0 Vpp, 18 dB code, at 1.62 V and 85 C | at most -55 dBc | -62.1 dBc | ff_hot moved | hd3 |

The locked corners never pair low supply with heat, where the gm-R cascodes have the least room, so the project's own configuration also runs each locked corner moved to 1.62 V and 85 C. The same run gives the figures below.

| Row at 1.62 V and 85 C | Limit | Worst figure | At | Bench |
|---|---|---|---|---|
| Gain at 1 MHz | 28.5 to 31.5 dB | 29.67 to 30.56 dB | ff_hot, ss_cold moved | ac |
| Gain at 100 kHz, relative | within 3 dB | -0.22 dB | ff_hot moved | ac |
| Gain at 4 MHz, relative | within 3 dB | -1.45 dB | ss_cold moved | ac |
| Input-referred noise at 1 MHz | at most 7 nV/rtHz | 6.65 nV/rtHz | ss_cold moved | noise |
| HD3 at 1 MHz, 1.0 Vpp | at most -55 dBc | -59.2 dBc | ff_hot moved | hd3 |

The outputs drive a sampling ADC, whose 2 pF a side tracks for 25 ns through 100 ohm and is returned to vdd/2 between samples at 20 MS/s. The project's own configuration holds the values that the ADC holds, and the loop margins with the ADC cut off. The same run gives the figures below.

| Row of the sampling ADC | Limit | Worst figure | At | Bench |
|---|---|---|---|---|
| HD3 of the held values at 1 MHz, 1.0 Vpp | at most -55 dBc | -60.5 dBc | ss_cold | adc_load |
| Gain of the held values at 1 MHz | 28.5 to 31.5 dB | 30.09 to 30.34 dB | ff_hot, tt | adc_load |
| HD3 of the held values, at 1.62 V and 85 C | at most -55 dBc | -58.2 dBc | ff_hot moved | adc_load |
| Gain of the held values, at 1.62 V and 85 C | 28.5 to 31.5 dB | 29.56 to 30.28 dB | ff_hot, ss_cold moved | adc_load |
| Phase margin, filter loop, ADC cut off | at least 45 deg | 106.6 deg | ff_hot | loops |
| Phase margin, OTA common-mode loop, ADC cut off | at least 45 deg | 80.9 deg | ff_hot | loops |
| Phase margin, gm-R common-mode loop, ADC cut off | at least 45 deg | 70.5 deg | ss_cold | loops |

The crossed-corner record (`doc/crossings.md`, `make crossings` on commit 3759966, the same netlists) runs every bench above, the held-value bench included, at ten crossings of supply, temperature, process and passives. signoff reports every row that binds there as met. The gain of the 30 dB code at 1 MHz spans 29.86 to 31.06 dB (ss with low R and C at 1.62 V and -40 C, ff with high R and C at 1.98 V and 85 C), and the worst of the rest are -1.54 dB at 4 MHz and 6.58 nV/rtHz of noise (ff with high R and C), -60.3 dBc of HD3, -59.1 dBc of held-value HD3 and a 0.38 dB leakage drop (sf at 1.62 V and 85 C). The lower codes read 23.54 to 24.30 dB and 17.60 to 18.07 dB at 1 MHz, and -63.0 dBc of HD3 at worst (24 dB code, sf at 1.62 V and 85 C).

The HD3 stretch row is met at every locked corner (-61.6 dBc at ss_cold against -60). The noise stretch row is not (6.35 nV/rtHz at ff_hot against 5). The six planted faults are caught: the start-up branch on the wrong gate (in the schematic and the layout script of bba_bias) by the startup bench, the pair finger on the wrong drain by LVS, the 18 dB code's degeneration switch driven from the 24 dB control by the 18 dB gain row (-5.9 dB at ff_hot), the gm-R tail mirror at half its ratio and the fast-settle count on too few bits by the sequencer bench, and the class-AB sink gates' DC resistors returned to vss in the OTA (schematic and layout script) by the HD3 row (-49.8 dBc at tt).

The datasheet, `doc/datasheet.md`, gives the figures over the three corners with the curves, HD3 and noise of each code, the wake-up timeline, the model's chirp records, the leakage amplitude for a 1 dB gain drop, the crossed-corner table and the layout. Every code keeps -55 dBc of HD3 beyond 1.2 Vpp of output swing at the three corners, and beyond 1.19 Vpp at 1.62 V and 85 C (`make swing`). A leakage tone of 69.2 mVpp lowers the 1 MHz gain of a full-scale beat by 1 dB at ss_cold, and 76 to 90 mVpp at the other corners and for a small beat (`make leakage-sweep`).

Every leaf is drawn in Magic by its own script in `layout/`, and has its own configuration of kind analog, `signoff/CELL.toml`, which includes its locked limits, lists the leaves that its row's bench holds and runs that bench at the three corners. In the same run each of the five ends SIGNOFF PASS, with no DRC violation in Magic or KLayout and an LVS match for each leaf it lists. The leaves and their rows are listed below.

| Leaf | Area | LVS | Row of its configuration | Bench | Worst figure |
|---|---|---|---|---|---|
| bba_bias | 14,572 um2 | 55 devices, 8 ports | bias start-up, at most 3.0 us | startup | 0.38 us at ss_cold |
| bba_coupling | 162,644 um2 | 33 devices, 9 ports | wake-up offset, within 5 mV | wakeup | 0.067 mV at ff_hot |
| bba_gmr | 19,375 um2 | 47 devices, 12 ports | gain at 1 MHz, 28.5 to 31.5 dB | ac | 30.20 to 30.57 dB |
| bba_filter_rc | 18,578 um2 | 24 devices, 9 ports | gain at 4 MHz relative to 1 MHz, within 3 dB | ac | -1.13 dB at ss_cold |
| bba_ota | 8,143 um2 | 44 devices, 11 ports | filter loop phase margin, at least 45 deg | loops | 104.9 deg at ff_hot |

The coupling network holds the two 79 pF MIM arrays and takes 73% of the 223,312 um2 of the five leaves. Against the chain with only bba_gmr drawn, the drawn leaves move the 4 MHz gain by at most 0.07 dB, HD3 by 0.02 dB and the phase margins by at most 2.0 degrees, against budgets of 0.3 dB, 2 dB and 5 degrees (the drawn-chain notes, `doc/notes/layout.md`). The gm-R core, redrawn for the switched degeneration, moves the 4 MHz gain by at most 0.058 dB and HD3 by at most 0.08 dB against its schematic (gm-R notes). The OTA and the filter network, redrawn for the class-AB sink and the kickback network, move the 4 MHz gain by at most 0.047 dB, the held-value HD3 by at most 0.49 dB and the margins by at most 2.6 degrees against their schematics (bba_filter notes).

![The five drawn leaves](doc/plots/bba_chain_layout.png)

The plots below come from `make plots`, which runs the ac and function benches at tt with every leaf extracted and draws them with `scripts/plot_results.py`.

![Gain of the three codes at tt](doc/plots/gain_tt.png)

![Wake-up from power-down and a 1 MHz tone at tt](doc/plots/wakeup_tt.png)

The macro draws 1.320 mA at tt (supply bench). The lower codes are noisier than the 30 dB code, at 11.5 and 26.2 nV/rtHz at 1 MHz and tt for the 24 and 18 dB codes (noise bench with `--at gain_code`, datasheet section 6). Over 30 mismatch samples at tt (`doc/mismatch.md`, `make mismatch`) the differential output DC offset has a standard deviation of 9.7 mV, the wake-up offset reaches 1.23 mV and HD3 -64.9 dBc.

The clean-clone `.ci/run` of commit 6eaa1d6, the same design as 3759966 with the measurement scripts sharing their fit and run collection, took 21.4 minutes of wall time on 8 cores and 120.8 processor-minutes (119.0 user, 1.9 system), against budgets of 30 minutes and 150 processor-minutes, and ended SIGNOFF PASS for all six configurations. The sign-off of `signoff/bosbeatamp.toml` took 866 s, that of `signoff/bba_coupling.toml` 162 s, and each of the other four leaf configurations 13 to 80 s. The bench times that `make check` prints for the macro were 2,348 s over the 13 wakeup runs, 825 s over 3 supply runs, 587 s over 28 hd3 runs and 313 s over the 6 adc_load runs. The run of 3759966 took 27.4 minutes and 159.1 processor-minutes on a slower host: the hd3 bench of commit a394756, which took 20 s a run in that commit's CI, took 30.6 s a run when run again that day. To make room for the held-value bench, the supply, hd3 and wakeup records were shortened (testbench notes), which saved about 20%, 17% and 4% of those benches. On a 2-core machine the CI should take about 60 minutes.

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
| `make track-sweep` | `doc/track_sweep.md`, `doc/plots/track_sweep.png` | HD3 and gain of the values held by the sampling ADC at track times of 12.5, 25 and 50 ns at the three corners |
| `make leakage-sweep` | `doc/leakage_sweep.md` | the leakage bench at each locked corner and at eight leakage amplitudes from 40 to 120 mVpp, with the amplitude at which the 1 MHz gain of the small and of the full-scale beat drops by 1 dB |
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
| outp, outn | out | to the ADC's sampling capacitors, 2 pF a side at 20 MS/s, common mode 0.9 V at 1.8 V, about 1 kohm of source resistance and 7.3 pF to vss at each pin |
| clk | in | 20 MHz, must be stopped in power-down. With clk running, the power-down current exceeds 2 uA |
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
| `scripts/` | synthesis script, netlist converter, tone measurement, held-value fit of the ADC load bench, finger merge of the extraction, flow report, crossing, mismatch, swing, track-time and leakage sweep records, datasheet table, plots and layout views |
| `tb/` | the sequencer's self-checking testbench around the model, its bench command and the Icarus reset test |
| `tests/` | unit tests of the measurement scripts, planted faults |
| `design/pair_sizing/` | the input pair sizing runs |
| `design/crossings/` | the configuration of the crossed corners, outside CI |
| `doc/` | datasheet, pair sizing note, design review, design notes of each block and of the drawn chain, crossing, mismatch, swing and chirp records, plots |
| `signoff/` | the sign-off configuration of the macro, one analog configuration for each drawn leaf, the locked limits and the open items |
