<!-- ======================================================================= -->
<!-- bba_coupling.md   Design notes of the input coupling network           -->
<!-- ======================================================================= -->

# bba_coupling design notes

## 1. Design

Each side of the chain is AC coupled by Cc (C1, C2, 80 pF of MIM) into the gm-R gate (gp, gn), whose DC level Rb (100 kohm of res_high_po, 97.1 kohm at tt) ties to vcm_in. The corner lies near 20 kHz. The bottom plates sit on the mixer side (inp, inn), which is low impedance, so the bottom-plate parasitic does not load the gates.

During the fast-settle phase (fs high) M1 and M2 short gp and gn to vcm_in, and M3 joins gp to gn, so the release step is common mode. Their gates are driven by boot, which the bootstrap lifts to vcm_in plus vdd. C3 (22 um x 22 um) is charged to vdd through M4 while fs is low, with its bottom plate held at vss by M5. When fs rises, M9 and M10 pull the gate of M6 to the bottom plate, M6 puts the top plate on boot, and M7 lifts the bottom plate to vcm_in. While fs is low, M8 holds M6 off and M11, M12 pull boot down, with M11 as a cascode under the raised boot. M17 and M18 hold the gates at 0 V in power-down. M13, M14 and M15, M16 invert fs and pd_b.

## 2. Layout

The network is drawn by `layout/bba_coupling.tcl`, which `make layout` runs in Magic into `build/layout/bba_coupling.gds`. Every device comes from the kit's generators and every wire is an explicit box. The cell measures 435.5 um by 373.0 um (162,640 um2), and the capacitor array takes 83% of it. The estimated wire loads C4 to C7 are off the schematic, and `signoff/bosbeatamp.toml` simulates the extracted network.

### 2.1 Floorplan

The capacitor array fills the upper part of the cell, centred on the vertical axis of symmetry. Below it, on the same axis, sit the switch row (M1, M3, M2) and the pull-down row (M17, M18). The bias resistors lie below them with their gp and gn ends beside the axis, and the bootstrap rows and C3 lie to the right. One substrate ring (vss) surrounds the cell, with a substrate tap line across it under the switches, and the bootstrap rows have their own tap lines and two n-wells, one on vdd for M8, M13 and M15 and one on top for M4 and M6.

The regions are listed below.

| Region | Content | Size, um |
|---|---|---|
| Capacitor array | 8 rows of 11 units of 30 um x 30 um and a dummy at each row end, 33.2 um x 38.0 um pitch | 430.3 x 312.0 |
| Switches | M1, M3, M2, one island each, W = 4 um | 3.4 x 6.4 |
| Pull-downs | M17, M18, one island each | 2.8 x 2.7 |
| Bias resistors | R1 to R12 and two dummies, 34.05 um strips at a 2.5 um pitch | 33.2 x 38.2 |
| Bootstrap and inverters | M4 to M16 in four rows, two n-wells | 11.7 x 26.4 |
| Bootstrap capacitor | C3, 22 um x 22 um | 23.9 x 22.4 |

### 2.2 Matching

The 88 units of C1 and C2 alternate in every row, A (C1) and B (C2) on a checkerboard whose upper four rows are shifted by one column, so that rows 3 and 4 are alike. Each side is then symmetric about both axes of the array, and both centroids fall on its centre. A dummy unit closes each row at both ends (16 in all), with both plates on vss. The top and bottom rows have no dummy row beside them, because the routing channels already give every row the same neighbours within 4 um of its capacitors.

Every row has a routing channel above and below. An A unit reaches up to the channel above with an m3 tab from its bottom plate and an m4 tab from its top plate, and a B unit reaches down to the channel below. Each channel holds one strip pair a side, gp on m4 over inp on m3 low in the channel and gn over inn high in the channel, 2 um apart. The top plates are joined by one m5 trunk each, gp and gn 2.4 um either side of the axis, and the bottom plates by one m2 trunk each, inp and inn at 6 um. Each trunk crosses four units of either side. The generator's top-plate contact covers the middle fifth of each unit (ccov = 20), which keeps the flattened GDS at 9 MB.

Rb is split into six series units of 34.05 um a side, which hold the 97.1 kohm of one 210 um strip at tt (scratch ngspice run of both forms). The twelve strips run ABBA ABBA ABBA, A for the gn chain (R2 to R12) and B for the gp chain (R1 to R11), with a dummy tied to vss at each end. Neighbouring strips of a chain are joined in m1, and strips further apart by m2 jumpers over the other chain's joints. Both chains start at vcm_in on the two left strips and end on the two strips beside the axis, gp to the left of it and gn to the right.

M1 and M2 are mirror images about M3, which sits on the axis with gp and gn on its two columns. gp and gn run from the array to the pull-downs and the resistors on m3 risers 2.4 um either side of the axis, and every strap that crosses one riser crosses the other. boot falls by about 2.6 V when fs is released, so its trunk on the right has a mirrored stub on the left. The extraction of section 2.3 gives the couplings of gp and gn below.

| Net | To gp, fF | To gn, fF |
|---|---|---|
| vss | 137.41 | 136.02 |
| Own bottom plate (inp, inn) | 1287.64 | 1286.17 |
| Other bottom plate | 28.49 | 28.17 |
| gp to gn | 180.01 | 180.01 |
| boot | 0.528 | 0.531 |
| pd | 0.197 | 0.220 |
| vcm_in | 1.293 | 1.347 |

### 2.3 Extraction

`layout/extract.tcl` extracts the GDS in Magic with capacitance only, and `scripts/merge_fingers.py` merges the devices under the schematic's names. The 44 units of each side become C1 and C2 with MF = 44, the 16 dummy units one shorted dummy with MF = 16, and the four fingers of M7 and two of M6 one device each. The merged netlist holds the 33 devices of the schematic, two dummy resistors, the dummy capacitor and 111 wiring capacitors with 5.27 pF in all. Part of the coupling of each gate to its own bottom plate (1.29 pF) is Magic's m4 over m3 inside the units, which the capacitor model already counts. Even counted whole, it raises Cc by only 1.6%. signoff matches the layout with its schematic (33 devices and 9 ports) and accepts the merged netlist in its pex check.

### 2.4 Extracted against schematic

The table below gives the extracted network against the baseline, which simulated the schematic with its estimated wire loads and the extracted bba_gmr. Every extracted figure comes from `signoff sim signoff/bosbeatamp.toml BENCH --corner C --samples 0` with bba_coupling and bba_gmr extracted and the other leaves on their schematics. The baseline comes from the same command before the network was drawn.

| Figure | tt, extracted | tt, baseline | ss_cold, extracted | ss_cold, baseline |
|---|---|---|---|---|
| ac.gain_1mhz_db | 30.496 | 30.543 | 30.557 | 30.600 |
| ac.rel_4mhz_db | -0.437 | -0.437 | -0.885 | -0.885 |
| hd3.hd3_dbc | -65.35 | -65.35 | -61.34 | -61.34 |
| noise.input_nv, nV/rtHz | 5.781 | 5.754 | 5.198 | 5.176 |
| loops.pm_gmr_cmfb_deg | 71.74 | 71.74 | 72.20 | 72.20 |
| loops.pm_filter_deg | 84.88 | 84.88 | 81.19 | 81.19 |
| loops.pm_ota_cmfb_deg | 70.74 | 70.74 | 70.21 | 70.21 |
| wakeup.offset_error_mv | 0.0598 | 0.0000005 | 0.0515 | 0.0000182 |

The drawn network moves no figure past its budget. The gain at 1 MHz falls by 0.047 dB at tt, because the gates now carry about 0.5 pF of wiring (137 fF to vss and twice the 180 fF between gp and gn) against the 30 fF a gate of the former estimates, and the input noise rises by the same ratio. The wake-up offset reads 0.0668 mV at ff_hot. A hand estimate puts it on what is left of the imbalance between the two gates (1.4 fF more to vss on gp and 0.009 fF from fs on gn, among others), which no simulation has separated. It stays far inside its 5 mV.

Over 10 mismatch samples at tt (`signoff sim signoff/bosbeatamp.toml wakeup --corner tt --samples 10`, extracted) the wake-up offset spans 0.012 to 1.397 mV (sample 7) and the wake-up gain error 0.0013 to 0.017 dB, against 5 mV and 0.5 dB. The schematic gave 0.89 mV at most over its 10 samples in the last clean-clone run (README, section 2), and the nominal extracted offset is 0.06 mV, so the spread comes mostly from device mismatch. No mismatch run of the extracted network was made at ss_cold or ff_hot. The leakage bench at ss_cold (same command) gives a gain drop of 0.1731 dB under the 40 mVpp 5 kHz tone, where the last clean-clone run with the network on its schematic read 0.175 dB (README, section 2).

### 2.5 Check times

`signoff run build/dev.toml --only drc,lvs,pex -v`, with a scratch configuration of kind analog for this cell alone, took 41.6 s of wall time and 58 s of processor time, with DRC 40 s, LVS 7 s and pex 7 s.

## 3. Failures met

### Gate contacts of neighbouring fingers
The first bootstrap rows put devices of different gates into one island at L = 0.15 um. The generator staggers the gate contacts of neighbouring fingers to both ends, where the column run-outs of the straps below the row met them, and bottom, pgate, vcm_in and fs_b came out shorted to vss. Every device at L = 0.15 um is now an island of its own.

### Tap lines joined only through the substrate
The tap lines of the bootstrap rows and the pull-downs reached the ring only through the substrate, which signoff's LVS refuses. The tap line under the switches now runs across the whole cell into the ring, and a vertical tap line joins the bootstrap tap lines to it.

### DRC time of the capacitor array
With the generator's full top-plate contact the flattened GDS held 38 MB of via3 cuts, and KLayout's DRC took 135 s. The contact now covers the middle fifth of each unit, and the DRC takes 40 s.

### Coupling between the gate strips
With 0.8 um between the gp and gn strips of a channel the extraction gave 261 fF between the gates. The strips now stand 2 um apart, which gives 180 fF for 10.8 um more cell height.

### boot beside one riser
The first cut ran the boot trunk 3.2 um from the gn riser and far from the gp riser, so boot coupled 0.18 fF more to gn than to gp, and the wake-up offset read 0.169 mV at tt, 0.144 mV at ss_cold and 0.191 mV at ff_hot (same commands as section 2.4). The boot band and the trunk now have mirrored images left of the axis, and the imbalance is 0.003 fF.
