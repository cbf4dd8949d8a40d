# bba_bias design notes

## 1. Design

The core is a beta multiplier with K = 4 in nfet_01v8 at L = 1.8 um. M1 runs at 0.75 uA/um, and Rs is res_high_po. The PMOS diode M4 sits on the K side, because the unit side would need a PMOS and an NMOS diode in series, which does not fit in 1.62 V at ss_cold. The start-up branch (M5 to M8) pulls pb low while nb is low and turns off once M6 senses the core current.

vcm_in comes from a replica of the input pair's gate-source voltage (M22 at 0.75 uA/um, L = 1.8 um) on a res_high_po tail-drain resistor R2, so vcm_in is Vgs(pair) plus a tail drain level that scales like the tail's Vdsat under the constant-gm bias. The replica holds vcm_in through its own 10 uA while fs is low. While fs is high a folded current-mirror buffer follows a second replica (vref) and sources up to about 400 uA into the coupling capacitors. The buffer takes its bias from its own lines (nf, pf), so fs edges do not reach the core. vcm is half of vdd from a res_high_po divider.

The pair itself runs at L = 2.0 um and about 1.15 uA/um at tt, so the replica is not an exact copy of it. A matched replica (L = 2.0 um at 1.15 uA/um) raised the tail drain by 25 mV at ss_cold and 38 mV at ff_hot, but it took the cascode margin at ff_hot to 0.126 V and HD3 at ff_hot to -56.0 dBc (scratch runs on the schematic), so the replica stays at L = 1.8 um. The tail drain at ss_cold is 0.219 V from the ac bench's operating point.

## 2. Results

The figures below are from the schematic. The startup row comes from `signoff sim signoff/bosbeatamp.toml startup --corner C`. The other rows come from scratch decks with the same corner models, bba_bias loaded by diode-connected nfet_01v8 on ib_gmr and ib_ota.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup.settle_us (limit 3.0) | 0.28 | 0.31 | 0.27 |
| ib_gmr, uA | 26.2 | 18.2 | 36.6 |
| ib_ota, uA | 10.5 | 7.3 | 14.6 |
| vcm_in, V | 1.035 | 0.982 | 1.104 |
| tail drain level (vx), V | 0.315 | 0.241 | 0.390 |
| vcm, V | 0.895 | 0.805 | 0.985 |
| Supply current with fs low, uA | 78.7 | 55.1 | 109.6 |
| Supply current with fs high, uA | 421 | 294 | 579 |
| Power-down current, uA | 0.0001 | 0.0000 | 0.0004 |
| vcm_in at 0.95 V, us after pd_b | 0.43 | 0.73 | 0.28 |
| Peak buffer source current, uA | 588 | 373 | 883 |
| vcm_in step at fs release, mV | 8 | 10 | 7 |

The supply current at ff_hot with fs low exceeds 100 uA, because the constant-gm current rises 40% with low res_high_po. The 100 uA budget holds at tt. No mismatch run has been made.

## 3. Failures met

| Version | Cause | Fix |
|---|---|---|
| Start-up device M7 from pb into nb | With M7 on, the PMOS and NMOS diodes sat in series. At ss_cold the core locked at pb = nb = 0.53 V with 0.66 uA on ib_gmr and M6 too weak to end the start-up. | M7 pulls pb to vss. |
| Buffer fold sources on pb, switched at their sources | The fs edge coupled through the source capacitance of the 50 um fold sources into pb, and ib_gmr jumped 43% at fs release. | The buffer has its own bias lines nf and pf, and pf is pulled to vdd while fs is low. |
| Start-up pull-up M5 at W = 0.42 um, L = 20 um | The ss model card rejects that geometry (Pclm negative), so the ss run aborted. | L = 12 um. |
| Buffer mirrors at L = 0.5 um | Output resistance was low, and vcm_in sat 10 mV below vref with fs high. | L = 1 um, offset 3 to 5 mV. |
| Divider switch M42 at L = 0.15 um | It leaked 90 nA at ff_hot in power-down. | L = 0.5 um. |
| Bench capacitors with MF = 100 | The kit's cap_mim_m3_1 takes no MF parameter, so each Cc was 0.8 pF. | W = L = 200 um for 80 pF. |

## 4. Layout

The bias is drawn by `layout/bba_bias.tcl`, which `make layout` runs in Magic into `build/layout/bba_bias.gds`. Every device comes from the kit's Magic generators and every wire is an explicit box. Each row has horizontal m2 straps for its diffusion nets and gate bands, which run right into a routing channel beside the row's stack. There one m3 trunk for each net joins its straps, and a net that appears in two stacks is carried between the channels on an m4 track. The cell measures 159.1 um by 91.6 um (14,572 um2). The estimated wire loads C1 to C10 are off the schematic, and `signoff/bosbeatamp.toml` simulates the extracted bias.

### 4.1 Floorplan

The cell holds three stacks side by side, each with its channel on its right. Stack A holds the core and the larger devices, stack B the small switches and the start-up devices, and stack C the resistors. The NMOS rows fill the lower part of stacks A and B, and one n-well band across the top of both holds every PMOS row. Every row has a tap line under it that ties its sources, substrate taps under the NMOS rows and n-well taps under the PMOS rows. A substrate tap ring surrounds the cell, and an n-well tap ring runs inside the n-well band. Both rings and every tap line reach the vss or vdd trunks through m2 straps.

The regions are listed below, from the bottom of each stack.

| Region | Content | Size, um |
|---|---|---|
| Core | M2, M1, M2 in three islands, L = 1.8 um, 6.66 um fingers | 35.5 x 9.2 |
| Replicas | M22, M24 and the buffer tail M32 | 31.3 x 11.0 |
| Buffer | M38 with M33, M34 with M35; M29, M30 in a row of their own | 30.9 x 8.4; 8.0 x 8.4 |
| Buffer bias | M43, M26 | 4.5 x 7.5; 2.4 x 5.8 |
| Power-down of the outputs | M14 to M17, one finger each, beside the core in stack A | 4.7 x 6.4 |
| PMOS copies of pb | M3, M4, M19, M20, M21, M23, M25 in one row | 71.3 x 8.4 |
| Fold sources | M27, M28, M45 in one row | 57.5 x 7.6 |
| Output mirror | M37 with M36 at its centre | 46.7 x 6.6 |
| Switches and start-up, stack B | M10, M12; M8, M18, M47, M40, M41; M44; M31; M6; M7 | 6.1 x 37.9 |
| PMOS switches and start-up, stack B | M9, M13, M11, M39, M46; M42; M5 | 12.6 x 18.0 |
| Rs | R1, R6, R7, R8 and two dummies, 2 um pitch | 11.7 x 9.1 |
| Snakes | R2, R3, R4, R5, each along x with its heads on the right | 35.6 x 7.1; 35.8 x 14.6; 30.1 x 12.8 each |
| Channels | 13, 15 and 3 trunk columns at 1 um pitch | 13.5, 15.5 and 3.5 wide |

### 4.2 Matching

The core row is M2, M1, M2 in three islands of one L = 1.8 um row, four M2 fingers on each side of the two M1 fingers, so M1 sits on the centroid of M2. M1's source is vss and M2's is rs, so the three islands cannot share a diffusion. Every island has a dummy finger at each end tied to its own source.

Every PMOS copy of pb shares one diffusion of 31 fingers of 5 um at L = 2 um, the mirror M3, M4 as ABBA at its centre. In units of two fingers on one drain the row reads M23, M19, M20, M21, M19, then M3, M4, M4, M3, then M19, M21, M20, M19, M19, and M25's single finger closes the right end. A dummy at each end is tied to vdd and to nf. The fold sources M27 and M28 alternate ABBA ABBA AB in their own row with the diode M45 at the end, and the output mirror M37 has its diode M36 at the centre of its row.

Rs is split in the schematic into four series units, R1, R6, R7 and R8, of W = 1.41 um and L = 4.955 um each. The kit's res_high_po model puts one head of about 221 ohm in every device, so four units of the original 23.5 um in all would give 6.40 kohm against 5.57 kohm, and about 24% less bias current. The units are shortened to keep Rs at 5.57 kohm. The startup bench on the schematic gave ib_gmr of 26.25, 18.21 and 36.76 uA at tt, ss_cold and ff_hot with the units, against 26.17, 18.20 and 36.61 uA with one strip (`signoff sim signoff/bosbeatamp.toml startup --corner C`). The four strips stand side by side at a 2 um pitch with a dummy strip tied to vss at each end, and neighbouring heads are joined in m1 (rs1, rs2, rs3).

### 4.3 Extraction

`make layout` extracts the GDS in Magic with capacitance only (`layout/extract.tcl`), and `scripts/merge_fingers.py` merges the fingers of each device under its schematic name. The merged netlist holds the 55 devices of the schematic, 15 dummy transistors, 2 dummy resistors and 287 wiring capacitors with 1.30 pF in all. signoff's LVS matches 55 devices and 8 ports, and its pex check accepts the netlist (`signoff run build/dev.toml --only drc,lvs,pex`, a scratch configuration of kind analog for this cell alone).

Magic's length for a snake falls short of nx times its l, so every snake's l is set for the schematic's length. The lengths are listed below.

| Resistor | Generator | nx | l, um | Extracted, um | Schematic, um |
|---|---|---|---|---|---|
| R1, R6, R7, R8 | res_high_po_1p41 | 1 | 4.955 | 4.96 | 4.955 |
| R2 | res_high_po_1p41 | 4 | 32.90 | 130.01 | 130 |
| R3 | res_high_po_1p41 | 8 | 33.16 | 259.97 | 260 |
| R4, R5 | res_high_po_0p35 | 16 | 30.14 | 480.03 | 480 |

The trunks of one channel are packed into columns in three groups: nets of the core and the outputs, then vss and vdd, then the nets that swing at the fs and pd_b edges (fs, fs_b, pf, md, fa, fb, pg, tail, td, pd, pd_b). The tracks of the first and last groups keep 3 um apart. The switched nets couple 0.9 fF into ib_gmr and 3.2 fF into the start-up node sx. pd, which holds still once the bias runs, adds 0.2 fF and 1.7 fF.

DRC in Magic and KLayout, LVS and the pex check take 13 s of wall time together (12 s for DRC, 5 s for LVS, 4 s for pex, run side by side by `signoff run build/dev.toml --only drc,lvs,pex`).

### 4.4 Extracted against schematic

The table below gives each figure with the bias extracted (`signoff sim signoff/bosbeatamp.toml BENCH --corner C --samples 0` on the last layout) against the baseline, in which the bias was its schematic as it stood before drawing, with its estimated wire loads, and only bba_gmr was extracted. The other leaves are schematics in both. The startup figures of the baseline come from the same command on the schematic before the override of bba_bias was removed.

| Figure | tt, extracted | tt, baseline | ss_cold, extracted | ss_cold, baseline |
|---|---|---|---|---|
| startup.settle_us (limit 3.0) | 0.335 | 0.283 | 0.380 | 0.306 |
| ac.gain_1mhz_db | 30.549 | 30.543 | 30.591 | 30.600 |
| ac.rel_4mhz_db | -0.437 | -0.437 | -0.885 | -0.885 |
| hd3.hd3_dbc | -65.36 | -65.35 | -61.31 | -61.34 |
| noise.input_nv | 5.752 | 5.754 | 5.178 | 5.176 |
| loops.pm_gmr_cmfb_deg | 71.74 | 71.74 | 72.20 | 72.20 |
| loops.pm_filter_deg | 84.88 | 84.88 | 81.19 | 81.19 |
| loops.pm_ota_cmfb_deg | 70.74 | 70.74 | 70.21 | 70.21 |
| wakeup.offset_error_mv | 0.00032 | 0.0000005 | 0.00050 | 0.000018 |

The drawn bias moves the gain at 4 MHz by less than 0.001 dB and HD3 by at most 0.03 dB, against budgets of 0.3 dB and 2 dB. The loops bench drives the OTA and the gm-R CMFB from its own bias, so its margins cannot move with this cell. At ff_hot the startup figure is 0.296 us extracted against 0.267 us on the schematic. The supply bench at tt gives 1.296 mA of active current and 0.0056 uA in power-down with the bias extracted, against 1.295 mA and 0.0055 uA on the schematic before drawing. The hot, low-supply rows met at both corners: 30.26 and 30.61 dB of gain at 1 MHz, -60.69 and -61.74 dBc of HD3, and 6.40 and 6.51 nV/rtHz of noise at tt and ss_cold.

### 4.5 Failures met in the layout

#### Staggered gate contacts at L = 0.15 um
The generator puts the gate contacts of short fingers alternately above and below the diffusion. In a multi-finger switch island the lower contacts landed on the columns run out to the straps, and vdd, vss and pd came out as one net. Every L = 0.15 um switch is now an island of one finger.

#### Wide gate bars
The buffer row first carried four gate bands, so the m1 gate bars grew to more than 3 um in both directions and needed 0.28 um to their neighbours (KLayout m1.3ab, Magic met1.3b). The input pair M29, M30 now has a row of its own.

#### Vias at the end of a tap strap
The first and last via1 of each tap strap sat 0.02 um from the end of the m2 (m2.5, met2.5). The vias now keep 0.45 um from the ends.

#### fs edge on ib_gmr
The first cut gave startup.settle_us of 1.95 us at ss_cold, against 0.31 us on the schematic. The bench's fs falls 1.8 us after pd_b with a 1 ns edge, and 3.6 fF of neighbouring trunks and tracks from fs, fs_b, pf, md, fa, fb and pg drove a displacement current of about 1 uA into ib_gmr, 6% of its 18 uA, for about 1 ns. Grouping the channel columns cut the coupling from pf into sx from 3.7 fF to 0.3 fF but left the figure at 1.95 us. Moving the power-down row of the outputs (M14 to M17) from stack B to stack A beside the core took ib_gmr and ib_ota off the long tracks, and the figure fell to 0.38 us.
