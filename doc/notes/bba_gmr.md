# bba_gmr design notes

## 1. Design

The NMOS pair (W = 340 um, L = 2.0 um a side, four 8-finger units) runs from an 850 uA tail, so each side carries about 420 uA at tt after the 10 uA cascode bias current, which returns into the tail through R7. The cascode gate sits one cascode Vgs plus 0.3 V (R7) above the tail, so the pair drain follows the tail over the corners. The cascodes are W = 240 um, L = 0.5 um and the PMOS sources W = 400 um, L = 2 um.

The outputs do not sit at vdd/2. The CMFB compares the center tap with its own reference cmref, which a res_high_po divider (R9 from vdd, R10 and R11 to the two pair drains) holds at 0.29 of the way from the pair drains to vdd. The pair drains rise with temperature and with the input common mode, so the output common mode follows them and the cascodes keep their room when hot, while the PMOS sources and the tap switches keep theirs at 1.62 V. The divider draws 10 uA from vdd into the pair drains. Its current is common mode, so its noise cancels at the output, and a 1% mismatch of R10 and R11 moves the output offset by about 0.1 mV.

The CMFB amplifier is an NMOS pair (M15, M16) with a PMOS mirror load, two 25 uA tails (M17, M27) and a 20 kohm resistor (R8) between its sources. Its output cm_o drives the PMOS source gates directly. The Miller capacitor C1 (1.8 pF) runs from cm_o to the center tap of the gain resistor. The center tap carries only the output common mode, so C1 splits the loop poles without loading xp and xn. R8 lowers the small-signal gm of the pair, which keeps the phase margin near 70 deg, while an error of more than about 0.35 V still steers the whole tail. In power-down M25 holds cm_o at vdd. On wake-up the full 25 uA discharges cm_o and the PMOS gates, so the outputs reach their common mode in under 1 us.

The gain resistor has six segments (R1 to R6, W = 1.41 um) about the center tap. The 24 dB and 18 dB codes short the inner segments with the tap switches M13 (W = 360 um) and M14 (W = 640 um in 16 um fingers), both at L = 0.35 um, where the threshold is lowest for the length. Their bodies sit on the center tap in an isolated p-well, so they see no body effect, and their gate drive is vdd less the output common mode.

## 2. Results

The figures below are from the schematic, with M14 still at W = 400 um and before the layout existed, from `signoff sim signoff/bosbeatamp.toml BENCH --corner C --samples 0` (mismatch from the same command with its 10 default samples). The figures of the drawn core are in section 4 and in the README. The crossings come from `make crossings` (doc/crossings.md). The saturation margins come from a scratch .op bench of the held core with the same corner models.

| Figure | tt | ss_cold | ff_hot | worst crossing |
|---|---|---|---|---|
| ac.gain_1mhz_db | 30.55 | 30.61 | 30.24 | 30.02 to 31.02 |
| ac.rel_100khz_db | -0.15 | -0.10 | -0.23 | -0.29 |
| ac.rel_4mhz_db | -0.42 | -0.86 | -0.18 | -1.16 (ff_highrc) |
| ac.gain24_1mhz_db | 24.76 | 24.81 | 24.48 | 24.30 to 25.19 |
| ac.gain18_1mhz_db | 18.77 | 18.82 | 18.50 | 18.35 to 19.17 |
| noise.input_nv, nV/rtHz | 5.74 | 5.17 | 6.22 | 6.46 (ff_highrc) |
| hd3.hd3_dbc | -65.4 | -61.4 | -67.0 | -60.4 (sf_1v62_85c) |
| hd3.hd3_dbc, 10 mismatch samples | -65.6 to -65.0 | | | |
| loops.pm_gmr_cmfb_deg | 69.9 | 69.7 | 69.8 | 67.8 (ss_lowrc) |
| Core supply current from the ac operating point, mA | 1.293 | 0.870 | 1.837 | |

The stage takes about 920 uA at tt (850 uA tail, 50 uA CMFB, 10 uA cascode bias, 10 uA reference divider). The macro draws 1.295 mA at tt in the supply bench against its 1.4 mA limit.

The saturation margins (Vds - Vdsat) and the output common mode are listed below. The hot, low-supply crossings are the tight ones for the cascodes.

| Figure | tt | ss_cold | ff_hot | ss, 1.62 V, 85 C | sf, 1.62 V, 85 C |
|---|---|---|---|---|---|
| Output common mode, V | 0.983 | 0.819 | 1.147 | 0.932 | 0.934 |
| Pair drain, V | 0.610 | 0.453 | 0.767 | 0.621 | 0.642 |
| Tail M8, V | 0.151 | 0.124 | 0.175 | 0.162 | 0.161 |
| Pair M1, M2, V | 0.189 | 0.143 | 0.232 | 0.123 | 0.152 |
| Cascode M3, M4, V | 0.284 | 0.304 | 0.261 | 0.197 | 0.180 |
| Source M5, M6, V | 0.597 | 0.639 | 0.551 | 0.429 | 0.430 |
| Tap switch gate drive less threshold, V | 0.178 | 0.084 | 0.263 | 0.088 | 0.132 |

With M14 at W = 400 um the 18 dB code read 0.26 dB above a switch ten times as wide at ss, 1.62 V and 85 C (3% of the load left in place), against a budget of 2%. M14 was widened to 640 um, which gives 0.15 dB there in a trial on the schematic, and 0.11 dB at ss_cold before the change. The 24 dB code stays within 0.13 dB.

## 3. Failures met

### Pair at the planned density
W = 400 um at L = 1.8 um (0.75 uA/um) gave -58.1 dBc pair HD3 at ss_cold and 300 uA in the sizing sweep, 2.9 dB short of its share. The pair was narrowed to W = 300 um at L = 2.0 um (1.0 uA/um), which gives -61.1 dBc for 0.4 nV/rtHz more pair noise at tt.

### CMFB diode with a narrow mirror device
A CMFB diode of W = 0.67 um against 400 um PMOS sources did not mirror at the drawn ratio, because the narrow pfet has a threshold 0.1 V lower. The loop ran out of range and the outputs sat at 0.07 V. The diode was made W = 1 um, L = 12 um, and the CMFB tail was cut to 0.25 uA so that the balanced diode current mirrors to 300 uA.

### PMOS sources at L = 2 um and W = 96 um
These sources could not carry 300 uA at ss_cold and 1.62 V, because pfet_01v8 has a threshold near 1.16 V there. They were widened to W = 400 um, which puts their gates near 0.29 V at ss_cold and their gm near 3 mS. Their share of the stage noise is 2.2 nV/rtHz at tt.

### Cascode bias too low
With 5 uA into a 45 kohm level shift the cascode gate sat at 0.97 V and the pair ran in triode with its drain at 0.19 V. The bias current was raised to 10 uA and the level shift to about 56 kohm, which holds the pair drain near 0.55 V.

### Pair drain at 0.6 V
A higher cascode gate (pair drain 0.59 V) left the cascodes 0.28 V of drain-source voltage, and the 0.5 Vpp output swing pushed them toward triode (HD3 -59.3 dBc at tt). The level shift was set back so the pair drain sits near 0.55 V.

### Tap switches at L = 0.15 um
At ss_cold the switch gate overdrive is about 0.75 V against a threshold near 0.79 V at L = 0.15 um, so the 18 dB code lost 0.3 dB. The switches were moved to L = 0.35 um, where the threshold is lower, and widened to 240 um and 160 um.

### Diode-loaded CMFB at 0.25 uA
The function bench woke the macro from power-down and xp and xn stayed at 4 mV for 14 us, with a gain of -73 dB. The 10 pF dominant-pole capacitor on cm_o and the PMOS gates started at vdd, and the 0.25 uA CMFB tail slewed them at 0.025 V/us. A diode-loaded CMFB cannot be fixed by more current alone, because its pole and its slew rate both scale with the diode current. The amplifier was replaced by the mirror-loaded pair with 2 x 25 uA tails and a Miller capacitor to the center tap.

### Miller CMFB without degeneration
With an undegenerated CMFB pair (12.5 uA a side) and 3 pF from cm_o to the center tap, the loop margin was 54 to 56 deg. A larger capacitor raised the crossover instead of lowering it, because the feed-forward through C1 and the 1.85 kohm center-tap resistance keeps the loop gain flat at high frequency. A second capacitor from cm_o to vdd (31 to 47 deg) and a series resistor with C1 (11 deg) were worse. Splitting the tail into two sources with 20 kohm between them lowered the pair gm and gave 62 to 67 deg.

### CMFB tails at 12.5 uA and a narrow CMFB pair
With 2 x 12.5 uA the output CM settled 1.6 us after pd_b at ss_cold, too close to the release of fs at 1.8 us. The tails were doubled. With the CMFB pair at W = 10 um the tails sat at 65 mV in triode at ss_cold, because the pair gates are at vcm (0.8 V). The pair was widened to W = 40 um, which lifts the tails to 0.11 V.

### Cascode bias referenced to vss
With the output CM held at vcm, the pair drain rose to 0.73 V at ff_hot and left the cascodes 0.07 V of margin. HD3 was -50.8 dBc at ff_hot. R7 was returned to the tail and shortened to 25 um, and the cascodes were widened to W = 120 um. HD3 became -62.2 dBc at tt and -60.4 dBc at ff_hot.

### Pair at 300 uA a side
Under the constant-gm bias the pair ran at 215 uA a side at ss_cold, and HD3 stayed at -58.1 dBc there whatever the cascode bias. The tail was raised to 700 uA (M8 W = 280 um), which gives 236 uA a side at ss_cold and -59.9 dBc. With the other changes above, the gain at tt went from 29.71 to 30.16 dB and the noise from 6.28 to 6.10 nV/rtHz.

### vcm_in replica matched to the pair
A replica at L = 2.0 um and 1.15 uA/um in bba_bias (scratch copy only) raised the tail by 25 to 38 mV. The cascode margin at ff_hot fell to 0.126 V and HD3 at ff_hot to -56.0 dBc. The replica was left at L = 1.8 um and 0.75 uA/um. The tail stays above 0.2 V at ss_cold (0.219 V).

### Outputs held at vdd/2
With the CMFB reference at vcm = vdd/2, the outputs sat at 0.81 V at 1.62 V while the pair drains rose to 0.58 V at 85 C. The cascodes kept 0.09 V of margin and left saturation on the 0.125 V signal peak, and HD3 of the 30 dB code read -45.1 to -45.8 dBc at 1.62 V and 85 C with every process (crossed-corner record of the first cut). A trial with an ideal source 0.30 V above the pair drains gave -54.5 dBc at ss there, and 0.35 V gave -58.7 dBc, but either offset starves the tap switches at 1.62 V. The cascodes were doubled to W = 240 um, which raised the pair drains by 40 mV and gave -60.8 dBc at 0.30 V. The ideal source was then replaced by the divider of section 1.

### Noise margin when hot
With the divider in place, noise read 6.73 nV/rtHz at ff with high R and C at 1.98 V and 85 C, because high res_high_po lowers the constant-gm current and the pair's gm with it. PMOS sources at L = 3 um cut it by 0.1 nV/rtHz but cost 0.8 dB of HD3 at 1.62 V and 85 C, and a 900 uA tail gave 6.44 nV/rtHz but 1.34 mA of core current at tt. The tail went to 850 uA and the pair to W = 340 um (more area against flicker), and the gain resistor was shortened by 8% to hold the 30 dB gain. The worst crossing now reads 6.46 nV/rtHz.

### PMOS sources at W = 200 um
Halving the PMOS width raised their Vdsat and lowered their gm, but cut noise by only 0.1 nV/rtHz, and HD3 at 1.62 V and 85 C fell by 2 dB. They stay at W = 400 um.

### Reference divider at W = 0.35 um
The first divider (W = 0.35 um, 10 uA) left the operating point of the held core at ss_cold without convergence, and the benches read a fallback state with the tail at 40 mV (benches notes). The divider is drawn at W = 0.69 um, and every simulation runs with rshunt.

## 4. Layout

The core is drawn by `layout/bba_gmr.tcl`, which `make layout` runs in Magic into `build/layout/bba_gmr.gds`. Every device comes from the kit's Magic generators, and every wire is an explicit box. Diffusion columns are joined by horizontal m2 straps inside each row, gates by m1 bars and m2 gate straps beside the row, rows by vertical m3 trunks, and long runs by m4 tracks. The cell measures 132.8 um by 120.8 um (16,036 um2). The estimated wire loads C10 to C25 are off the schematic, and both `signoff/bba_gmr.toml` and `signoff/bosbeatamp.toml` simulate the extracted core.

### 4.1 Floorplan

The main column holds, from the bottom, the two tail rows, the two pair rows, the cascode row and the PMOS source row, all centred on one vertical axis. The gain resistor sits above the PMOS row on the same axis. The tap switches sit to its right in a deep n-well, which keeps 4.5 um from the n-well band below, and the common-mode divider lies beyond them at the top right. The Miller capacitor sits at the top left. The bias and power-down devices, R7 and the port ib_gmr are in a narrow column on the left, and the CMFB amplifier, R8 and the CMFB mirror are on the right. One substrate ring (vss) surrounds the cell, with two more substrate tap lines across it, and one n-well band with its own tap ring (vdd) holds every PMOS device.

The regions are listed below.

| Region | Content | Size, um |
|---|---|---|
| Pair | M1, M2, two rows of 34 fingers, L = 2 um, 10.63 um fingers | 78.2 x 26.1 |
| Tail | M8 with M7, M17, M27, two rows of 40 and 38 fingers | 51.9 x 11.9 |
| Cascodes | M3, M4, three islands of 18, 34 and 18 fingers | 57.2 x 7.5 |
| PMOS sources | M5, M6, one row of 34 fingers of 25 um | 78.2 x 25.0 |
| Gain resistor | R1 to R6 and two dummies, 2 um pitch | 15.4 x 12.1 |
| Tap switches | M13, M14, deep n-well with its rings | 35.8 x 30.3 |
| CMFB | M15, M16, three islands; R8 snake; R9 to R11 snakes | 20.1 x 10.0; 7.1 x 24.8; 21.5 x 32.7 |
| Miller capacitor | C1, 30 um x 30 um | 31.9 x 30.4 |

### 4.2 Matching

The pair is a two-row common centroid. The upper row is ABBA and the lower BAAB, in units of four drain columns (eight fingers), so each side has four units, two in each row. Every tail column is shared, and one dummy finger at each row end is tied on all terminals to tail. Each drain strap lies nearer the gate straps in one row and farther in the other, so d1 and d2 see the same gate coupling. The gp and gn straps run between the rows and are picked up by m3 at opposite ends, gp on the left and gn on the right.

The tail row holds M7 at the centre of the upper row and M17, M27 side by side at the centre of the lower row, with M8 on both sides of each. The cascodes are M3, M4, M3 in three diffusion islands, since their sources differ, with a dummy at every island end tied to that island's source. The PMOS drains follow ABBA ABBA ABBA ABBA along one row with dummies at both ends. The CMFB pair is M15, M16, M15 in three islands with end dummies, and the mirror M18, M19 shares one island.

The gain resistor is one strip for each segment, R6 to R1 from left to right, so that the two halves mirror each other about the centre tap between R4 and R3. A dummy strip of R1's length, tied to vss, closes each end. The taps are joined in m1 between neighbouring heads: t18p, t18n and ctap at the top, t24p and t24n at the bottom. The tap switches sit in one deep n-well whose n-well ring is tied to vdd. A p-tap ring inside it ties their p-well to ctap. xp and xn reach R1 and R6 on mirrored m3 trunks, as d1 and d2 reach the cascodes. The extraction of section 4.3 gives 148.7 fF and 151.4 fF of wiring on xp and xn, 194.5 fF and 192.6 fF on d1 and d2, and 145.1 fF and 144.7 fF on gp and gn. The taps of the gain resistor reach the switches on m4 tracks of unequal length, so t24p and t24n carry 81.5 fF and 78.0 fF.

### 4.3 Extraction

The benches probe the tail device as `xm8`, and Magic's netlist numbers every finger as a device of its own. Magic's flat extraction holds 375 devices and 185 wiring capacitors, and the ac bench stops on the netlist that signoff makes from it with "no such device or model name m.xcore30.xcore.xgmr.xm8" (`signoff sim signoff/bba_gmr.toml ac --corner tt` on an earlier cut of this layout, before `extracted` was set). The configurations therefore name the project's own extraction as `extracted`. `layout/extract.tcl` extracts the GDS in Magic with capacitance only, as the sign-off does, and `scripts/merge_fingers.py` merges the fingers of each schematic device into one device with its name, its summed width, nf and junction areas. Shorted dummies stay in the netlist, merged by net, with the area of their own columns. Magic gives the area of a whole net to one shorted dummy, which would count those junctions twice. Every wiring capacitor is kept as Magic gives it.

The merged netlist holds the 39 devices of the schematic, 10 dummy transistors and 2 dummy resistors, and 185 wiring capacitors with 2.17 pF in all. Of that, 0.57 pF lies between the n-well and the substrate, and 80 fF is Magic's m4 to m3 overlap inside C1, which the MIM model already counts. signoff accepts the netlist in its pex check (`signoff run signoff/bba_gmr.toml`).

### 4.4 Extracted against schematic

The table below gives the 30 dB code at each corner. Every figure comes from `signoff sim signoff/bosbeatamp.toml BENCH --corner C --samples 0`, once on the extracted core and once with `--schematic`, which simulates the schematic without its former wire loads. The mismatch row is `--samples 10` at tt.

| Figure | tt, extracted | tt, schematic | ss_cold, extracted | ss_cold, schematic | ff_hot, extracted | ff_hot, schematic |
|---|---|---|---|---|---|---|
| ac.gain_1mhz_db | 30.543 | 30.553 | 30.600 | 30.609 | 30.230 | 30.241 |
| ac.rel_100khz_db | -0.145 | -0.146 | -0.095 | -0.096 | -0.233 | -0.235 |
| ac.rel_4mhz_db | -0.428 | -0.419 | -0.873 | -0.859 | -0.191 | -0.184 |
| hd3.hd3_dbc | -65.35 | -65.38 | -61.34 | -61.36 | -66.98 | -67.02 |
| hd3.hd3_dbc, 10 samples | -65.63 to -65.02 | -65.57 to -65.05 | | | | |

The drawn core moves the gain at 4 MHz by at most 0.014 dB (ss_cold) and HD3 by at most 0.04 dB (ff_hot), against its budget of 0.3 dB and 2 dB. At tt the extracted core also gives 24.75 dB and 18.76 dB for the lower codes (24.76 and 18.77 on the schematic), 5.754 nV/rtHz of input noise (5.742), a gm-R CMFB margin of 72.0 deg at 26.8 MHz (70.5 deg at 29.9 MHz), 30.54 dB from the function bench, 1.295 mA of active supply current, a wake-up offset of 0.035 mV and gain error of 0.003 dB, and a leakage gain drop of 0.11 dB. The noise, loops, function, supply, wakeup and leakage benches were run on the extracted core at tt only, without mismatch samples.

### 4.5 Bench times

The times below are for the deck that signoff generates at tt, rerun alone in ngspice three times on a machine shared with other work, so they spread by two to three seconds.

| Bench | Extracted, s | Schematic, s |
|---|---|---|
| ac | 5.6 to 7.4 | 4.9 to 6.8 |
| hd3 | 6.0 to 9.6 | 5.6 to 8.2 |

The extracted core adds 12 dummy devices and 185 capacitors to the 39 devices of the schematic, and its runs take about as long as the schematic's. `signoff sim` of one corner takes about 4 s more on the extracted core, because each call extracts the GDS again to check the capacitance of the netlist (ac 8.2 s against 4.2 s, hd3 15.3 s against 10.5 s on the first cut of the layout). A whole `signoff run` extracts once. The 10 mismatch samples of hd3 took 51.8 s against 43.3 s with three runs sharing the machine, on that first cut.

### 4.6 Failures met in the layout

#### Helper named snap
A coordinate helper named `snap` replaced Magic's own command, which the kit's generators call, so the first generator stopped with a wrong argument count. The helper is now `on_grid`, and no helper shares a name with a Magic command.

#### Script errors that Magic does not report
Magic exits 0 after a Tcl error in its script and does not pass arguments after the script name to it. The Makefile now runs the script from the output folder under `catch` and exits 1 on an error, and an m3 trunk that joins fewer than two pieces of its net is an error.

#### Via1 on a diffusion column
The column m1 of the generators is 0.23 um wide, and a 0.26 um via1 on it gave 1,568 errors of via.5a. Each column via now sits in a 0.26 um m1 box that runs 0.05 um past the via.

#### Trunks drawn before their tracks
The first extraction left tail, ib_gmr, d1 and d2 open, because trunks drawn before their m4 tracks existed got no via3. Trunks are now recorded and drawn after every strap and track.

#### Trunk at the end of a track
After the compaction the d2 trunk ended exactly at the end of its m4 track and found no track, because the two edges differed in the last bit of a float. Positions are now put on the 5 nm grid and compared with a tolerance.

#### cm_o track over the capacitor
The compaction first put the cm_o track 0.26 um above the bottom-plate strip of C1, under the 0.3 um of met4.2. The track was moved 0.7 um up.

#### Heads of a straight resistor
The head search for a snake, by left and right half, returned each half of a straight strip, so the pads of xp and xn landed on the resistor bodies and their trunks joined nothing. A straight resistor's heads are now found by halves along the strip.

#### R7 length
The snake generator for the 0.35 um resistor gave 25.97 um from Magic for two strips of l = 15. l = 17.0 gives 29.97 um against 30 um.

#### Dummy junction areas
Magic put the area of the whole tail net (166 um2) on one pair dummy and 91 um2 of d2 on one cascode dummy. The merge now gives each dummy finger its own outer column and half of its inner one.

#### Row of kind analog with undrawn leaves
The row gain_1mhz of `signoff/bba_gmr.toml` read "bba_bias, bba_coupling, bba_ota, bba_filter_rc has no layout yet", because the ac bench holds those four leaves, which were not drawn. A row of kind analog passes only when every leaf that its bench holds is drawn, as signoff's notes on analog configurations say, so the first pending reason, which called this a tool fault, was wrong. The row waited in `signoff/pending` for the undrawn leaves until all four were drawn, and it has passed since (30.19 to 30.55 dB in the clean-clone CI run of e2f7ffe, drawn-chain notes).

#### Tap switch M14 widened
M14 went from 40 fingers of 10 um to 40 fingers of 16 um (W = 640 um), for the Ron budget of the 18 dB code at 1.62 V and 85 C. The taller row pushed the middle of the deep n-well more than 15 um from its p-well tap ring (Magic LU.2.1), so a p-well tap line now runs between the two switch rows. The cell grew to 17,032 um2.
