<!-- ======================================================================= -->
<!-- README.md   bosbeatamp beat-frequency amplifier macro                  -->
<!-- ======================================================================= -->

# bosbeatamp

bosbeatamp is the beat-frequency amplifier of a short-range FMCW radar receiver, built as an analog hard macro in SKY130 (sky130A). It sits behind a 4-phase passive mixer and drives the two 2 pF sampling capacitors of an ADC. It gives 18, 24 or 30 dB of differential gain from 100 kHz to 4 MHz and is duty-cycled between chirps: a pin wakes it in 3 us and it draws nanoamperes in power-down.

## 1. Design

The chain is AC coupled. A first-order high-pass network (80 pF and 100 kohm a side, about 20 kHz) blocks the mixer's DC and most of the near-DC TX leakage. A voltage-mode gm-R stage gives 24 dB: an NMOS pair drives PMOS current sources that a continuous-time CMFB loop holds, and a tapped res_high_po resistor across the outputs sets the gain without carrying bias current. The pair current comes from a constant-gm beta multiplier whose resistor is also res_high_po, so the stage gain is a resistor ratio and holds over process and temperature. A second-order multiple-feedback low-pass (f0 = 7 MHz, Q = 0.71) around one Miller-compensated two-stage fully differential OTA adds 6 dB and drives the ADC load. A SystemVerilog sequencer wakes the chain from an enable pin and holds the fast-settle switches of the coupling network for 36 clocks of the 20 MHz clock.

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

RESULTS_TABLE

## 3. Use

The project needs the sky130A kit in `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Yosys, Icarus Verilog, Verilator and the sign-off command `signoff`, all of which are on the project's machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job, the whole macro woken from power-down by its sequencer and amplifying a 1 MHz tone at the typical corner, builds everything and runs with one command:

    make sim

The tests (the project's own unit tests, then `signoff run` on each configuration in `signoff/`, then the list of open items) run with:

    make check

CI runs `.ci/run`, which checks the tools and calls `make check`. `make test` runs the unit tests alone, and `signoff sim signoff/bosbeatamp.toml BENCH --corner CORNER` one bench at one corner.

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
| ready | out | 1 once the wake-up count has run, 3.0 to 3.05 us after en |

The input must be quiet from en until ready, because a signal present when the fast-settle switches open is held as an offset that decays with the 8 us time constant of the coupling network.

## 5. Files

| Path | Content |
|---|---|
| `xschem/` | leaf schematics: bba_bias, bba_coupling, bba_gmr, bba_ota, bba_filter_rc |
| `spice/` | hand-written levels above the leaves, the held core for operating-point benches, the two sequencer views |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice testbenches run by `signoff` |
| `scripts/` | synthesis script, netlist converter, tone measurement |
| `tb/` | the sequencer's Icarus reset test |
| `tests/` | unit tests of the measurement scripts, planted faults |
| `design/pair_sizing/` | the input pair sizing runs |
| `doc/` | pair sizing note, design review, design notes of each block |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
