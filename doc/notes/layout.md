<!-- ======================================================================= -->
<!-- layout.md   The five drawn leaves and the extracted chain              -->
<!-- ======================================================================= -->

# Drawn chain

## 1. Leaves

Every analog leaf is drawn in Magic by its own Tcl script in `layout/`, with the kit's device generators and explicit wires. The procedures that every script needs (units and painting, straps, trunks and via stacks, tap lines and rings, device rows and finger patterns, generator resistors and MIM capacitors) stand in `layout/draw.tcl`, which each script sources. `make layout` runs each script in its own folder under `build/layout/` and extracts the result with `layout/extract.tcl` (capacitance only), and `scripts/merge_fingers.py` merges the fingers of each device, and the units of each MIM array, under the schematic's device names. Every leaf has lost its estimated wire loads. The hand-written levels above (`spice/bba_core.spice`) keep theirs between blocks.

The leaves are listed below. The sizes are the bounding boxes of the built GDS, and the match, wiring and check times come from `signoff run signoff/bba_filter_rc.toml`, which lists all five leaves (commit f876a3e, 8 cores, the checks of the five leaves side by side). bba_gmr was later redrawn with the split tail and the switched degeneration of the lower gain codes, and its row gives the redrawn core: its size from the built GDS, its LVS from `signoff run signoff/bba_gmr.toml`, and its wiring as the sum of the wiring capacitors in its merged extraction (`make layout`). bba_ota and bba_filter_rc were later redrawn with the output stage for the sampling ADC (the class-AB sinks and the kickback network), and their rows give the redrawn leaves, from `signoff run signoff/bba_ota.toml` and `signoff run signoff/bba_filter_rc.toml`.

| Leaf | Script | Size, um | Area, um2 | LVS | Wiring, fF | Notes |
|---|---|---|---|---|---|---|
| bba_bias | `layout/bba_bias.tcl` | 159.1 x 91.6 | 14,572 | 55 devices, 8 ports | 1,299 | bba_bias notes, section 4 |
| bba_coupling | `layout/bba_coupling.tcl` | 435.8 x 373.3 | 162,644 | 33 devices, 9 ports | 5,271 | bba_coupling notes, section 2 |
| bba_gmr | `layout/bba_gmr.tcl` | 132.8 x 146.0 | 19,375 | 47 devices, 12 ports | 2,030 | bba_gmr notes, section 4 |
| bba_filter_rc | `layout/bba_filter_rc.tcl` | 186.0 x 99.8 | 18,578 | 24 devices, 9 ports | 914 | bba_filter notes, section 5 |
| bba_ota | `layout/bba_ota.tcl` | 88.4 x 92.1 | 8,143 | 44 devices, 11 ports | 561 | bba_filter notes, section 6 |

The coupling network takes 79% of the 205,487 um2 of the five leaves as first drawn (73% of the 223,311 um2 after the redraw), because each side carries 44 MIM units of 30 um x 30 um (79 pF). In the same run the DRC of the five leaves (Magic and KLayout) took 54 s of wall time, LVS 9 s and the extraction check 8 s. The KLayout DRC of the capacitor array is the longest single check, at about 40 s.

![The five leaves](../plots/bba_chain_layout.png)

The view comes from `make layout-plot`, which draws the built GDS of the leaves side by side with `scripts/plot_chain.py`.

## 2. Matching

Each leaf carries the matching below.

| Leaf | Matching |
|---|---|
| bba_bias | beta-multiplier pair M2, M1, M2 in three islands with end dummies; PMOS mirror and every current copy on pb in one interdigitated row with dummies; Rs in four series strips with a dummy strip at each end |
| bba_coupling | the 88 units of C1 and C2 on one checkerboard array, each side symmetric about both axes, a dummy unit at each row end; Rb of each side in six series strips, interdigitated ABBA with end dummies; fast-settle and equalising switches and the bootstrap wiring mirrored about the axis |
| bba_gmr | input pair as two rows of cross-coupled islands (AA BB over BB AA) on their own tail halves, with dummies; the two tail halves interdigitated about their reference with dummies; cascodes, PMOS sources and CMFB pair interdigitated with dummies; degeneration resistors mirrored about the axis with end dummies and their switches stacked on the axis |
| bba_filter_rc | the resistor units of both sides interleaved with end dummies; C1 in its two plate orders side by side; C2 of both sides mirrored; RK and the two four-unit blocks of CK mirrored about the axis |
| bba_ota | input pair common centroid with dummies; loads, second-stage devices and CMFB pair interdigitated; class-AB and CMFB sinks in one row, each P unit mirrored by an N unit about the axis; Miller RC pairs and the class-AB RG and CG mirrored about the axis |

## 3. Extracted chain against its schematic

The table below gives the chain with all five leaves extracted against the chain as it stood before the four leaves were drawn (bba_gmr extracted, the other four leaves on their schematics with their estimated wire loads). Every figure comes from `signoff sim signoff/bosbeatamp.toml BENCH --corner CORNER --samples 0`, the extracted chain on commit 381cb97 and the schematic chain on commit 46e854b. The tt runs of noise, loops and wakeup were repeated on commit 4dd6cd9, whose layouts equal those of 381cb97 shape for shape, because the first ones lost their GDS to a rebuild while they ran. The budget of a drawn block is 0.3 dB of gain at 4 MHz, 2 dB of HD3 and 5 degrees of phase margin.

| Figure | tt, extracted | tt, schematic | ss_cold, extracted | ss_cold, schematic | Largest move | Budget |
|---|---|---|---|---|---|---|
| Gain at 1 MHz, dB | 30.506 | 30.543 | 30.554 | 30.600 | -0.046 | |
| Gain at 4 MHz relative to 1 MHz, dB | -0.457 | -0.437 | -0.953 | -0.885 | -0.068 | 0.3 |
| HD3 at 1 MHz and 1.0 Vpp, dBc | -65.36 | -65.35 | -61.33 | -61.34 | 0.02 | 2 |
| Input-referred noise at 1 MHz, nV/rtHz | 5.782 | 5.754 | 5.205 | 5.176 | 0.029 | |
| Phase margin, gm-R common-mode loop, deg | 71.74 | 71.74 | 72.20 | 72.20 | 0.00 | 5 |
| Phase margin, filter loop, deg | 84.29 | 84.88 | 80.01 | 81.19 | -1.18 | 5 |
| Phase margin, OTA common-mode loop, deg | 68.70 | 70.74 | 68.91 | 70.21 | -2.04 | 5 |
| Output offset 3 us after en, from final, mV | 0.0597 | 0.0000005 | 0.0512 | 0.0000182 | 0.060 | |
| Gain from 3 to 4 us after en, from steady state, dB | 0.0034 | 0.0033 | 0.0075 | 0.0072 | 0.0003 | |

No figure moved past its budget. These runs hold the gm-R core as it stood before its redraw with the switched degeneration. The redrawn core's own comparison of extracted and schematic figures is in the gm-R notes (sections 2.2 and 2.3), and moves the 4 MHz gain by at most 0.058 dB. The 1 MHz gain falls by about 0.05 dB and the noise rises by 0.03 nV/rtHz, because each gm-R gate now carries about 0.5 pF of wiring against the 30 fF of its former estimate (bba_coupling notes). The OTA common-mode margin loses 2 degrees to the drawn o1 and output wiring and to the plate overlap that Magic extracts inside each MIM capacitor, which the capacitor model already counts (bba_filter notes). The wake-up offset comes from the small imbalance between the two drawn gates and stays far inside its 5 mV.

The same runs at ff_hot give 30.23 dB at 1 MHz, -0.19 dB at 4 MHz, -66.97 dBc of HD3, 6.26 nV/rtHz, phase margins of 70.7, 91.1 and 68.0 degrees, a wake-up offset of 0.067 mV and a start-up of 0.30 us, each within its limit.
