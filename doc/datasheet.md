<!-- ======================================================================= -->
<!-- datasheet.md   bosbeatamp beat-frequency amplifier datasheet           -->
<!-- ======================================================================= -->

# bosbeatamp datasheet

## 1. Description

bosbeatamp is the beat-frequency (IF) amplifier of a short-range FMCW radar receiver, delivered as an analog hard macro in SKY130 (sky130A). It sits behind a 4-phase passive mixer and drives the 2 pF sampling capacitors of an ADC, one on each output. It gives 18, 24 or 30 dB of differential gain from 100 kHz to 4 MHz, wakes from an enable pin in 3 us and draws well under 2 uA in power-down with clk stopped, so it can be duty-cycled between chirps.

The chain is AC coupled. A first-order high-pass network (79 pF and 100 kohm a side, about 20 kHz) blocks the mixer's DC level and attenuates the near-DC TX leakage tone. A voltage-mode gm-R stage gives 24 dB. Its NMOS pair drives PMOS current sources that a continuous-time CMFB loop holds, and a res_high_po resistor across the outputs sets the gain without carrying bias current. The pair's tail is split in two halves, and the 24 and 18 dB codes close a switched res_high_po degeneration path between them, so every code keeps the whole load and the pair sees the same swing at full output in every code. The pair current comes from a constant-gm beta multiplier built on the same resistor type, so the gain of every code is a resistor ratio. A res_high_po divider from vdd onto the pair drains sets the gm-R common mode, so the cascodes keep their headroom when hot at low supply. A second-order multiple-feedback low-pass (f0 = 7 MHz, Q = 0.71) around one Miller-compensated two-stage fully differential OTA adds 6 dB and drives the ADC load at vdd/2. Its second stage sinks in class AB, and a series resistor with a capacitor to vss at each pin takes the charge step of the sampling ADC (section 7). A synchronous sequencer wakes the chain, holds the fast-settle switches of the coupling network for 36 clocks and raises ready after 59.

```
             bba_coupling           bba_gmr                         bba_filter
 inp ──┤Cc├──┬── gp ──►┌─────────────────────────┐ xp ─►┌──────────────────────┐
             Rb   fs   │ NMOS pair, cascodes,    │      │ bba_filter_rc (MFB)  │── outp ─ 2 pF
 inn ──┤Cc├──┴── gn ──►│ PMOS loads, load R,     │ xn ─►│ bba_ota + its CMFB   │── outn ─ 2 pF
          vcm_in       │ switched degeneration,  │      └──────────────────────┘
                       │ CMFB                    │
                       └─────────────────────────┘
 bba_bias: beta multiplier, start-up, vcm_in driver, vcm ─► ib_gmr ib_ota vcm_in vcm
 bba_sequencer: clk en gain[1:0] ─► pd_b fs g24 g18 ready
```

## 2. Ports

The macro has the ports below. Every input is static while the macro runs, except clk and en.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | mixer baseband, any DC level (0 V in the testbenches) |
| outp, outn | output | to the ADC's sampling capacitors, 2 pF a side at 20 MS/s, common mode vdd/2, about 1 kohm of source resistance and 7.3 pF to vss at each pin (section 7) |
| clk | input | 20 MHz, must be stopped in power-down. With clk running, the power-down current exceeds 2 uA |
| en | input | 1 wakes the macro, 0 powers it down at once without a clock |
| gain[1:0] | input | 00 = 18 dB, 01 = 24 dB, 10 or 11 = 30 dB |
| ready | output | 1 once the wake-up count has run |

## 3. Operating conditions

The macro is specified over the conditions below. The three corners of the results table are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors).

| Condition | Min | Typ | Max | Unit |
|---|---:|---:|---:|---|
| Supply, vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock frequency | | 20 | | MHz |
| Load, each output (sampling capacitor) | | 2 | | pF |

Every testbench drives the inputs from the linear time-invariant equivalent of a 4-phase passive mixer (240 ohm and 10 pF a side, noiseless in .noise) and the clock with 1 ns edges, and loads each output with 2 pF, static in every bench but the adc_load bench, where the ADC samples it (section 7).

## 4. Electrical characteristics

The table below gives every binding row of the specification over the three corners, with the typical figure at tt and the least and greatest over tt, ss_cold and ff_hot. Mismatch rows give the spread over their fixed-seed samples at tt, and the rows at 1.62 V and 85 C run each corner moved to that supply and temperature. The netlist column names what the bench simulated. "extracted layout" means every leaf that the bench holds from its extracted layout (Magic, capacitance only, fingers and MIM units merged under the schematic's device names), with the levels above in SPICE and estimated wire loads between blocks, and the kit's tie cells, buffers and logic cells from the kit's SPICE netlists. The run column names the run that gave each figure. CI 3759966 is the whole `signoff run signoff/bosbeatamp.toml` in the clean-clone `.ci/run` of commit 3759966, which ended SIGNOFF PASS, and the table is written from that run's values by `scripts/datasheet_table.py`.

<!-- results table: generated by scripts/datasheet_table.py, do not edit -->

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Netlist | Run |
|---|---|---:|---:|---:|---|---|---|---|
| Gain at 1 MHz, extracted core | three corners | 30.18 | 30.52 | 30.56 | dB | 28.5 to 31.5 | extracted layout | CI 3759966 |
| Gain at 100 kHz relative to 1 MHz, extracted core | three corners | -0.22 | -0.134 | -0.0867 | dB | -3 to 3 | extracted layout | CI 3759966 |
| Gain at 4 MHz relative to 1 MHz, extracted core | three corners | -1.132 | -0.575 | -0.271 | dB | -3 to 3 | extracted layout | CI 3759966 |
| Input-referred noise at 1 MHz, source noise excluded | three corners | 5.288 | 5.859 | 6.345 | nV/rtHz | ≤ 7 | extracted layout | CI 3759966 |
| HD3 at 1 MHz and 1.0 Vpp differential output, extracted core | three corners | -67.19 | -65.68 | -61.58 | dBc | ≤ -55 | extracted layout | CI 3759966 |
| HD3 at 1 MHz and 1.0 Vpp, mismatch samples | 10 samples | -66.12 |  | -65.21 | dBc | ≤ -55 | extracted layout | CI 3759966 |
| 1 MHz gain drop at the peak of a 40 mVpp 5 kHz leakage tone | three corners | 0.0935 | 0.115 | 0.172 | dB | ≤ 1 | extracted layout | CI 3759966 |
| Output offset 3 us after enable, distance from final | three corners | 0.0513 | 0.06 | 0.0669 | mV | ≤ 5 | extracted layout | CI 3759966 |
| Output offset 3 us after enable, mismatch samples | 10 samples | 0.0171 |  | 0.568 | mV | ≤ 5 | extracted layout | CI 3759966 |
| 1 MHz gain from 3 us to 4 us after enable, distance from steady state | three corners | 9.00e-04 | 2.90e-03 | 6.70e-03 | dB | ≤ 0.5 | extracted layout | CI 3759966 |
| 1 MHz gain from 3 us to 4 us after enable, mismatch samples | 10 samples | 6.00e-04 |  | 0.0187 | dB | ≤ 0.5 | extracted layout | CI 3759966 |
| Active supply current with the sequencer clocked | tt | 1.32 | 1.32 | 1.32 | mA | ≤ 1.4 | extracted layout | CI 3759966 |
| Power-down supply current with the clock stopped | three corners | 8.49e-03 | 8.73e-03 | 0.202 | uA | ≤ 2 | extracted layout | CI 3759966 |
| Whole macro from enable, 1 MHz gain in transient, typical | tt | 30.52 | 30.52 | 30.52 | dB | 28.5 to 31.5 | extracted layout | CI 3759966 |
| Whole macro from enable, 1 MHz gain in transient | three corners | 30.18 | 30.52 | 30.55 | dB | 28.5 to 31.5 | extracted layout | CI 3759966 |
| Phase margin of the gm-R common-mode loop | three corners | 70.49 | 71.65 | 72.88 | deg | ≥ 45 | extracted layout | CI 3759966 |
| Phase margin of the OTA in the low-pass loop | three corners | 104.9 | 120.5 | 121.4 | deg | ≥ 45 | extracted layout | CI 3759966 |
| Phase margin of the OTA common-mode loop | three corners | 81.7 | 84.53 | 87.37 | deg | ≥ 45 | extracted layout | CI 3759966 |
| Bias current within 5% of final, from enable or a supply ramp | three corners | 0.296 | 0.335 | 0.38 | us | ≤ 3 | extracted layout | CI 3759966 |
| Model against transistors, 1 MHz gain | three corners | 3.50e-03 | 4.00e-03 | 4.30e-03 | dB | ≤ 0.3 | model against held core, extracted leaves | CI 3759966 |
| Self-checking sequencer bench around the model | Icarus | 0 | 0 | 0 |  | ≤ 0 | RTL, netlist and model, Icarus | CI 3759966 |
| Outputs known after reset, Icarus | Icarus | 0 | 0 | 0 |  | ≤ 0 | RTL, netlist and model, Icarus | CI 3759966 |
| Worst setup slack, slow and fast libraries, 5% derate | slow and fast libraries | 36.45 | 36.45 | 36.45 | ns | ≥ 0 | routed sequencer | CI 3759966 |
| Worst hold slack, slow and fast libraries, 5% derate | slow and fast libraries | 0.23 | 0.23 | 0.23 | ns | ≥ 0 | routed sequencer | CI 3759966 |
| Routing and antenna violations of the routed sequencer | slow and fast libraries | 0 | 0 | 0 |  | ≤ 0 | routed sequencer | CI 3759966 |
| Gain at 1 MHz, each corner at 1.62 V and 85 C | corners at 1.62 V, 85 C | 29.67 | 30.21 | 30.56 | dB | 28.5 to 31.5 | extracted layout | CI 3759966 |
| Gain at 100 kHz relative to 1 MHz, each corner at 1.62 V and 85 C | corners at 1.62 V, 85 C | -0.222 | -0.125 | -0.063 | dB | -3 to 3 | extracted layout | CI 3759966 |
| Gain at 4 MHz relative to 1 MHz, each corner at 1.62 V and 85 C | corners at 1.62 V, 85 C | -1.453 | -0.649 | -0.246 | dB | -3 to 3 | extracted layout | CI 3759966 |
| Input-referred noise at 1 MHz, each corner at 1.62 V and 85 C | corners at 1.62 V, 85 C | 6.435 | 6.528 | 6.651 | nV/rtHz | ≤ 7 | extracted layout | CI 3759966 |
| HD3 at 1 MHz and 1.0 Vpp, each corner at 1.62 V and 85 C | corners at 1.62 V, 85 C | -62.03 | -60.87 | -59.16 | dBc | ≤ -55 | extracted layout | CI 3759966 |
| Gain at 1 MHz, 24 dB code | three corners | 23.81 | 23.97 | 23.97 | dB | 22.5 to 25.5 | extracted layout | CI 3759966 |
| Gain at 100 kHz relative to 1 MHz, 24 dB code | three corners | -0.229 | -0.14 | -0.09 | dB | -3 to 3 | extracted layout | CI 3759966 |
| Gain at 4 MHz relative to 1 MHz, 24 dB code | three corners | -1.131 | -0.575 | -0.271 | dB | -3 to 3 | extracted layout | CI 3759966 |
| Gain at 1 MHz, 18 dB code | three corners | 17.79 | 17.91 | 17.91 | dB | 16.5 to 19.5 | extracted layout | CI 3759966 |
| Gain at 100 kHz relative to 1 MHz, 18 dB code | three corners | -0.233 | -0.142 | -0.0915 | dB | -3 to 3 | extracted layout | CI 3759966 |
| Gain at 4 MHz relative to 1 MHz, 18 dB code | three corners | -1.131 | -0.575 | -0.271 | dB | -3 to 3 | extracted layout | CI 3759966 |
| HD3 at 1 MHz and 1.0 Vpp, 24 dB code | three corners | -70.5 | -70.2 | -66.79 | dBc | ≤ -55 | extracted layout | CI 3759966 |
| HD3 at 1 MHz and 1.0 Vpp, 18 dB code | three corners | -74 | -74 | -70.99 | dBc | ≤ -55 | extracted layout | CI 3759966 |
| HD3 at 1 MHz and 1.0 Vpp, 24 dB code, each corner at 1.62 V and 85 C | corners at 1.62 V, 85 C | -64.73 | -63.34 | -61.41 | dBc | ≤ -55 | extracted layout | CI 3759966 |
| HD3 at 1 MHz and 1.0 Vpp, 18 dB code, each corner at 1.62 V and 85 C | corners at 1.62 V, 85 C | -65.75 | -64.27 | -62.13 | dBc | ≤ -55 | extracted layout | CI 3759966 |
| HD3 of the held values at 1 MHz and 1.0 Vpp | three corners | -66.26 | -64.66 | -60.54 | dBc | ≤ -55 | extracted layout | CI 3759966 |
| Gain of the held values at 1 MHz | three corners | 30.09 | 30.34 | 30.34 | dB | 28.5 to 31.5 | extracted layout | CI 3759966 |
| HD3 of the held values at 1 MHz and 1.0 Vpp, each corner at 1.62 V and 85 C | corners at 1.62 V, 85 C | -60.81 | -59.76 | -58.19 | dBc | ≤ -55 | extracted layout | CI 3759966 |
| Gain of the held values at 1 MHz, each corner at 1.62 V and 85 C | corners at 1.62 V, 85 C | 29.56 | 30 | 30.28 | dB | 28.5 to 31.5 | extracted layout | CI 3759966 |
| Phase margin of the OTA in the low-pass loop, ADC cut off | three corners | 106.6 | 118.4 | 120.0 | deg | ≥ 45 | extracted layout | CI 3759966 |
| Phase margin of the OTA common-mode loop, ADC cut off | three corners | 80.88 | 83.33 | 85.75 | deg | ≥ 45 | extracted layout | CI 3759966 |
| Phase margin of the gm-R common-mode loop, ADC cut off | three corners | 70.49 | 71.65 | 72.88 | deg | ≥ 45 | extracted layout | CI 3759966 |

<!-- end of results table -->

The rows of the 24 and 18 dB codes are the project's own. Over 30 mismatch samples at tt the differential output DC offset of the 30 dB code has a standard deviation of 9.7 mV (`make mismatch`, extracted leaves, recorded in the mismatch record). The stretch row for HD3 (-60 dBc) is met at every corner, with -61.6 dBc at ss_cold. The stretch row for noise (5 nV/rtHz) is not, with 6.35 nV/rtHz at ff_hot.

## 5. Gain and noise

The plots below come from `make plots`, which runs the ac, noise and function benches at tt with every leaf extracted (commit 3759966). Across the band the gain stays within 0.58 dB of its 1 MHz value at every code, and the three codes fall alike at both edges, because they share one load and one filter. The high-pass corner of the coupling network lies near 20 kHz and the low-pass f0 near 7 MHz at tt. The input-referred noise of the 30 dB code falls from 14.8 nV/rtHz at 100 kHz, where the flicker noise of the pair dominates, to 5.86 nV/rtHz at 1 MHz and 5.5 nV/rtHz at 2.5 MHz. The specification binds the noise at 1 MHz only, and the dashed line marks its 7 nV/rtHz limit.

![Gain of the three codes at tt](plots/gain_tt.png)

![Input-referred noise at tt](plots/noise_tt.png)

## 6. Distortion and noise of each code

Every code keeps the whole gm-R load, and the 24 and 18 dB codes lower the gain by degenerating the pair, so the pair sees the same gate-source swing at the same output swing in every code. The lower codes therefore distort no more than the 30 dB code. The table below gives HD3 at 1 MHz and 1.0 Vpp differential output and the output swing at which HD3 reaches -55 dBc for each code, from `make swing` (the hd3 bench at eight swings from 0.2 to 1.2 Vpp, every leaf extracted, commit 9fc451e, recorded in the HD3 swing record). HD3 at 1.0 Vpp of every code is also a row of CI at the three corners and at 1.62 V and 85 C. The swing record and the noise table below predate the output stage of section 7. In run CI 3759966 the HD3 of every code at 1.0 Vpp lies within 0.2 dB of this table, and the noise of the 30 dB code is up to 0.07 nV/rtHz higher (results table).

| Code | HD3 at 1.0 Vpp, tt | ss_cold | ff_hot | Worst at 1.62 V and 85 C | Swing at -55 dBc, worst |
|---|---:|---:|---:|---:|---:|
| 30 dB | -65.6 dBc | -61.6 dBc | -67.2 dBc | -59.2 dBc (ff) | 1.19 Vpp (ff at 1.62 V, 85 C) |
| 24 dB | -70.2 dBc | -66.9 dBc | -70.5 dBc | -61.4 dBc (ff) | above 1.2 Vpp |
| 18 dB | -73.9 dBc | -71.2 dBc | -73.1 dBc | -62.1 dBc (ff) | above 1.2 Vpp |

The lower codes pay for their linearity in noise, because every noise source after the pair is referred to a lower gain and the two tail halves no longer share one source node. The table below gives the input-referred noise at 1 MHz of each code, from `signoff sim signoff/bosbeatamp.toml noise --corner tt,ss_cold,ff_hot --samples 0 --at gain_code=30,24,18` on the extracted leaves (commit 9fc451e). Only the 30 dB code is bound by the specification.

| Code | tt | ss_cold | ff_hot | Worst at 1.62 V and 85 C |
|---|---:|---:|---:|---:|
| 30 dB | 5.79 nV/rtHz | 5.22 nV/rtHz | 6.28 nV/rtHz | 6.58 nV/rtHz (ss) |
| 24 dB | 11.5 nV/rtHz | 10.6 nV/rtHz | 12.1 nV/rtHz | 13.3 nV/rtHz (ss) |
| 18 dB | 26.2 nV/rtHz | 24.1 nV/rtHz | 27.5 nV/rtHz | 30.4 nV/rtHz (ss) |

![HD3 against output swing for each code](plots/hd3_swing.png)

## 7. ADC interface

The outputs drive the two sampling capacitors of a 20 MS/s ADC directly. Each output pin is driven through a kickback network: 1.0 kohm of res_high_po in series from the OTA output, outside the filter's feedback, and 7.3 pF of MIM from the pin to vss. The ADC's charge step at the start of each track phase is shared with that capacitor, so the OTA sees about a tenth of the step at its input, and a class-AB sink in the OTA's second stage takes back the rest. The pins therefore have a source resistance of about 1 kohm up to the low-pass corner, and must drive only capacitive loads.

The ADC as tested is listed below. It is the adc_load bench's own model (`benches/adc_sampler.spice`), connected to outp and outn in place of the static 2 pF of the other benches.

| Item | Value |
|---|---|
| Sampling capacitor, each side | 2 pF |
| Track switch, each side | 100 ohm |
| Track time | 25 ns (swept over 12.5, 25 and 50 ns) |
| Hold and conversion phase | 25 ns, in which each capacitor is returned to vdd/2 through 100 ohm |
| Clock | 20 MHz at 25 ns of track, non-overlapping phases with 1 ns gaps and 150 ps edges |
| Held value | the differential voltage on the capacitors where the track switch opens |

The held values of the 30 dB code at 1 MHz are rows of CI at the three corners and at each corner moved to 1.62 V and 85 C (results table). The source is scaled so that the macro's output is 1.0 Vpp with the ADC's mean load, which puts the held values at 1.016 to 1.027 Vpp (run CI 3759966). In run CI 3759966 on the extracted leaves, HD3 of the held values is -64.7 dBc at tt and -60.5 dBc at ss_cold, and -58.2 dBc at worst at 1.62 V and 85 C (ff). Their gain is 0.1 to 0.2 dB under the small-signal gain, the cost of the series resistor against the ADC's mean load. The OTA's differential input steps by at most 29.6 mV at a track start, and the output common mode moves by at most 6.1 mV peak to peak.

The plot below gives HD3 of the held values against the track time, with the hold phase kept at 25 ns, from `make track-sweep` (commit 3759966, every leaf extracted, recorded in the track sweep record). A shorter track leaves less time for each kick to settle, which costs 0.4 to 0.8 dB of HD3 and 0.4 to 0.5 dB of held gain at 12.5 ns.

| Corner | HD3 at 12.5 ns | 25 ns | 50 ns | Gain at 12.5 ns | 25 ns | 50 ns |
|---|---:|---:|---:|---:|---:|---:|
| tt | -64.1 dBc | -64.7 dBc | -65.2 dBc | 29.87 dB | 30.34 dB | 30.53 dB |
| ss_cold | -60.1 dBc | -60.5 dBc | -61.0 dBc | 29.82 dB | 30.29 dB | 30.54 dB |
| ff_hot | -65.5 dBc | -66.3 dBc | -66.9 dBc | 29.65 dB | 30.09 dB | 30.20 dB |

![HD3 of the held values against track time](plots/track_sweep.png)

The filter loop and both common-mode loops keep their phase margins with the ADC tracking (2 pF behind 100 ohm) and with it cut off. Both cases are rows of CI (results table). The class-AB sink's coupling corner (0.84 MHz) leaves a pole-zero pair in the OTA common-mode loop, whose crossover lies near 4.5 MHz.

## 8. Wake-up

en rising wakes the macro. The sequencer passes en through a two-stage synchroniser to pd_b, which starts the bias and closes the fast-settle switches of the coupling network (fs) for 36 clocks (1.8 us at 20 MHz). ready rises 59 clocks after pd_b, at 3.0 us after en at the earliest and at most one clock period plus cell delays later. The timeline below gives the events at tt. The bias and common-mode times come from the block simulations of the model bench, and the ready times from the sequencer bench's phase sweep of en over one clock period in 25 steps, both in run CI 3759966 with every leaf extracted. The outputs start from vss, where power-down leaves them, and must charge the kickback capacitors (section 7).

| Event | Time after en at tt |
|---|---|
| pd_b rises (bias and switches enabled) | 1 to 2 clock periods |
| Tail current at 95% of final | 0.49 us after pd_b (0.82 us at ss_cold) |
| Output common mode within 10 mV of final | 0.97 us after pd_b, before fs falls at every corner (wakeup bench: 0.814 V at ss_cold when fs falls, against 0.812 V in run) |
| fs falls (coupling released) | 36 clocks after pd_b |
| ready rises | 3.000 to 3.050 us |

The wakeup bench holds the output offset 3 us after en within 5 mV of its final value and the 1 MHz gain from 3 to 4 us within 0.5 dB of steady state at every corner and mismatch sample (results table). The plot below is the whole macro at tt from the function bench, woken by its sequencer with a 1 MHz tone applied after ready.

![Wake-up from power-down and a 1 MHz tone at tt](plots/wakeup_tt.png)

## 9. Leakage tone and chirps

The real-number SystemVerilog model (model/bosbeatamp_model.sv) takes the gain, the cubic term and the input noise of each code, the high-pass time constants, the low-pass f0 and Q and the wake-up timeline from block simulations at the corner, and runs at a fixed 1 ns step. Its noise is white input noise at the .noise density of the core at 1 MHz with a fixed seed, which is an estimate, because ngspice devices make no noise in a transient. The model bench holds its 1 MHz gain within 0.004 dB of the transistor .ac gain at each corner (results table). The parameters at each corner are given in the model notes.

The long records run on the model (`make records`, parameters from the tt corner, recorded in the chirp record). A 50 us chirp carries the 1.33 MHz beat of a 10 m target under a 1 GHz, 50 us chirp (10 mVpp differential) beside the 40 mVpp differential 5 kHz leakage tone, both applied from ready, with the leakage starting at its peak. The figures below are model figures.

| Figure | Value |
|---|---|
| Beat gain | 30.53 dB |
| Gain drop under the leakage, worst 8-period window | 0.034 dB |
| Leakage at the output, peak and at the end of the chirp | 638 mV and 166 mV |
| HD2 and HD3 of the beat, noise off | -70.5 and -85.6 dBc |
| Largest spur from 0.3 to 20 MHz, noise off | -79.2 dBc |

The leakage tone reaches the coupling network as a step, which passes at nearly the passband gain and decays with the 8.4 us time constant of the network. The cubic term acting on that standing leakage gives the second harmonic of the beat. In a train of four 30 us chirps with 20 us of power-down between them, ready came 3.025 to 3.050 us after each en and the gain over the first two periods after ready was within 0.08 dB of the same chirp's settled gain.

![Chirp output of the model](plots/records_chirp.png)

![Output spectrum of the chirp](plots/records_spectrum.png)

![Chirp train with power-down between chirps](plots/records_train.png)

The leakage row holds the 1 MHz gain drop under a 40 mVpp tone. A stronger tone compresses the full-scale beat first, most at ss_cold. The table below gives the differential leakage amplitude at which the 1 MHz gain drops by 1 dB, from `make leakage-sweep` (the leakage bench at 40 to 120 mVpp in eight steps, every leaf extracted, 30 dB code, commit 9fc451e, recorded in the leakage sweep record). Each figure is interpolated between the two swept amplitudes that bracket it. These are transistor figures, not model figures.

| Corner | 2 mVpp beat | Full-scale beat |
|---|---:|---:|
| tt | 83.8 mVpp | 76.0 mVpp |
| ss_cold | 80.0 mVpp | 69.2 mVpp |
| ff_hot | 90.0 mVpp | 84.5 mVpp |

The TX-RX isolation must therefore hold the leakage tone at the input below about 69 mVpp differential for a drop of at most 1 dB at every corner. The sweep predates the output stage of section 7, which moved the drop under the 40 mVpp tone from 0.169 to 0.172 dB at ss_cold (run CI 3759966).

## 10. Crossed corners

The three corners never pair low supply with heat, so every bench also ran at ten crossings of supply, temperature, process and passives (`make crossings` on commit 3759966, every leaf extracted, recorded in the crossed-corner record). The crossings are ss, tt, ff, sf and fs at 1.62 V and 85 C, fs and sf at 1.62 V and -40 C, sf at 1.98 V and 85 C, ss with low R and C at 1.62 V and -40 C, and ff with high R and C at 1.98 V and 85 C. The table below gives the worst figure of each row over those crossings. signoff reports every row that binds there as met.

| Figure | Limit | Worst over the crossings | Crossing |
|---|---|---:|---|
| Gain at 1 MHz, 30 dB code | 28.5 to 31.5 dB | 29.86 and 31.06 dB | ss low R and C, ff high R and C |
| Gain at 1 MHz, 24 dB code | 22.5 to 25.5 dB | 23.54 and 24.30 dB | ss low R and C, ff high R and C |
| Gain at 1 MHz, 18 dB code | 16.5 to 19.5 dB | 17.60 and 18.07 dB | ss at 1.62 V, 85 C, ff high R and C |
| Gain at 4 MHz relative to 1 MHz, any code | within 3 dB | -1.54 dB | ff high R and C |
| Gain at 100 kHz relative to 1 MHz, any code | within 3 dB | -0.29 dB | ss low R and C |
| Input-referred noise at 1 MHz, 30 dB code | at most 7 nV/rtHz | 6.58 nV/rtHz | ff high R and C |
| HD3 at 1 MHz, 1.0 Vpp, 30 dB code | at most -55 dBc | -60.3 dBc | sf at 1.62 V, 85 C |
| HD3 of the held values, 1.0 Vpp, 30 dB code | at most -55 dBc | -59.1 dBc | sf at 1.62 V, 85 C |
| Gain of the held values, 30 dB code | 28.5 to 31.5 dB | 29.78 and 30.78 dB | ss low R and C, ff high R and C |
| HD3 at 1 MHz, 1.0 Vpp, 24 and 18 dB codes | at most -55 dBc | -63.0 dBc | 24 dB code, sf at 1.62 V, 85 C |
| Gain drop under the leakage tone | under 1 dB | 0.38 dB | sf at 1.62 V, 85 C |
| Output offset 3 us after en, from final | within 5 mV | 0.065 mV | sf at 1.98 V, 85 C |
| Gain from 3 to 4 us after en | within 0.5 dB | 0.0074 dB | ss at 1.62 V, 85 C |
| Power-down current | at most 2 uA | 0.20 uA | ff high R and C |
| Phase margin, worst loop, ADC tracking or cut off | at least 45 deg | 70.5 deg | ss low R and C |
| Bias start-up | at most 3 us | 0.37 us | ss at 1.62 V, 85 C |

The crossing at 1.62 V and 85 C also stays in CI as rows of the project's own configuration for the gain, noise and HD3, and for the HD3 of the 24 and 18 dB codes (results table).

## 11. Sequencer

The sequencer (rtl/bba_sequencer.sv) is synchronous to clk, with en as the asynchronous clear of every register, so en low powers the macro down with the clock stopped. It drives the core through the outputs below.

| Output | Function |
|---|---|
| pd_b | en after two synchroniser stages, enables the bias and every block |
| fs | high for 36 clocks from pd_b, closes the fast-settle switches |
| g24, g18 | degeneration switches of the 24 and 18 dB codes, gated by pd_b; the gm-R leaf decodes the 30 dB switch from both |
| ready | high 59 clocks after pd_b, until en falls |

A self-checking testbench around the RTL and the model sweeps the phase of en across one clock period in 25 steps and checks pd_b, the 36 clocks of fs, ready between 3.0 us and 3.05 us plus 3 ns of cell delay after en, the gain controls, the model's 1 MHz gain of each code within 1.5 dB (17.77, 23.79 and 30.52 dB at tt), power-down with the clock held and en pulses shorter than the wake-up (run CI 3759966, no failure). It runs its own block simulations at tt for the model's parameters, so a fault in a leaf moves the gains that it checks. A reset test in Icarus finds no unknown output on the RTL or on the Yosys netlist. The stock OpenROAD flow places and routes the sequencer on sky130_fd_sc_hd at 20 MHz with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a 5% derate. It gives 36.4 ns of setup slack and 0.23 ns of hold slack with no routing or antenna violation, in 772 um2 of cells on a 37.5 um square die (flow bench, run CI 3759966).

![Routed sequencer](plots/bba_sequencer_layout.png)

## 12. Layout

Every analog leaf is drawn in Magic by its own Tcl script with the kit's device generators and explicit wires, and each is clean in DRC (Magic and KLayout) and matches its schematic in LVS in the sign-off of its own configuration (run CI 3759966). The leaves and their matching are listed below.

| Leaf | Area, um2 | LVS | Matching |
|---|---:|---|---|
| bba_bias | 14,572 | 55 devices, 8 ports | beta-multiplier pair and PMOS mirror interdigitated with dummies, Rs in four strips with end dummies |
| bba_coupling | 162,644 | 33 devices, 9 ports | the two 44-unit MIM arrays as one common-centroid checkerboard with dummy units at the row ends, Rb interdigitated, switches and bootstrap mirrored about the axis |
| bba_gmr | 19,375 | 47 devices, 12 ports | input pair as two rows of cross-coupled islands (AA BB over BB AA) on their own tail halves, the tail halves interdigitated about their reference, cascodes, PMOS sources and CMFB pair interdigitated with dummies, degeneration resistors mirrored about the axis with end dummies, their switches stacked on the axis |
| bba_filter_rc | 18,578 | 24 devices, 9 ports | resistor units of both sides interleaved, C1 in its two plate orders side by side, C2 mirrored, the kickback resistors and capacitor blocks mirrored about the axis |
| bba_ota | 8,143 | 44 devices, 11 ports | input pair common centroid with dummies, loads, second stage and CMFB pair interdigitated, class-AB and DC sinks in one interdigitated row, bleeds in one diffusion (ABBA), Miller RC pairs and class-AB coupling mirrored |

The five leaves take 223,312 um2, of which the coupling capacitors take most. Each leaf is ringed by substrate and n-well taps and labels its ports on metal. Every bench simulates the extracted netlists (Magic, capacitance only, fingers and MIM units merged under the schematic's names). Against the chain with only bba_gmr drawn, the drawn leaves move the 4 MHz gain by at most 0.07 dB, HD3 by 0.02 dB and the phase margins by at most 2.0 degrees (the drawn-chain notes). The gm-R core, redrawn with the switched degeneration, moves the 4 MHz gain by at most 0.058 dB and HD3 by at most 0.08 dB against its schematic (gm-R notes). The OTA and the filter network, redrawn with the class-AB sink and the kickback network, move the 4 MHz gain by at most 0.047 dB, the held-value HD3 by at most 0.49 dB and the phase margins by at most 2.6 degrees against their schematics (bba_filter notes).

![The five drawn leaves](plots/bba_chain_layout.png)

![Layout of bba_gmr](plots/bba_gmr_layout.png)

## 13. Use

The macro must be used as follows.

- en must stay low until vdd is within its range. The bias start-up and the sequencer's reset both assume that en rises after the supply.
- The input must be quiet from en until ready. A signal present when the fast-settle switches open is held on the coupling capacitors as an offset, which then decays with the 8 us time constant of the coupling network.
- Stop clk once en is low, because with clk running the power-down current exceeds 2 uA. en low resets the sequencer without a clock edge.
