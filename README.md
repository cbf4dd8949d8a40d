<!-- ======================================================================= -->
<!-- README.md   bosbeatamp beat-frequency amplifier macro                  -->
<!-- ======================================================================= -->

# bosbeatamp

bosbeatamp is the beat-frequency amplifier of a short-range FMCW radar receiver, built as an analog hard macro in SKY130 (sky130A). It sits behind a 4-phase passive mixer and drives the two 2 pF sampling capacitors of an ADC. It gives 18, 24 or 30 dB of differential gain from 100 kHz to 4 MHz and is duty-cycled between chirps: a pin wakes it in 3 us and it draws nanoamperes in power-down.

## 1. Design

The chain is AC coupled. A first-order high-pass network (80 pF and 100 kohm a side, about 20 kHz) blocks the mixer's DC and most of the near-DC TX leakage. A voltage-mode gm-R stage gives 24 dB: an NMOS pair drives PMOS current sources that a continuous-time CMFB loop holds, and a tapped res_high_po resistor across the outputs sets the gain without carrying bias current. The pair current comes from a constant-gm beta multiplier whose resistor is also res_high_po, so the stage gain is a resistor ratio and holds over process and temperature. The gm-R outputs do not sit at vdd/2: a res_high_po divider from vdd onto the pair drains sets their common mode, so the cascodes keep their room when hot and the tap switches keep their gate drive at 1.62 V. The gm-R stage is drawn in Magic, and every bench simulates its extracted netlist. A second-order multiple-feedback low-pass (f0 = 7 MHz, Q = 0.71) around one Miller-compensated two-stage fully differential OTA adds 6 dB and drives the ADC load. A SystemVerilog sequencer wakes the chain from an enable pin and holds the fast-settle switches of the coupling network for 36 clocks of the 20 MHz clock.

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

The table below gives each binding row of the specification with its worst figure over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C), and over 10 fixed-seed mismatch samples at tt where the row asks for them. Every figure comes from the schematic (leaf netlists with junction areas and estimated wire loads), from one whole `signoff run` of this configuration on a clean clone (`.ci/run`), where the corner that gives the worst figure is named. No block has been laid out yet, so no figure comes from an extracted layout.

| Row | Limit | Worst figure | At | Bench |
|---|---|---|---|---|
| Gain at 1 MHz, 30 dB code | 28.5 to 31.5 dB | 29.90 to 30.15 dB | ff_hot, tt | ac |
| Gain at 100 kHz, relative to 1 MHz | within 3 dB | -0.24 dB | ff_hot | ac |
| Gain at 4 MHz, relative to 1 MHz | within 3 dB | -0.82 dB | ss_cold | ac |
| Input-referred noise at 1 MHz | at most 7 nV/rtHz | 6.58 nV/rtHz | ff_hot | noise |
| HD3 at 1 MHz, 1.0 Vpp differential output | at most -55 dBc | -59.9 dBc | ss_cold | hd3 |
| HD3, mismatch samples | at most -55 dBc | -62.8 dBc | tt | hd3 |
| Gain drop under a 40 mVpp 5 kHz leakage tone | under 1 dB | 0.266 dB | ff_hot | leakage |
| Output offset 3 us after en, from final | within 5 mV | 0.036 mV (0.69 mV over samples) | ff_hot | wakeup |
| Gain from 3 to 4 us after en, from steady state | within 0.5 dB | 0.018 dB (0.006 dB without mismatch) | tt sample 4, ss_cold | wakeup |
| Active supply current, sequencer clocked | at most 1.4 mA at tt | 1.139 mA | tt | supply |
| Power-down current, clock stopped | at most 2 uA | 0.153 uA | ff_hot | supply |
| Whole macro from en, 1 MHz gain | 28.5 to 31.5 dB | 29.90 to 30.15 dB | ff_hot, tt | function |
| Phase margin, gm-R common-mode loop | at least 45 deg | 64.9 deg | ss_cold | loops |
| Phase margin, filter loop | at least 45 deg | 81.2 deg | ss_cold | loops |
| Phase margin, OTA common-mode loop | at least 45 deg | 70.2 deg | ss_cold | loops |
| Bias start-up, from en or a supply ramp | at most 3.0 us | 0.31 us | ss_cold | startup |
| Sequencer outputs known after reset (Icarus) | none unknown | 0 | RTL and Yosys netlist | sequencer |

The stretch rows are not met: noise is 6.58 nV/rtHz against 5 at ff_hot, and HD3 is -59.94 dBc against -60 at ss_cold. The model, the sequencer's self-checking bench and its OpenROAD flow are not built yet, so their rows stand open in `signoff/pending`, together with the layout of bba_gmr and three of the four planted faults.

The plots below come from `make plots`, which runs the ac and function benches at tt on the schematic and draws them with `scripts/plot_results.py`.

![Gain of the three codes at tt](doc/plots/gain_tt.png)

![Wake-up from power-down and a 1 MHz tone at tt](doc/plots/wakeup_tt.png)

The 24 and 18 dB codes give 24.2 to 24.4 dB and 18.5 to 18.8 dB at 1 MHz over the corners (ac bench). The core draws 0.77 mA at ss_cold, 1.14 mA at tt and 1.61 mA at ff_hot (ac bench operating point), and ready rises 3.012 to 3.013 us after en (function bench, three corners).

That run took 41 minutes of wall time on 8 cores (an earlier run of the same benches took 38.5), against a target of 30 minutes. The longest single runs were the wakeup bench (16.5 minutes for its 40 us record with a reference core, 13 runs with the mismatch samples), the leakage bench (17.7 minutes for eight cores), the supply bench with the gate view (6.1 minutes) and the function bench (2.1 minutes). Every other bench run takes under 20 seconds.

## 3. Use

The project needs the sky130A kit in `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Yosys, Icarus Verilog, Verilator and the sign-off command `signoff`, all of which are on the project's machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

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
| `make layout-plot` | `doc/plots/bba_gmr_layout.png` | view of the drawn gm-R core |
| `make plots` | `doc/plots/gain_tt.png`, `doc/plots/wakeup_tt.png` | gain and wake-up curves at tt |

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
| `layout/` | Magic Tcl scripts that draw and extract bba_gmr |
| `spice/` | hand-written levels above the leaves, the held core for operating-point benches, the two sequencer views |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice testbenches run by `signoff` |
| `scripts/` | synthesis script, netlist converter, tone measurement, finger merge of the extraction, crossing and mismatch records, plots |
| `tb/` | the sequencer's Icarus reset test |
| `tests/` | unit tests of the measurement scripts, planted faults |
| `design/pair_sizing/` | the input pair sizing runs |
| `design/crossings/` | the configuration of the crossed corners, outside CI |
| `doc/` | pair sizing note, design review, design notes of each block, crossing and mismatch records, plots |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
