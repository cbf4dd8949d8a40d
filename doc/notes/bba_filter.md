# bba_filter design notes

## 1. Design

The filter is a fully differential multiple-feedback low-pass around one two-stage Miller OTA. Each half of bba_filter_rc holds R1 = 20 kohm from the gm-R output to the internal node, R2 = 40 kohm from that node to the opposite output, R3 = 5 kohm to the OTA summing node and C2 = 0.55 pF from the summing node to the opposite output. C1 sits across the two internal nodes as two 0.73 pF MIM capacitors with swapped plates, so the bottom-plate load is the same on both nodes. Every resistor is built from 10 kohm res_high_po units (W = 1.41 um), which keeps R2/R1 a ratio of identical units. The outp half is driven from xn, so the differential gain from xp/xn to outp/outn is +2 at low frequency.

C1 and C2 are smaller than the ideal-OTA formulas give (4.4 pF single-ended and 0.58 pF, against 2.9 pF and 0.55 pF here), because the finite OTA gain near f0 lowers f0 and raises Q. The values were trimmed on the schematic at tt to f0 = 7.0 MHz and Q = 0.72.

The OTA takes 60 uA in an NMOS pair (W/L = 56/0.7), PMOS loads whose gates are set by a 100 kohm resistive sense of the first-stage outputs, and a PMOS common-source second stage of 100 uA a side with NMOS sinks. The output CMFB senses the outputs through 150 kohm resistors, compares them with vcm in an NMOS pair, and sets the sinks through a PMOS mirror (cm_o) into an NMOS diode (cm_i). Compensation is 0.6 pF with a 1.9 kohm nulling resistor a side. A 4 uA bleed on each first-stage output keeps the second stage conducting while the pair is cut off, so the CMFB can pull the outputs up from 0 V even when the MFB network holds the pair gates near 0.55 V. In power-down the local inverter pulls the bias diode, the CMFB diode and the outputs to vss and the PMOS gates to vdd.

## 2. Loop figures

The loops bench (benches/loops.sp, 2 pF a side, gm-R side modelled by 5 kohm to 0.9 V) gives the figures below, on the schematic, from `signoff sim` at each corner.

| Corner  | pm_filter_deg | ugf_filter_mhz | pm_ota_cmfb_deg | ugf_ota_cmfb_mhz |
|---------|---------------|----------------|-----------------|------------------|
| tt      | 84.9          | 54.6           | 70.7            | 20.7             |
| ss_cold | 81.2          | 67.9           | 70.2            | 20.9             |
| ff_hot  | 91.3          | 41.6           | 70.7            | 20.9             |

## 3. Versions that did not work

**Floating substrate in the network.** The first bba_filter_rc had no vss pin, so the resistor bodies and wire loads landed on a floating internal net. Every operating point failed and ngspice silently fell back to a transient start. A vss port was added as the last pin of bba_filter_rc.

**Filter corner too low.** With C1 and C2 from the ideal formulas and Cc = 1.2 pF (OTA unity-gain frequency 62 MHz), the filter came out at f0 = 5.3 MHz and Q = 0.82. Cc was cut to 0.6 pF (88 MHz) and C1 and C2 were trimmed.

**R3 noise.** With R3 = 10 kohm the two R3 resistors gave 55% of the filter output noise at 1 MHz. R3 was halved, the pair was lengthened from 0.5 to 0.7 um against its flicker noise, and C1 and C2 were retuned. The filter's input-referred noise at tt fell from 52 to 46 nV/rtHz differential (.noise on the schematic).

**Output common-mode offset.** With L = 0.3 um loads and second stage, the second-stage current followed the difference in drain voltage between the load and the output device, and the output common mode sat 13 mV above vcm at ff_hot. L = 0.5 um brought it to 9 mV.

**Comparison in the bench.** A `>` in a `.control` expression is read as output redirection. The bench uses `gt`.

## 4. Layout of bba_filter_rc

The network is drawn by `layout/bba_filter_rc.tcl`, which `make layout` runs in Magic into `build/layout/bba_filter_rc.gds`. Every resistor unit is one straight res_high_po strip of the schematic's size (1.41 um by 42.18 um), every capacitor is a generator MIM, and every wire is an explicit box. The cell measures 46.45 um by 99.75 um (4,633 um2). The estimated wire loads C1 to C8 are off the schematic, and `signoff/bosbeatamp.toml` simulates the extracted network.

### 4.1 Floorplan

The 16 units and two dummies stand in one row of 18 strips at a 2 um pitch, centred on the vertical axis of the cell. Each head reaches an m2 track by an m1 stub, in a channel of four tracks below the row and another above it, and a track that serves several nets is cut between them. C1A and C1B sit side by side above the upper channel, C2P and C2N below the lower one. The outputs run down m3 trunks at both sides of the row into the bottom plates of C2. One substrate ring (vss) surrounds the cell.

The regions are listed below.

| Region | Content | Size, um |
|---|---|---|
| Resistor row | 16 units and 2 dummies, 2 um pitch | 35.4 x 46.3 |
| Channels | 4 m2 tracks each, 1 um pitch | 41.6 x 3.5 |
| C1 | C1A and C1B, 18.96 um each | 42.6 x 19.4 |
| C2 | C2P and C2N, 16.51 um each | 37.7 x 16.9 |

### 4.2 Matching

The strips alternate between the two halves, and the right half of the row is the mirror of the left (P N P N P N P N, then N P N P N P N P), so both halves and each resistor have one centroid, at the centre of the row. The strips of each unit are given below, numbered 1 to 16 from the left, with the dummies at 0 and 17.

| Resistor | Positive half | Negative half |
|---|---|---|
| R1 (A, B) | 1, 16 | 15, 2 |
| R2 (A, B, C, D) | 14, 12, 5, 3 | 4, 6, 11, 13 |
| R3 (A, B) | 7, 10 | 8, 9 |

Both heads of each dummy are tied to vss. C1A (mp on the top plate) is on the left and C1B (mn on the top plate) on the right, drawn as mirror images, so each internal node carries one top plate and one bottom plate. mp reaches the top plate of C1A and the bottom plate of C1B at x = -4 um and +8 um, and mn the reverse at +4 um and -8 um. C2P and C2N are mirror images in the same way, and sp and sn leave their top plates at x = -4 um and +4 um.

### 4.3 Extraction

The merged netlist holds the 20 devices of the schematic, the two dummy strips and 73 wiring capacitors with 217.8 fF in all. signoff accepts it in its pex check, and its LVS matches 20 devices and 7 ports. Of the wiring, 68.8 fF lies between mp and mn and 24.9 fF between sp and outn (24.9 fF between sn and outp), almost all of it Magic's m4 to m3 overlap inside the MIMs, which the MIM model already counts. As in bba_gmr, every wiring capacitor is kept as Magic gives it, so the extracted network holds C1 and C2 about 5% high. The rest is small and balanced: 17.8 fF on mp against 17.0 fF on mn, 6.4 and 5.4 fF on sp and sn, and 16.7 and 16.5 fF on outp and outn, apart from the plate overlaps.

## 5. Layout of bba_ota

The OTA is drawn by `layout/bba_ota.tcl` in the manner of bba_gmr. Diffusion columns are joined by m2 straps inside each row, gates by m1 bars and m2 gate straps beside the row, rows by vertical m3 trunks and long runs by m4 tracks. The cell measures 47.45 um by 89.85 um (4,263 um2). The estimated wire loads C1 to C10 are off the schematic. Every device keeps the finger width of its schematic, because the SKY130 models bin on the width of one finger (section 7.5).

### 5.1 Floorplan

All rows are centred on one vertical axis. From the bottom they hold the bias devices, the input pair, the second-stage sinks, and, in one n-well band, the loads and second-stage PMOS. The passives lie above the well: the sense resistors, the nulling resistors and the CMFB capacitors in one band, and the Miller capacitors at the top. The CMFB pair and mirror sit to the right of the pair and the PMOS row, and the power-down switches to their left. A substrate ring (vss) surrounds the cell with three substrate tap lines across it, and the n-well has its own tap ring (vdd).

The regions are listed below.

| Region | Content | Size, um |
|---|---|---|
| Bias | MT (4 fingers of 6 um); MCT and MB (4 um); MKP, MKN (1.6 um); all L = 1 um | 8.0 x 6.0; 6.7 x 4.0; 6.3 x 1.6 |
| Input pair | M1P, M1N, 16 fingers of 7 um and 2 dummies, L = 0.7 um | 18.1 x 7.0 |
| CMFB pair | MC1, MC2, 4 fingers of 4 um and 2 dummies, L = 0.5 um | 6.8 x 4.0 |
| Sinks | M7P, M7N, 20 fingers of 2 um and 2 dummies; MD beside them | 17.7 x 2.0; 1.9 x 2.0 |
| Loads and second stage | M3P, M3N, M6P, M6N, 32 fingers of 7 um and 2 dummies, L = 0.5 um | 27.2 x 7.0 |
| CMFB mirror | MP1, MP2, MP3, one 4 um finger each | 3.6 x 4.0 |
| Power-down | MIN, MSB, MSD, MSP, MSN; MSL, MSC, MSR; MIP | 6.1 x 0.4; 3.4 x 0.4; 0.7 x 1.0 |
| Sense resistors | RSP, RSN (4 strips, 105 um); RCP, RCN (6 strips, 160 um) | 2.8 x 27.2; 4.5 x 27.3 each |
| Nulling resistors | RZP, RZN, 1.41 um by 7 um | 1.4 x 11.3 each |
| CMFB capacitors | CSP, CSN, 5 um | 6.9 x 5.4 each |
| Miller capacitors | CCP, CCN, 17 um | 18.9 x 17.4 each |

### 5.2 Matching

The input pair is one row in units of one drain column (two fingers) in the order ABBA BAAB, so M1P and M1N share one centroid. One dummy finger at each end is tied to tail. The PMOS row holds M6 and M3 in one diffusion with vdd on every shared source: M6 as PNPNPN, M3 as PNNP in the middle and M6 again as NPNPNP, which gives each of the four devices its centroid on the axis, with a dummy at both ends. The sinks alternate M7P and M7N finger pair by finger pair with a dummy at both ends, and MD, their reference, sits beside them with a dummy on its vss side. The CMFB pair is one MC1 finger at each end about the two fingers of MC2, with a dummy at each end tied to ctail. MCT and MB share one diffusion with a dummy at its vss end and a shorted finger on ib_ota at the other, MT has a dummy at each end, and each bleed has a dummy on its outer side.

The Miller pairs are mirror images about the axis: RZP and CCP on the left, RZN and CCN on the right, with CCN drawn flipped. The sense resistors are mirrored the same way, RSP and RSN beside the axis with their vc1 heads joined across it, and RCP and RCN outside them with their vcs heads on one strap. o1p and o1n rise to the PMOS row and the passives on trunks 2 um either side of the axis, outp and outn on trunks 7 um either side and then up the outer edges of the cell to the Miller capacitors.

### 5.3 Extraction

The merged netlist holds the 38 devices of the schematic, 8 groups of shorted dummies and 167 wiring capacitors with 465.6 fF in all. signoff accepts it in its pex check, and its LVS matches 38 devices and 11 ports. The sense resistors extract at 104.99 um and 159.99 um, from snakes of 4 and 6 strips whose generator length (27.19 um and 27.25 um) was set for that. The table below gives the wiring on the nodes of the signal path.

| Net | Wiring, fF | Of which |
|---|---|---|
| o1p, o1n | 66.6, 66.1 | 16.6 between them; 7.0 and 8.0 to their own output; 8.3 and 5.2 to vc1 |
| outp, outn | 89.5, 90.8 | 26.3 to zp and zn (plate overlap inside CC); 11.6 between them |
| inp, inn | 16.1, 16.4 | 3.3 and 3.2 to o1p and o1n |
| zp, zn | 30.7, 30.7 | 26.3 to the outputs |
| tail | 32.9 | |

## 6. Extracted against schematic

The table below gives the chain's figures with both leaves drawn. Each extracted figure comes from `signoff sim signoff/bosbeatamp.toml BENCH --corner C --samples 0` at commit 2f9207b, where bba_gmr, bba_ota and bba_filter_rc are simulated from their extracted layouts and bba_bias and bba_coupling from their schematics. Each schematic figure comes from the same command at commit 5858008, where bba_ota and bba_filter_rc are simulated from their schematics with the estimated wire loads. The schematic was not run at ff_hot, nor were noise and wakeup on the extracted leaves at ff_hot.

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

Drawn alone (commit 397b789, OTA on its schematic), the network gave -0.479 dB, -0.975 dB and -0.211 dB at 4 MHz at tt, ss_cold and ff_hot. Its plate overlaps hold C1 and C2 about 5% high (section 4.3), which lowers the corner of the filter. The drawn OTA lowers the crossover of the filter loop by 4.3 MHz at tt. Scratch runs of the loops bench at tt with only the OTA extracted (49.2 MHz) put back 1.8 MHz when the plate overlap inside CC is left out, 3.1 MHz without the wiring on o1p and o1n, and 3.2 MHz without the wiring on outp and outn, so no single net accounts for the drop.

`signoff run` of a scratch copy of `signoff/bba_ota.toml` without its two override blocks gives SIGNOFF PASS in 20 s, with the worst phase margin 80.0 deg at ss_cold. The same copy of `signoff/bba_filter_rc.toml` fails only its row, with "bba_bias, bba_coupling has no layout yet; met on the schematic", because its ac bench holds those leaves.

DRC in Magic and KLayout, LVS and the pex check (`signoff run build/dev.toml --only drc,lvs,pex` on one leaf) take 10.8 s for bba_filter_rc and 11.7 s for bba_ota, and 13.8 s for both together, of which DRC is 9 to 10 s.

## 7. Failures met in the layout

### 7.1 Flipped MIM placed by its fixed box
The generator's MIM cell carries a fixed box 1.46 um narrower than its m3 on the side of the bottom-plate contact. Placed flipped, the cell lands by that box, so the first C1B and C2N overlapped C1A and C2P, and the extraction merged mp with mn and outp with outn. A flipped capacitor is now moved back onto its corner after placement.

### 7.2 Spacing of the MIMs to unrelated m3
The first exits from the top plates ended 0.5 um from the bottom plates, and the output trunks ran 0.5 um beside the bottom plates of C2 (Magic capm.11, 1.34 um to the MIM; KLayout capm.2b_a, 1.2 um to the bottom plate). The via3 of each exit now sits 1.5 um out from the capacitor, and the trunks 1.3 um or more from it.

### 7.3 Two 0.15 um fingers in one island
The gate contacts that the generator draws for two 0.15 um fingers in one diffusion do not line up with the gate bars and columns of the row. The extraction tied the second gate and the shared source column to the drain, so pc1 merged with vdd, and pd and cm_i with vss. Every power-down switch is now an island of its own, as in bba_gmr.

### 7.4 Gate strap join 5 nm short
The m2 piece that joins the pd_b gate straps of the two PMOS switch rows was drawn to overlap one of them by 10 nm, and the gate of MIP floated in the extraction. The join now overlaps both straps by at least 0.3 um.

### 7.5 Finger width of the bias devices
The first cut drew the tail, bias, bleed and CMFB pair devices in 2 um and 0.8 um fingers to fit them in one row, with nf changed in the schematic. The SKY130 models bin on the width of one finger, so the OTA tail fell from 59.4 uA to 56.5 uA (scratch .op of the two mirrors at tt). With both leaves extracted, the crossover of the filter loop at tt was 46.4 MHz (50.2 MHz now) and the active supply current of the macro 1.281 mA (1.295 mA now). Every device now keeps its schematic finger width: MT in its own row, MB and MCT in a second and the bleeds in a third, with their tops aligned, and the CMFB pair in two 4 um fingers a side. The schematic keeps its sizes.
