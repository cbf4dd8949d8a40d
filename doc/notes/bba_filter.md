<!-- ======================================================================= -->
<!-- bba_filter.md   Design notes of the output filter and output stage      -->
<!-- ======================================================================= -->

# bba_filter design notes

## 1. Design

The filter is a fully differential multiple-feedback low-pass around one two-stage Miller OTA. Each half of bba_filter_rc holds R1 = 20 kohm from the gm-R output to the internal node, R2 = 40 kohm from that node to the opposite OTA output, R3 = 5 kohm to the OTA summing node and C2 = 0.55 pF from the summing node to the opposite OTA output. C1 sits across the two internal nodes as two 0.73 pF MIM capacitors with swapped plates, so the bottom-plate load is the same on both nodes. Every resistor is built from 10 kohm res_high_po units (W = 1.41 um), which keeps R2/R1 a ratio of identical units. The outp half is driven from xn, so the differential gain from xp/xn to outp/outn is +2 at low frequency.

C1 and C2 are smaller than the ideal-OTA formulas give (4.4 pF single-ended and 0.58 pF, against 2.9 pF and 0.55 pF here), because the finite OTA gain near f0 lowers f0 and raises Q. The values were trimmed on the schematic at tt to f0 = 7.0 MHz and Q = 0.72.

The OTA takes 60 uA in an NMOS pair (W/L = 56/0.7), PMOS loads whose gates are set by a 100 kohm resistive sense of the first-stage outputs, and a PMOS common-source second stage of about 102 uA a side. Each side's sink is split in two. M8P and M8N (W = 8 um) take their gate from the CMFB (cm_i) directly, and M7P and M7N (W = 12 um) form a class-AB sink whose gate is driven from the PMOS gate of its own side (o1p for M7P) through a MIM capacitor CG and held at the DC of cm_i by a res_high_po resistor RG (section 2). The output CMFB senses the OTA outputs through 150 kohm resistors, compares them with vcm in an NMOS pair, and sets the sinks through a PMOS mirror (cm_o) into an NMOS diode (cm_i). Compensation is 0.6 pF with a 1.9 kohm nulling resistor a side. A 16 uA bleed on each first-stage output keeps the second stage conducting while the pair is cut off. At wake-up the MFB network holds the pair gates low, and the bleed alone then sets the current that charges the outputs and CK up from vss (section 4). In power-down the local inverter pulls the bias diode, the CMFB diode and the OTA outputs to vss and the PMOS gates to vdd, and the class-AB gates follow cm_i to vss through RG.

The OTA outputs (ota_p, ota_n) carry the feedback of R2 and C2. A kickback network in bba_filter_rc, outside the feedback, sits between each OTA output and the macro's output pin: RK (1.0 kohm of res_high_po) in series and CK (7.3 pF of MIM) from the pin to vss (section 2).

## 2. Output stage for the sampling ADC

### 2.1 Load

The outputs drive the two 2 pF sampling capacitors of a 20 MS/s ADC. Each capacitor tracks the pin for 25 ns through a switch of about 100 ohm and is then cut off and returned to vdd/2 for the conversion, so every track phase opens with a charge step of up to 0.5 pC a side. Into this load the class-A output stage (100 uA sinks, no network) gave -54.93, -48.76 and -64.30 dBc of HD3 on the held values at tt, ss_cold and ff_hot (commit b4c1e3c, extracted leaves), against -65.64, -61.64 and -67.17 dBc into a static 2 pF. The step reached the OTA input before either stage could act: the output fell by charge sharing and C2 passed the step to the pair, whose differential input jumped by 257 to 284 mV at a track start, far past the 0.1 V of effective overdrive (2/(gm/Id)) of the pair. The held values of this section come from the adc_load bench (`benches/adc_load.sp`, fitted by `scripts/held.py`), run by `signoff sim signoff/bosbeatamp.toml adc_load --corner tt,ss_cold,ff_hot --samples 0`, which also runs each corner moved to 1.62 V and 85 C. The bench holds the whole core in its run state as the hd3 bench does, with the ADC's sampling network and clock from `benches/adc_sampler.spice` (20 MHz, 150 ps edges). It scales the source for 1.0 Vpp by a 1 MHz .ac in which the ADC's mean load (the period over 2 pF, to vdd/2) stands beside the tracking capacitors, reads a held value where each track phase ends, and fits the 60 held values from 6 to 9 us. It also gives the largest step of the OTA's differential input (v(sp) - v(sn) of bba_ota) over 5 ns from each track start. A run takes about 60 s of ngspice on the extracted leaves. Sections 2.4 and 4 give figures of an earlier design deck, since replaced by the bench, which read one held value 1 ns into each hold phase and set the source for 1.0 Vpp at the pins with the ADC tracking, so its held values were 0.97 to 0.99 Vpp.

### 2.2 Sizes

Both measures act together. The network takes the step and the class-AB sink takes back what reaches the OTA. The sizes of the output stage, and of the bleed and second stage that set the wake-up from power-down (section 4), are listed below with their reasons.

| Device | Size | Reason |
|---|---|---|
| RK (RKP, RKN) | res_high_po 1.41 um by 3.2 um, 1.01 kohm | with CK and the tracking ADC a pole near 17 MHz; the change costs 0.14 dB at 4 MHz at tt and 0.20 dB at ss_cold (ac bench, extracted leaves) |
| CK (CKP, CKN) | four 30 um MIM units, 7.3 pF | charge sharing with 2 pF moves the pin by 0.21 of what it moved before, and RK turns that into a current of about 55 uA at full swing, which the OTA supplies within its bias |
| M7P, M7N | W = 12 um (6 fingers), L = 0.5 um | class-AB part of the sink, 60 uA at rest, driven with the PMOS of its side |
| M8P, M8N | W = 8 um (4 fingers), L = 0.5 um | DC part on cm_i, so the CMFB keeps 0.4 of its gain above the RG corner; M7 + M8 stay 10 times MD, so the rest current and the CMFB balance are unchanged |
| CG (CGP, CGN) | MIM 15.5 um, 0.49 pF | about 7 times the gate capacitance of M7 as estimated from its area and overlap, so near 0.87 of the o1 swing reaches the sink gate |
| RG (RGP, RGN) | res_high_po 0.35 um by 340 um, 339 kohm | corner of 0.84 MHz with CG and the gate, a pole-zero doublet (0.84 and about 2.1 MHz) that stays well below the 4.4 MHz crossover of the OTA common-mode loop |
| MKP, MKN | W = 6.4 um (4 fingers), L = 1 um | bleed of 16 uA a side, 1.6 times MB. With the pair cut off at wake-up it is the only current in M3, and M6 passes 2.25 times it (about 36 uA a side, against 12 uA with the former 4 uA bleed) into the outputs and CK |
| M6P, M6N | W = 63 um (9 fingers of 7 um), L = 0.5 um | 2.25 times M3, which now carries 30 uA of the pair and 16 uA of the bleed, so the rest current stays near 102 uA a side (12 fingers would give about 138 uA) |

The class-AB drive leaves the quiescent current as it was, because the gates of M7 rest at cm_i (1.2946 mA at tt in the ac and held decks on the extracted leaves, before and after that change). With the 16 uA bleed and M6 at 9 fingers the macro draws 1.3185 mA at tt in the ac bench on the extracted leaves, and 1.3211 mA on the schematic.

### 2.3 Held values

The table below gives the held values of the 30 dB code from the adc_load bench at commit 2b2285e, with the bleed and M6 sizes of section 2.2, on the extracted leaves and, in the last two columns, on the schematic (`--schematic`). The source is scaled with the ADC's mean load, which comes out 2 to 3% above 1.0 Vpp on the held values, so the HD3 figures are slightly pessimistic.

| Corner | HD3, dBc | Gain, dB | Held swing, Vpp | OTA input step, mV | Common-mode excursion, mV | HD3, schematic, dBc | Gain, schematic, dB |
|---|---|---|---|---|---|---|---|
| tt | -64.66 | 30.34 | 1.022 | 28.5 | 3.3 | -64.74 | 30.40 |
| ss_cold | -60.54 | 30.29 | 1.016 | 27.9 | 5.5 | -60.65 | 30.34 |
| ff_hot | -66.26 | 30.09 | 1.027 | 28.7 | 3.0 | -66.34 | 30.16 |
| tt at 1.62 V, 85 C | -59.76 | 30.00 | 1.020 | 28.4 | 5.3 | -59.81 | 30.06 |
| ss_cold at 1.62 V, 85 C | -60.81 | 30.28 | 1.016 | 26.8 | 5.0 | -60.85 | 30.33 |
| ff_hot at 1.62 V, 85 C | -58.19 | 29.56 | 1.025 | 29.6 | 6.1 | -58.20 | 29.62 |

The worst is -58.19 dBc at ff_hot moved to 1.62 V and 85 C, 3.2 dB inside the -55 dBc of the row hd3_sampled_1mhz_hot_low_supply. At commit 34ed7fa, before the bleed change, the extracted leaves gave -64.71, -60.52 and -66.33 dBc at the three corners and -58.31 dBc at worst. The common-mode excursion is the peak-to-peak of the output common mode over the fitted window, charge steps included; the class-A stage gave 55 to 71 mV. The held gain is 0.09 to 0.29 dB under the gain of the ac bench, the cost of RK against the ADC's mean load.

### 2.4 What each part does

Each part was taken out in turn on the schematic at ss_cold (scratch netlists, the earlier design deck). The table below gives the result.

| Output stage | HD3, dBc | OTA input step, mV | Held common mode, mV |
|---|---|---|---|
| Class-AB sink and network (as built) | -59.25 | 28.7 | +0.55 |
| Class-A sink (M7 20 um on cm_i) and network | -59.14 | 31.6 | +2.21 |
| Class-AB sink, no network | -49.96 | 308.0 | +1.57 |
| Every sink coupled, no M8, and network | -59.11 | 27.2 | +0.25 |

The network does most of the work. With it, the sink must supply about 55 uA at most, within the class-A bias, and the class-AB drive adds 0.1 dB of HD3 at ss_cold and holds the held common mode closer. The static hd3 bench gives -61.56 dBc at ss_cold on the extracted leaves, where the gm-R stage dominates, so the switched load adds a component between -70 dBc (in phase) and -62 dBc (in quadrature) at that corner.

### 2.5 Rows of the chain

The change keeps every row of the chain. The table below gives the figures of the 30 dB code on the extracted leaves before the change (commit b4c1e3c) and after it, from `signoff sim signoff/bosbeatamp.toml ac noise hd3 --corner tt,ss_cold,ff_hot --samples 0`, which also runs each corner moved to 1.62 V and 85 C. Noise is input-referred at 1 MHz, and the gains at 100 kHz and 4 MHz are relative to 1 MHz.

| Corner | Gain, dB | 100 kHz, dB | 4 MHz, dB | Noise, nV/rtHz | HD3 into 2 pF, dBc |
|---|---|---|---|---|---|
| tt | 30.535 / 30.526 | -0.143 / -0.134 | -0.434 / -0.570 | 5.793 / 5.797 | -65.64 / -65.70 |
| ss_cold | 30.575 / 30.564 | -0.097 / -0.086 | -0.918 / -1.117 | 5.216 / 5.219 | -61.64 / -61.56 |
| ff_hot | 30.196 / 30.190 | -0.226 / -0.220 | -0.178 / -0.271 | 6.282 / 6.285 | -67.17 / -67.24 |
| tt at 1.62 V, 85 C | 30.221 / 30.212 | -0.133 / -0.124 | -0.494 / -0.642 | 6.455 / 6.459 | -60.81 / -60.91 |
| ss_cold at 1.62 V, 85 C | 30.584 / 30.570 | -0.076 / -0.062 | -1.176 / -1.435 | 6.576 / 6.579 | -61.92 / -62.06 |
| ff_hot at 1.62 V, 85 C | 29.687 / 29.682 | -0.227 / -0.221 | -0.160 / -0.245 | 6.362 / 6.366 | -59.15 / -59.21 |

Noise moves by at most 0.0041 nV/rtHz. The 24 and 18 dB codes move alike: their HD3 into 2 pF is -61.47 and -62.19 dBc at worst (ff_hot at 1.62 V and 85 C), and their 4 MHz gain -1.43 dB at worst. The ac bench gives 1.2946 mA of core current at tt before and after the change. The supply bench at tt (`signoff sim signoff/bosbeatamp.toml supply --corner tt --samples 0`, extracted leaves, sequencer clocked) gives 1.2965 mA active and 0.0060 uA in power-down, against the 1.4 mA and 2 uA of the rows.

The bleed and M6 sizes of section 2.2 (section 4, slow wake from power-down) move these figures as in the table below. It gives the 30 dB code on the extracted leaves from `signoff sim signoff/bosbeatamp.toml ac noise hd3 loops adc_load --corner tt,ss_cold,ff_hot --samples 0` at commit 2b2285e.

| Corner | Gain, dB | 100 kHz, dB | 4 MHz, dB | Noise, nV/rtHz | HD3 into 2 pF, dBc |
|---|---|---|---|---|---|
| tt | 30.521 | -0.134 | -0.575 | 5.859 | -65.68 |
| ss_cold | 30.558 | -0.087 | -1.132 | 5.288 | -61.58 |
| ff_hot | 30.184 | -0.220 | -0.271 | 6.345 | -67.20 |
| tt at 1.62 V, 85 C | 30.206 | -0.125 | -0.649 | 6.528 | -60.87 |
| ss_cold at 1.62 V, 85 C | 30.564 | -0.063 | -1.453 | 6.651 | -62.03 |
| ff_hot at 1.62 V, 85 C | 29.674 | -0.222 | -0.246 | 6.435 | -59.17 |

Noise rises by 0.060 to 0.072 nV/rtHz, the gain at 4 MHz falls by at most 0.018 dB and HD3 moves by at most 0.04 dB. The 24 and 18 dB codes give -61.41 and -62.13 dBc of HD3 into 2 pF at worst (ff_hot at 1.62 V and 85 C) and -1.45 dB at 4 MHz at worst. The ac bench gives 1.3185 mA of core current at tt, and the supply bench at tt (`signoff sim signoff/bosbeatamp.toml supply --corner tt --samples 0`, extracted leaves, sequencer clocked) 1.3204 mA active and 0.0060 uA in power-down. The noise stretch row (5 nV/rtHz) stays missed at every corner, 6.345 nV/rtHz at ff_hot, as before the change.

## 3. Loop figures

The loops bench (`benches/loops.sp`) breaks the filter loop at the OTA outputs, ahead of RK, with the gm-R side modelled by 5 kohm to 0.9 V. Each loop is measured twice: with the ADC as it tracks (2 pF behind 100 ohm a side), and with the ADC cut off (`*_unloaded_*`). The gm-R common-mode loop does not reach the ADC in this bench, so its two figures are the same. The table below gives the margins in degrees from `signoff sim signoff/bosbeatamp.toml loops --corner C --samples 0` on the extracted leaves at commit 2b2285e, with the bleed and M6 sizes of section 2.2.

| Corner | Filter | Filter, cut off | OTA CM | OTA CM, cut off | gm-R CM | gm-R CM, cut off |
|---|---|---|---|---|---|---|
| tt | 120.5 | 118.4 | 84.5 | 83.3 | 71.6 | 71.6 |
| ss_cold | 121.4 | 120.1 | 87.4 | 85.7 | 70.5 | 70.5 |
| ff_hot | 104.9 | 106.6 | 81.7 | 80.9 | 72.9 | 72.9 |

The crossovers are 31.3, 51.3 and 18.6 MHz for the filter loop and 4.5 to 5.4 MHz for the OTA common-mode loop. RK isolates CK and the ADC from the OTA, so the filter loop sees a resistive load above 20 MHz, its crossover falls from 50 MHz to 32 MHz at tt and its margin rises above 90 degrees. The schematic (`--schematic`, same commit) gives 123.1, 123.7 and 110.5 degrees for the filter loop and 86.7, 89.8 and 83.7 degrees for the OTA common-mode loop at tt, ss_cold and ff_hot. Before the bleed change the extracted leaves gave 119.9, 120.7 and 104.2 degrees for the filter loop and 82.8, 85.3 and 80.2 degrees for the OTA common-mode loop.

The corner of RG enters the OTA common-mode loop. Above 0.84 MHz only M8 follows cm_i, so the loop gain steps down by 8 dB across a doublet at 0.84 and about 2.1 MHz and the crossover falls from 19 MHz to 4.5 MHz. The bench writes the loop gain (`loops_cmfb.txt`) and prints it at 100 kHz and 3 MHz. The table below gives it at tt on the extracted leaves with the ADC tracking.

| Frequency | 0.1 MHz | 0.3 MHz | 0.84 MHz | 2 MHz | 3 MHz | 4.53 MHz | 10 MHz |
|---|---|---|---|---|---|---|---|
| Gain, dB | 29.2 | 26.8 | 18.8 | 8.7 | 4.2 | 0.0 | -6.9 |
| Phase, deg | -20 | -52 | -91 | -102 | -100 | -96 | -87 |

The phase dips to -102 degrees near 2 MHz and recovers to -96 degrees at the crossover, because the crossover lies above the zero of the doublet.

## 4. Versions that did not work

**Floating substrate in the network.** The first bba_filter_rc had no vss pin, so the resistor bodies and wire loads landed on a floating internal net. Every operating point failed and ngspice silently fell back to a transient start. A vss port was added as the last pin of bba_filter_rc.

**Filter corner too low.** With C1 and C2 from the ideal formulas and Cc = 1.2 pF (OTA unity-gain frequency 62 MHz), the filter came out at f0 = 5.3 MHz and Q = 0.82. Cc was cut to 0.6 pF (88 MHz) and C1 and C2 were trimmed.

**R3 noise.** With R3 = 10 kohm the two R3 resistors gave 55% of the filter output noise at 1 MHz. R3 was halved, the pair was lengthened from 0.5 to 0.7 um against its flicker noise, and C1 and C2 were retuned. The filter's input-referred noise at tt fell from 52 to 46 nV/rtHz differential (.noise on the schematic).

**Output common-mode offset.** With L = 0.3 um loads and second stage, the second-stage current followed the difference in drain voltage between the load and the output device, and the output common mode sat 13 mV above vcm at ff_hot. L = 0.5 um brought it to 9 mV.

**Comparison in the bench.** A `>` in a `.control` expression is read as output redirection. The bench uses `gt`.

**Class-A sink into the switched ADC.** With M7 as a 100 uA class-A sink and the outputs straight at the pins, the held values gave -54.93 dBc at tt and -48.76 dBc at ss_cold (extracted leaves, section 2.1), and the OTA input stepped by 272 and 284 mV at the track starts. The kickback network and the class-AB sink were added (section 2).

**Class-AB sink alone.** With the class-AB sink and no network, the held values at ss_cold gave -49.96 dBc and the input step was 308 mV (schematic). No drive of the second stage can act before C2 passes the output's charge-sharing step to the pair. The network was added at the pins.

**Every sink coupled.** With all of M7 (W = 20 um) coupled from o1 through 0.49 pF and 339 kohm and no DC part, the corner of RG was a pole inside the OTA common-mode loop, and its margin fell to 27.6 degrees at tt (25.2 with the ADC cut off, schematic). A corner low enough to be the loop's dominant pole would need a resistor of many megohm. The sink was split into M7 (coupled) and M8 (on cm_i), which leaves a doublet in place of a pole (section 3).

**Slow wake from power-down.** Power-down leaves the OTA outputs and CK at vss. At wake-up the MFB network holds the pair gates low while the gm-R outputs are low, so the pair is cut off and only the bleed flows in M3. With the bleed at 4 uA and M6 at 3 times M3, the outputs and CK charged so slowly that the filter resistors dragged the gm-R outputs down with them. At ss_cold the output common mode was 0.406 V when fs was released at 1.86 us, and the gain from 3 to 4 us after en was 1.42 dB off its steady state, against the 0.5 dB of the row wakeup_gain (`signoff sim signoff/bosbeatamp.toml wakeup --corner ss_cold --samples 0` at commit 94a2d38, extracted leaves). The wake block of the model bench read an output common mode of 0.387 V in run at ss_cold (`signoff sim signoff/bosbeatamp.toml model --corner ss_cold --samples 0`, same commit). The wakeup bench used to start with the outputs at vdd, which hid this. The bleed was raised to 16 uA a side and M6 cut from 12 to 9 fingers, so the second stage keeps its rest current against the larger M3 current (section 2.2). On the schematic (`--schematic`, commit 83ae56e) the output common mode at the release is then 0.814 V and the gain error 0.0063 dB at ss_cold. The table below gives the wakeup bench on the extracted leaves at commit 2b2285e, from `signoff sim signoff/bosbeatamp.toml wakeup --corner tt,ss_cold,ff_hot --samples 0` and the same command with `--at temp=85 --at vdd=1.62`.

| Corner | Gain error, dB | Output common mode at the release of fs, V | Offset error, mV |
|---|---|---|---|
| tt | 0.0029 | 0.904 | 0.060 |
| ss_cold | 0.0067 | 0.814 | 0.051 |
| ff_hot | 0.0009 | 0.998 | 0.067 |
| tt at 1.62 V, 85 C | 0.0042 | 0.828 | 0.055 |
| ss_cold at 1.62 V, 85 C | 0.0029 | 0.825 | 0.053 |
| ff_hot at 1.62 V, 85 C | 0.0069 | 0.832 | 0.056 |

The model's wake block now gives an output common mode of 0.812 V in run at ss_cold, and the model bench an agreement of 0.0035 dB (`signoff sim signoff/bosbeatamp.toml model --corner ss_cold --samples 0`, commit 2b2285e). At every corner of the table the output common mode at the release lies within 1 mV of its operating point in the ac bench.

## 5. Layout of bba_filter_rc

The network is drawn by `layout/bba_filter_rc.tcl`, which `make layout` runs in Magic into `build/layout/bba_filter_rc.gds`. Every resistor unit is one straight res_high_po strip of the schematic's size (1.41 um by 42.18 um, and 1.41 um by 3.2 um for RK), every capacitor is a generator MIM, and every wire is an explicit box. The cell measures 186.0 um by 99.75 um (18,578 um2), of which the kickback network takes 70 um at each side. The estimated wire loads C1 to C8 are off the schematic, and `signoff/bosbeatamp.toml` simulates the extracted network.

### 5.1 Floorplan

The 16 units and two dummies stand in one row of 18 strips at a 2 um pitch, centred on the vertical axis of the cell. Each head reaches an m2 track by an m1 stub, in a channel of four tracks below the row and another above it, and a track that serves several nets is cut between them. C1A and C1B sit side by side above the upper channel, C2P and C2N below the lower one. The OTA outputs (ota_p, ota_n) run down m3 trunks at both sides of the row into the bottom plates of C2 and on, below C2, out to the lower heads of RKN and RKP, which stand outside the network near its bottom corners. The two blocks of CK stand beside the network, four units each in two rows, CKN on the left and CKP on the right. The upper head of each RK reaches the top plate of the lower inner unit above it on m4, the units of a block join their top plates (the output pin) on an m4 strip in the channel between the rows, and the bottom plates of a block join on an m3 strip in the same channel, which is taken to the outer substrate ring at its side. An inner substrate ring surrounds the network as before, and an outer one the whole cell.

The regions are listed below.

| Region | Content | Size, um |
|---|---|---|
| Resistor row | 16 units and 2 dummies, 2 um pitch | 35.4 x 46.3 |
| Channels | 4 m2 tracks each, 1 um pitch | 41.6 x 3.5 |
| C1 | C1A and C1B, 18.96 um each | 42.6 x 19.4 |
| C2 | C2P and C2N, 16.51 um each | 37.7 x 16.9 |
| RK | RKP and RKN, 1.41 um by 3.2 um, at x = ±33 um below CK | 1.4 x 7.4 each |
| CK | CKP and CKN, four 30 um units each at 33.2 um by 38 um pitch | 64.9 x 68.0 each |

### 5.2 Matching

The strips alternate between the two halves, and the right half of the row is the mirror of the left (P N P N P N P N, then N P N P N P N P), so both halves and each resistor have one centroid, at the centre of the row. The strips of each unit are given below, numbered 1 to 16 from the left, with the dummies at 0 and 17.

| Resistor | Positive half | Negative half |
|---|---|---|
| R1 (A, B) | 1, 16 | 15, 2 |
| R2 (A, B, C, D) | 14, 12, 5, 3 | 4, 6, 11, 13 |
| R3 (A, B) | 7, 10 | 8, 9 |

Both heads of each dummy are tied to vss. C1A (mp on the top plate) is on the left and C1B (mn on the top plate) on the right, drawn as mirror images, so each internal node carries one top plate and one bottom plate. mp reaches the top plate of C1A and the bottom plate of C1B at x = -4 um and +8 um, and mn the reverse at +4 um and -8 um. C2P and C2N are mirror images in the same way, and sp and sn leave their top plates at x = -4 um and +4 um. RKP and RKN stand at x = +33 um and -33 um, and the units of CKP are drawn flipped, so the kickback network is mirrored about the axis. The units are centred at x = ±43.0 um and ±76.2 um, in rows at y = 32 um and 70 um.

### 5.3 Extraction

The merged netlist holds the 24 devices of the schematic (CK merged to MF = 4), the two dummy strips and 77 wiring capacitors with 914.3 fF in all. signoff accepts it in its pex check, and its LVS matches 24 devices and 9 ports. Of the wiring, 346.2 fF lies between each pin (outp, outn) and vss, the m4 output strips over the m3 strip of the bottom plates and the plate overlaps, which holds CK 4.8% high. 68.8 fF lies between mp and mn and 24.9 fF between sp and ota_n (24.9 fF between sn and ota_p), almost all of it Magic's m4 to m3 overlap inside the MIMs, which the MIM model already counts. As in bba_gmr, every wiring capacitor is kept as Magic gives it, so the extracted network holds C1 and C2 about 5% high. The rest is small and balanced: 17.8 fF on mp against 17.0 fF on mn, 6.4 and 5.4 fF on sp and sn, and 15.7 and 15.6 fF from ota_p and ota_n to vss.

## 6. Layout of bba_ota

The OTA is drawn by `layout/bba_ota.tcl` in the manner of bba_gmr. Diffusion columns are joined by m2 straps inside each row, gates by m1 bars and m2 gate straps beside the row, rows by vertical m3 trunks and long runs by m4 tracks. The cell measures 88.4 um by 92.1 um (8,143 um2), of which the class-AB columns take 20.6 um at each side. The estimated wire loads C1 to C10 are off the schematic. Every device keeps the finger width of its schematic, because the SKY130 models bin on the width of one finger (section 9.5).

### 6.1 Floorplan

All rows are centred on one vertical axis. From the bottom they hold the bias devices, the input pair, the second-stage sinks (M7 and M8 in one row), and, in one n-well band, the loads and second-stage PMOS. The n-well band and everything above it stand 2 um higher than in the first drawing, which makes room for the two extra gate straps of the sink row. The passives lie above the well: the sense resistors, the nulling resistors and the CMFB capacitors in one band, and the Miller capacitors at the top. The CMFB pair and mirror sit to the right of the pair and the PMOS row, and the power-down switches to their left. The class-AB drive stands in a column at each side of the core: RG as a snake of 12 strips low in the column with both heads at the bottom, and CG above it at the height of the passives. A substrate ring (vss) surrounds the cell with three substrate tap lines across the core, which reach the ring on m1 over the RG snakes, and the n-well has its own tap ring (vdd).

The regions are listed below.

| Region | Content | Size, um |
|---|---|---|
| Bias | MT (4 fingers of 6 um); MCT and MB (4 um); MKP, MKN (4 fingers of 1.6 um each and 2 dummies); all L = 1 um | 8.0 x 6.0; 6.7 x 4.0; 13.2 x 1.6 |
| Input pair | M1P, M1N, 16 fingers of 7 um and 2 dummies, L = 0.7 um | 18.1 x 7.0 |
| CMFB pair | MC1, MC2, 4 fingers of 4 um and 2 dummies, L = 0.5 um | 6.8 x 4.0 |
| Sinks | M7P, M7N (6 fingers each), M8P, M8N (4 each), 2 um fingers and 2 dummies; MD beside them | 17.7 x 2.0; 1.9 x 2.0 |
| Loads and second stage | M3P, M3N (4 fingers each), M6P, M6N (9 each), 7 um fingers and 2 dummies in two islands, L = 0.5 um | 23.3 x 7.0 |
| CMFB mirror | MP1, MP2, MP3, one 4 um finger each | 3.6 x 4.0 |
| Power-down | MIN, MSB, MSD, MSP, MSN; MSL, MSC, MSR; MIP | 6.1 x 0.4; 3.4 x 0.4; 0.7 x 1.0 |
| Sense resistors | RSP, RSN (4 strips, 105 um); RCP, RCN (6 strips, 160 um) | 2.8 x 27.2; 4.5 x 27.3 each |
| Nulling resistors | RZP, RZN, 1.41 um by 7 um | 1.4 x 11.3 each |
| CMFB capacitors | CSP, CSN, 5 um | 6.9 x 5.4 each |
| Miller capacitors | CCP, CCN, 17 um | 18.9 x 17.4 each |
| Class-AB resistors | RGP, RGN (12 strips, 340 um) | 9.5 wide each |
| Class-AB capacitors | CGP, CGN, 15.5 um | 17.4 x 15.9 each |

### 6.2 Matching

The input pair is one row in units of one drain column (two fingers) in the order ABBA BAAB, so M1P and M1N share one centroid. One dummy finger at each end is tied to tail. The PMOS row holds M6 and M3 in two diffusions that meet at the axis with vdd on every shared source. From the left it holds a dummy, M6 as PNPN, M3 as PN and one single M6P finger, then one single M6N finger, M3 as NP, M6 as NPNP and a dummy. M6 has 9 fingers a side, an odd count that units of one drain column cannot give, so its odd finger takes the inner end of each island on a drain column of its own. Every unit has its mirror image in a unit of the same device, M3 keeps its centroid on the axis, and each M6 has its centroid 0.09 um off the axis on its own side from its single finger. The sink row holds ten units of one drain column in the order A C B D A B C A D B (A = M7P, B = M7N, C = M8P, D = M8N) with a dummy at both ends, so each unit of a P device has its mirror image about the axis in a unit of the N device. Its gate straps are cm_i, g7p and g7n, the last two taken out to the columns at their own side. MD, the reference of M7 and M8, sits beside them with a dummy on its vss side. The CMFB pair is one MC1 finger at each end about the two fingers of MC2, with a dummy at each end tied to ctail. MCT and MB share one diffusion with a dummy at its vss end and a shorted finger on ib_ota at the other, MT has a dummy at each end. The bleeds share one diffusion in units of one drain column in the order ABBA (A = MKP, B = MKN), with a dummy at both ends, so they share one centroid.

The Miller pairs are mirror images about the axis: RZP and CCP on the left, RZN and CCN on the right, with CCN drawn flipped. The sense resistors are mirrored the same way, RSP and RSN beside the axis with their vc1 heads joined across it, and RCP and RCN outside them with their vcs heads on one strap. RGP with CGP and RGN with CGN are mirror images in the side columns, CGN drawn flipped. g7p and g7n rise from the outer head of RG to the top plate of CG on trunks 41.5 um either side of the axis, cm_i reaches the inner heads from its m4 track at y = 8 um, and o1p and o1n reach the bottom plates of CG on m4 tracks extended from the passive band. o1p and o1n rise to the PMOS row and the passives on trunks 2 um either side of the axis, outp and outn on trunks 7 um either side and then up the outer edges of the cell to the Miller capacitors.

### 6.3 Extraction

The merged netlist holds the 44 devices of the schematic, 8 groups of shorted dummies and 197 wiring capacitors with 553.7 fF in all. signoff accepts it in its pex check, and its LVS matches 44 devices and 11 ports. The sense resistors extract at 104.99 um and 159.99 um and RG at 339.99 um, from snakes of 4, 6 and 12 strips whose generator length (27.19 um, 27.25 um and 28.561 um) was set for that. The table below gives the wiring on the nodes of the signal path.

| Net | Wiring, fF | Of which |
|---|---|---|
| o1p, o1n | 94.1, 93.7 | 22.2 and 22.6 to g7p and g7n (plate overlap inside CG); 14.8 between them |
| g7p, g7n | 41.4, 40.8 | 22.2 and 22.6 to o1p and o1n |
| outp, outn | 86.4, 87.9 | 26.3 to zp and zn (plate overlap inside CC); 17.2 and 17.6 to vss |
| inp, inn | 16.1, 16.4 | 3.3 and 3.2 to o1p and o1n |
| zp, zn | 30.7, 30.7 | 26.3 to the outputs |
| tail | 32.9 | |

## 7. Redrawn leaves against their schematics

The table below gives the figures with every leaf extracted and with every leaf on its schematic (`--schematic`), at tt and ss_cold, after the output stage was drawn. The held-value figures come from the earlier design deck of section 2.1, the rest from the ac and loops benches.

| Figure | tt, extracted | tt, schematic | ss_cold, extracted | ss_cold, schematic |
|---|---|---|---|---|
| ac.rel_4mhz_db | -0.570 | -0.569 | -1.117 | -1.070 |
| held.hd3_held_dbc | -63.38 | -63.87 | -58.85 | -59.25 |
| held.gain_held_db | 30.36 | 30.42 | 30.31 | 30.36 |
| loops.pm_filter_deg | 119.9 | 122.5 | 120.7 | 123.1 |
| loops.pm_filter_unloaded_deg | 117.8 | 120.4 | 119.4 | 121.9 |
| loops.pm_ota_cmfb_deg | 82.8 | 84.9 | 85.3 | 87.7 |
| loops.pm_ota_cmfb_unloaded_deg | 81.5 | 83.9 | 83.6 | 86.2 |
| loops.pm_gmr_cmfb_deg | 71.6 | 70.6 | 70.5 | 69.8 |
| loops.ugf_filter_mhz | 31.7 | 38.7 | 53.0 | 61.7 |

The drawn leaves move the gain at 4 MHz by at most 0.047 dB, the held HD3 by at most 0.49 dB and the phase margins by at most 2.6 degrees, against the budgets of 0.3 dB, 2 dB and 5 degrees. Both columns hold every leaf alike, so the moves include those of bba_gmr, bba_bias and bba_coupling, which were drawn before.

## 8. Extracted against schematic, first drawing

The table below gives the chain's figures when the OTA and the network were first drawn, before the output stage. Each extracted figure comes from `signoff sim signoff/bosbeatamp.toml BENCH --corner C --samples 0` at commit 2f9207b, where bba_gmr, bba_ota and bba_filter_rc are simulated from their extracted layouts and bba_bias and bba_coupling from their schematics. Each schematic figure comes from the same command at commit 5858008, where bba_ota and bba_filter_rc are simulated from their schematics with the estimated wire loads. The schematic was not run at ff_hot, nor were noise and wakeup on the extracted leaves at ff_hot.

| Figure | tt, extracted | tt, schematic | ss_cold, extracted | ss_cold, schematic | ff_hot, extracted |
|---|---|---|---|---|---|
| ac.gain_1mhz_db | 30.546 | 30.543 | 30.604 | 30.600 | 30.232 |
| ac.rel_4mhz_db | -0.457 | -0.437 | -0.953 | -0.885 | -0.193 |
| hd3.hd3_dbc | -65.35 | -65.35 | -61.35 | -61.34 | -66.97 |
| noise.input_nv | 5.757 | 5.754 | 5.180 | 5.176 | |
| loops.pm_filter_deg | 84.3 | 84.9 | 80.0 | 81.2 | 91.1 |
| loops.pm_ota_cmfb_deg | 68.7 | 70.7 | 68.9 | 70.2 | 68.0 |
| loops.pm_gmr_cmfb_deg | 71.7 | 71.7 | 72.2 | 72.2 | 70.7 |
| loops.ugf_filter_mhz | 50.2 | 54.6 | 63.2 | 67.9 | 37.7 |
| wakeup.offset_error_mv | 0.0000016 | 0.0000005 | 0.0000192 | 0.0000182 | |

The drawn leaves move the gain at 4 MHz by at most 0.068 dB (ss_cold), HD3 by at most 0.02 dB and the phase margins by at most 2.0 deg (OTA common-mode loop at tt), against the budget of 0.3 dB, 2 dB and 5 deg. The phase margin of the filter loop is at least 80.0 deg at the three corners against the row's 45 deg. The same runs hold every row of the configuration, the hot low-supply rows included (HD3 -59.1 dBc at ff_hot moved to 1.62 V and 85 C, the gain at 4 MHz -1.22 dB at ss_cold moved). The supply bench at tt gives 1.295 mA active and 0.0055 uA in power-down with both leaves extracted. At tt the function bench gives 30.54 dB, the leakage bench a gain drop of 0.116 dB and the model bench an agreement of 0.004 dB, with the model's filter fitted at f0 = 6.72 MHz and Q = 0.72. The startup and sequencer benches and the mismatch samples were not run on the drawn leaves.

Drawn alone (commit 397b789, OTA on its schematic), the network gave -0.479 dB, -0.975 dB and -0.211 dB at 4 MHz at tt, ss_cold and ff_hot. Its plate overlaps hold C1 and C2 about 5% high (section 5.3), which lowers the corner of the filter. The drawn OTA lowers the crossover of the filter loop by 4.3 MHz at tt. Scratch runs of the loops bench at tt with only the OTA extracted (49.2 MHz) put back 1.8 MHz when the plate overlap inside CC is left out, 3.1 MHz without the wiring on o1p and o1n, and 3.2 MHz without the wiring on outp and outn, so no single net accounts for the drop.

`signoff run` of a scratch copy of `signoff/bba_ota.toml` without its two override blocks gives SIGNOFF PASS in 20 s, with the worst phase margin 80.0 deg at ss_cold. The same copy of `signoff/bba_filter_rc.toml` fails only its row, with "bba_bias, bba_coupling has no layout yet; met on the schematic", because its ac bench holds those leaves.

DRC in Magic and KLayout, LVS and the pex check (`signoff run build/dev.toml --only drc,lvs,pex` on one leaf) take 10.8 s for bba_filter_rc and 11.7 s for bba_ota, and 13.8 s for both together, of which DRC is 9 to 10 s.

## 9. Failures met in the layout

### 9.1 Flipped MIM placed by its fixed box
The generator's MIM cell carries a fixed box 1.46 um narrower than its m3 on the side of the bottom-plate contact. Placed flipped, the cell lands by that box, so the first C1B and C2N overlapped C1A and C2P, and the extraction merged mp with mn and outp with outn. A flipped capacitor is now moved back onto its corner after placement.

### 9.2 Spacing of the MIMs to unrelated m3
The first exits from the top plates ended 0.5 um from the bottom plates, and the output trunks ran 0.5 um beside the bottom plates of C2 (Magic capm.11, 1.34 um to the MIM; KLayout capm.2b_a, 1.2 um to the bottom plate). The via3 of each exit now sits 1.5 um out from the capacitor, and the trunks 1.3 um or more from it.

### 9.3 Two 0.15 um fingers in one island
The gate contacts that the generator draws for two 0.15 um fingers in one diffusion do not line up with the gate bars and columns of the row. The extraction tied the second gate and the shared source column to the drain, so pc1 merged with vdd, and pd and cm_i with vss. Every power-down switch is now an island of its own, as in bba_gmr.

### 9.4 Gate strap join 5 nm short
The m2 piece that joins the pd_b gate straps of the two PMOS switch rows was drawn to overlap one of them by 10 nm, and the gate of MIP floated in the extraction. The join now overlaps both straps by at least 0.3 um.

### 9.5 Finger width of the bias devices
The first cut drew the tail, bias, bleed and CMFB pair devices in 2 um and 0.8 um fingers to fit them in one row, with nf changed in the schematic. The SKY130 models bin on the width of one finger, so the OTA tail fell from 59.4 uA to 56.5 uA (scratch .op of the two mirrors at tt). With both leaves extracted, the crossover of the filter loop at tt was 46.4 MHz (50.2 MHz now) and the active supply current of the macro 1.281 mA (1.295 mA now). Every device now keeps its schematic finger width: MT in its own row, MB and MCT in a second and the bleeds in a third, with their tops aligned, and the CMFB pair in two 4 um fingers a side. The schematic keeps its sizes.

### 9.6 Tap lines cut from the ring
Once the ring moved out to take in the class-AB columns, the three substrate tap lines across the core ended 20 um short of it, and the sinks' sources reached vss only through the substrate. signoff's LVS reported the first sink finger as joined to its net only through the well or substrate. The tap lines now reach the ring on m1, over the RG snakes.

### 9.7 Gate strap extension on the row's edge
The m2 strap that takes g7p and g7n out to the columns first ended on the computed edge of the row's gate strap, and the two did not touch, so CG and RG floated on a net of their own in the extraction. The extension now runs 1.85 um into the row's strap.
