<!-- ======================================================================= -->
<!-- bba_gmr.md   Design notes of the gm-R stage                          -->
<!-- ======================================================================= -->

# bba_gmr design notes

## 1. Design

The NMOS pair (W = 340 um, L = 2.0 um a side, four 8-finger units) runs from a tail split in two halves. M8 sits under M1 and drives tail1, M28 sits under M2 and drives tail2, and each half (W = 170 um, 34 fingers) mirrors the 25 uA reference M7 at 1:17, so each side carries about 425 uA at tt. The 10 uA of cascode bias returns through R7 into tail1 and through R12 into tail2, 5 uA each, so the halves stay balanced and the cascode gate sits one cascode Vgs plus 0.3 V above the tail. The pair drain therefore follows the tail over the corners. The cascodes are W = 240 um, L = 0.5 um and the PMOS sources W = 400 um, L = 2 um.

The gain resistor R1, R2 (W = 1.41 um, L = 16.1 um, about 3.9 kohm each) stays across the outputs in every code, with the center tap between the two halves. The stage gain is R_load / (R_s + 2/gm), where R_load is R1 + R2 and R_s is the resistance closed between tail1 and tail2. No DC flows between the tail halves, so R_s drops no bias. The constant-gm bias ties 2/gm to the res_high_po resistor of the beta multiplier, which keeps the gain of every code a ratio of res_high_po resistors. 2/gm of the pair is 355 ohm at tt.

Each code closes one path between the tail halves, as listed below. The resistances are nominal at tt, with the switch resistance from the operating point of the extracted core.

| Code | g24 | g18 | Path from tail1 to tail2 | R_s at tt, ohm | Stage gain against the 30 dB code |
|---|---|---|---|---|---|
| 30 dB | 0 | 0 | M29 (W = 240 um, L = 0.15 um) | 3.4 | |
| 24 dB | 1 | 0 | R3, M13 (W = 120 um), R4 (W = 5.73 um, L = 1.81 um) | 352 | about -6.5 dB |
| 18 dB | 0 | 1 | R5, M14 (W = 40 um), R6 (W = 5.73 um, L = 7.96 um) | 1,047 | about -12.6 dB |

Each lower code's path is split in two halves about the axis with its switch in the middle, where the differential signal is zero. The switch then carries no signal swing, and its source sits near the tail voltage (0.22 V at ss_cold to 0.35 V at ff_hot). With their gates at vdd, the switches keep at least 0.56 V of overdrive at every corner, the least at 1.62 V and 85 C, against a threshold near 0.82 V at ss_cold for L = 0.15 um. Ron of M13 and M14 is about 3.4% of its path at 1.62 V and 85 C, and M29 adds about 1% of 2/gm at tt and at most 1.71% at 1.62 V and 85 C (section 2.4). The degeneration resistors are 5.73 um wide, because a narrower strip would be mostly head resistance at these values.

At the same output swing the pair sees the same gate-source swing in every code, and the degeneration linearises it further, so the lower codes distort less than the 30 dB code. Their gates see two and four times the input of the 30 dB code, which the coupling network passes linearly, and the HD3 figures of section 2 include it. An attenuator at the gates was not used, because with the 79 pF coupling capacitors it forms a high-pass inside the band (design review, row R19).

In the 30 dB code M29 shorts the tail halves, so their noise is common mode as with one tail, and the differential part of the two halves' noise flows through M29 rather than through the pair. The 30 dB code's input noise rises by at most 0.04 nV/rtHz against the single tail (section 2.2).

g30 drives M29 and is decoded inside the leaf by a static NOR of g24 and g18 (M30 and M31 in series from vdd, M32 and M33 to vss), which draws no current once settled. In a scratch transient of the extracted core at tt, g30 reaches 90% of vdd 4.3 ns after g24 falls and 10% 1.5 ns after it rises. The sequencer is unchanged.

The outputs do not sit at vdd/2. The CMFB compares the center tap with its own reference cmref, which a res_high_po divider (R9 from vdd, R10 and R11 to the two pair drains) holds at 0.29 of the way from the pair drains to vdd. The pair drains rise with temperature and with the input common mode, so the output common mode follows them and the cascodes keep their room when hot, while the PMOS sources keep theirs at 1.62 V. The divider draws 10 uA from vdd into the pair drains. Its current is common mode, so its noise cancels at the output, and a 1% mismatch of R10 and R11 moves the output offset by about 0.1 mV.

The CMFB amplifier is an NMOS pair (M15, M16) with a PMOS mirror load, two 25 uA tails (M17, M27) and a 20 kohm resistor (R8) between its sources. Its output cm_o drives the PMOS source gates directly. The Miller capacitor C1 (1.8 pF) runs from cm_o to the center tap of the gain resistor, and C2 (1.8 pF) from the center tap to vss. The center tap carries only the output common mode, so C1 and C2 shape the loop without loading xp and xn, and C2 holds the margin near 70 deg (section 3). R8 lowers the small-signal gm of the pair, while an error of more than about 0.35 V still steers the whole tail. In power-down M25 holds cm_o at vdd. On wake-up the full 25 uA discharges cm_o and the PMOS gates, so the outputs reach their common mode in under 1 us.

## 2. Results

Every figure below comes from `signoff sim signoff/bosbeatamp.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`, whose ac, noise and hd3 runs also cover the project's rows at each corner moved to 1.62 V and 85 C (the columns marked 1.62 V). hd3 ran once for each code with `--at gain_code=CODE`. "Extracted" means the default, every leaf simulated from its extracted layout, and "schematic" means `--schematic`, every leaf from its schematic.

### 2.1 Before the change

The table below gives the figures of commit 115cbdc (single tail, tap switches), extracted, as the reference for the 30 dB code.

| Figure | tt | ss_cold | ff_hot | tt, 1.62 V | ss_cold, 1.62 V | ff_hot, 1.62 V |
|---|---|---|---|---|---|---|
| Gain at 1 MHz, 30 dB code, dB | 30.51 | 30.55 | 30.19 | 30.22 | 30.57 | 29.73 |
| Gain at 100 kHz relative, 30 dB code, dB | -0.14 | -0.09 | -0.22 | -0.13 | -0.07 | -0.23 |
| Gain at 4 MHz relative, 30 dB code, dB | -0.46 | -0.95 | -0.19 | -0.52 | -1.22 | -0.18 |
| Gain at 1 MHz, 24 dB code, dB | 24.71 | 24.76 | 24.43 | 24.55 | 24.88 | 24.09 |
| Gain at 1 MHz, 18 dB code, dB | 18.68 | 18.72 | 18.41 | 18.56 | 18.89 | 18.12 |
| Input-referred noise at 1 MHz, 30 dB code, nV/rtHz | 5.782 | 5.205 | 6.261 | 6.429 | 6.549 | 6.326 |
| HD3 at 1 MHz and 1.0 Vpp, 30 dB code, dBc | -65.36 | -61.33 | -66.96 | -60.70 | -61.76 | -59.07 |
| HD3 at 1 MHz and 1.0 Vpp, 24 dB code, dBc | -55.78 | -50.62 | -59.66 | -56.38 | -56.56 | -56.08 |
| HD3 at 1 MHz and 1.0 Vpp, 18 dB code, dBc | -43.98 | -38.62 | -48.40 | -46.43 | -46.23 | -46.85 |
| Phase margin, gm-R common-mode loop, deg | 71.7 | 72.2 | 70.7 |  |  |  |
| Core supply current from the ac operating point, mA | 1.295 | 0.869 | 1.841 | 1.460 | 1.272 | 1.738 |

The lower codes reached their gain by shorting part of the load while the pair saw two and four times the input of the 30 dB code, so they missed -55 dBc at 1.0 Vpp at most corners.

### 2.2 Extracted core

The table below gives the extracted core of this layout. Every code meets its gain, band edges and HD3 at every corner, and the 30 dB code stays within 0.04 nV/rtHz of its former noise and gains 0.1 to 0.3 dB of HD3.

| Figure | tt | ss_cold | ff_hot | tt, 1.62 V | ss_cold, 1.62 V | ff_hot, 1.62 V |
|---|---|---|---|---|---|---|
| Gain at 1 MHz, 30 dB code, dB | 30.54 | 30.57 | 30.20 | 30.22 | 30.58 | 29.69 |
| Gain at 100 kHz relative, 30 dB code, dB | -0.14 | -0.10 | -0.23 | -0.13 | -0.08 | -0.23 |
| Gain at 4 MHz relative, 30 dB code, dB | -0.43 | -0.92 | -0.18 | -0.49 | -1.18 | -0.16 |
| Gain at 1 MHz, 24 dB code, dB | 23.99 | 23.97 | 23.82 | 23.78 | 23.96 | 23.47 |
| Gain at 100 kHz relative, 24 dB code, dB | -0.15 | -0.10 | -0.23 | -0.14 | -0.08 | -0.24 |
| Gain at 4 MHz relative, 24 dB code, dB | -0.43 | -0.92 | -0.18 | -0.49 | -1.18 | -0.16 |
| Gain at 1 MHz, 18 dB code, dB | 17.92 | 17.92 | 17.80 | 17.70 | 17.77 | 17.52 |
| Gain at 100 kHz relative, 18 dB code, dB | -0.15 | -0.10 | -0.24 | -0.14 | -0.08 | -0.24 |
| Gain at 4 MHz relative, 18 dB code, dB | -0.43 | -0.92 | -0.18 | -0.49 | -1.17 | -0.16 |
| Input-referred noise at 1 MHz, 30 dB code, nV/rtHz | 5.793 | 5.215 | 6.282 | 6.455 | 6.575 | 6.362 |
| HD3 at 1 MHz and 1.0 Vpp, 30 dB code, dBc | -65.64 | -61.64 | -67.17 | -60.81 | -61.92 | -59.15 |
| HD3 at 1 MHz and 1.0 Vpp, 24 dB code, dBc | -70.16 | -66.94 | -70.49 | -63.28 | -64.60 | -61.40 |
| HD3 at 1 MHz and 1.0 Vpp, 18 dB code, dBc | -73.94 | -71.23 | -73.12 | -64.20 | -65.61 | -62.11 |
| Phase margin, gm-R common-mode loop, deg | 71.6 | 70.5 | 72.9 |  |  |  |
| Core supply current from the ac operating point, mA | 1.295 | 0.869 | 1.841 | 1.460 | 1.272 | 1.738 |

### 2.3 Schematic

The table below gives the same benches with `--schematic`.

| Figure | tt | ss_cold | ff_hot | tt, 1.62 V | ss_cold, 1.62 V | ff_hot, 1.62 V |
|---|---|---|---|---|---|---|
| Gain at 1 MHz, 30 dB code, dB | 30.58 | 30.62 | 30.25 | 30.27 | 30.63 | 29.74 |
| Gain at 100 kHz relative, 30 dB code, dB | -0.15 | -0.10 | -0.24 | -0.14 | -0.07 | -0.24 |
| Gain at 4 MHz relative, 30 dB code, dB | -0.42 | -0.86 | -0.19 | -0.48 | -1.09 | -0.17 |
| Gain at 1 MHz, 24 dB code, dB | 24.04 | 24.02 | 23.88 | 23.83 | 24.00 | 23.53 |
| Gain at 100 kHz relative, 24 dB code, dB | -0.15 | -0.10 | -0.24 | -0.14 | -0.08 | -0.25 |
| Gain at 4 MHz relative, 24 dB code, dB | -0.42 | -0.86 | -0.19 | -0.48 | -1.09 | -0.17 |
| Gain at 1 MHz, 18 dB code, dB | 17.97 | 17.96 | 17.86 | 17.74 | 17.81 | 17.57 |
| Gain at 100 kHz relative, 18 dB code, dB | -0.15 | -0.10 | -0.25 | -0.14 | -0.08 | -0.25 |
| Gain at 4 MHz relative, 18 dB code, dB | -0.42 | -0.86 | -0.19 | -0.48 | -1.09 | -0.17 |
| Input-referred noise at 1 MHz, 30 dB code, nV/rtHz | 5.751 | 5.178 | 6.235 | 6.407 | 6.528 | 6.315 |
| HD3 at 1 MHz and 1.0 Vpp, 30 dB code, dBc | -65.70 | -61.68 | -67.22 | -60.84 | -61.94 | -59.14 |
| HD3 at 1 MHz and 1.0 Vpp, 24 dB code, dBc | -70.20 | -66.98 | -70.51 | -63.30 | -64.62 | -61.38 |
| HD3 at 1 MHz and 1.0 Vpp, 18 dB code, dBc | -74.02 | -71.31 | -73.15 | -64.21 | -65.63 | -62.07 |
| Phase margin, gm-R common-mode loop, deg | 70.6 | 69.8 | 71.4 |  |  |  |
| Core supply current from the ac operating point, mA | 1.297 | 0.870 | 1.845 | 1.462 | 1.274 | 1.741 |

### 2.4 Switches at their operating point

The switch resistance is 1/gds of the switch at its operating point (Vds = 0), and 2/gm comes from gm of M1. Both were read from a scratch copy of the deck that signoff wrote for the ac runs of section 2.1 at each corner, with its control section replaced by an .op that prints them and with the extracted bba_gmr of this layout in place of the former one. M29 is read in the 30 dB core, M13 in the 24 dB core and M14 in the 18 dB core.

| Figure | tt | ss_cold | ff_hot | tt, 1.62 V | ss_cold, 1.62 V | ff_hot, 1.62 V |
|---|---|---|---|---|---|---|
| Pair gm (M1), mS | 5.63 | 5.10 | 6.20 | 5.39 | 4.94 | 5.99 |
| 2/gm, ohm | 355 | 392 | 323 | 371 | 405 | 334 |
| Tail voltage, V | 0.284 | 0.216 | 0.351 | 0.326 | 0.321 | 0.333 |
| Switch overdrive Vgs - Vth, M29, M13 and M14 alike, V | 0.76 | 0.58 | 0.92 | 0.57 | 0.56 | 0.58 |
| Ron of M29, ohm | 3.40 | 3.53 | 4.02 | 5.38 | 6.00 | 5.70 |
| Ron of M29 against 2/gm, % | 0.96 | 0.90 | 1.25 | 1.45 | 1.48 | 1.71 |
| Ron of M13, ohm | 6.8 | 7.1 | 8.0 | 10.8 | 12.0 | 11.4 |
| Ron of M14, ohm | 20.4 | 21.2 | 24.1 | 32.3 | 36.0 | 34.2 |

### 2.5 Whole macro

The benches of the whole macro ran once on the extracted leaves with `signoff sim signoff/bosbeatamp.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`, the sequencer bench at tt and the mismatch rows with `--corner tt --samples 10`, with the results below. Every locked row that they bear is met. Running the supply bench at all three corners also judges its active-current row, which binds at tt only, at ss_cold and ff_hot, where it reads as missed.

| Bench and figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| function.gain_db, 1 MHz gain woken from en, dB | 30.53 | 30.57 | 30.20 | 28.5 to 31.5 |
| leakage.gain_drop_db, dB | 0.113 | 0.169 | 0.092 | under 1 |
| wakeup.offset_error_mv, mV | 0.060 | 0.051 | 0.067 | at most 5 |
| wakeup.gain_error_db, dB | 0.0029 | 0.0067 | 0.0009 | at most 0.5 |
| supply.active_ma, mA | 1.297 | 0.870 | 1.844 | at most 1.4 at tt |
| supply.standby_ua, uA | 0.006 | 0.004 | 0.200 | at most 2 |
| startup.settle_us, us | 0.335 | 0.380 | 0.296 | at most 3.0 |
| model.gain_error_db, dB | 0.0040 | 0.0036 | 0.0040 | at most 0.3 |
| sequencer.failures | 0 | | | 0, tt only |
| hd3.hd3_dbc, 10 mismatch samples, dBc | -66.07 to -65.18 | | | at most -55 |
| wakeup.offset_error_mv, 10 mismatch samples, mV | 0.024 to 0.585 | | | at most 5 |
| wakeup.gain_error_db, 10 mismatch samples, dB | 0.0014 to 0.0136 | | | at most 0.5 |

### 2.6 Noise of each code

The table below gives the input-referred noise at 1 MHz of each code in nV/rtHz, from `signoff sim signoff/bosbeatamp.toml noise --corner tt,ss_cold,ff_hot --samples 0 --at gain_code=30,24,18` on the extracted leaves (commit 9fc451e). Only the 30 dB code is bound, by the specification's 7 nV/rtHz.

| Code | tt | ss_cold | ff_hot | tt, 1.62 V | ss_cold, 1.62 V | ff_hot, 1.62 V |
|---|---|---|---|---|---|---|
| 30 dB | 5.79 | 5.22 | 6.28 | 6.46 | 6.58 | 6.36 |
| 24 dB | 11.51 | 10.60 | 12.14 | 12.72 | 13.26 | 12.23 |
| 18 dB | 26.16 | 24.05 | 27.48 | 28.90 | 30.35 | 27.46 |

The lower codes pay for their linearity in noise. The degeneration leaves every noise source after the pair (PMOS sources, load, filter) referred to a gain two and four times lower, and the two tail halves no longer share one source node, so their noise reaches the output differentially. The noise bench's device shares at tt (`noise_shares.txt` of each run) put the tail halves M8 and M28 at 34% of the 24 dB code's output noise and 47% of the 18 dB code's, the OTA at 23% and 22%, and the PMOS sources at 20% and 19%. In the 30 dB code M29 joins the tail halves, so their noise is common mode as before, and M29 itself takes 2% of the output noise. A lower code is chosen for a strong echo, where this noise stays far below the signal. Longer or degenerated tail devices would lower it, at the cost of tail headroom.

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

### Lower codes by shorting the load
With the tap switches M13 and M14 shorting inner segments of the gain resistor, the 24 and 18 dB codes put two and four times the 30 dB code's input on the pair at the same output swing. At 1.0 Vpp and ss_cold HD3 read -50.6 dBc at 24 dB and -38.6 dBc at 18 dB (section 2.1). The tap switches were removed, the whole load stays in every code, and the lower codes now degenerate the pair between split tail halves (section 1), which gives -66.9 dBc and -71.2 dBc there.

### CMFB margin without the tap switches
With the tap switches gone and no C2, the gm-R common-mode loop crossed over at 59 MHz in place of 26 MHz at tt, and its margin fell from 70.8 to 63.3 deg at ss_cold on the schematic (loops bench, `--schematic`). The capacitance of the switches on the taps of the gain resistor had loaded the output common mode: a scratch copy of the former schematic's loops deck without M13 and M14 gave 60 MHz and 66.5 deg at tt and 63.4 deg at ss_cold. C2 (1.8 pF from the center tap to vss) lowers the crossover again without loading xp and xn, and the margin reads 69.8 to 71.4 deg on the schematic.

### Switch fingers in the schematic
The first schematic gave M29, M13 and M14 10 um fingers while the layout draws 5 um fingers. The narrower fingers have a higher threshold, so the extracted M29 read 5.70 ohm at ff_hot moved to 1.62 V and 85 C against 4.92 ohm on the schematic (1.71% of 2/gm against 1.47%). The schematic now gives each switch its drawn finger count (nf = 48, 24 and 8).

## 4. Layout

The core is drawn by `layout/bba_gmr.tcl`, which `make layout` runs in Magic into `build/layout/bba_gmr.gds`. Every device comes from the kit's Magic generators, and every wire is an explicit box. Diffusion columns are joined by horizontal m2 straps inside each row, gates by m1 bars and m2 gate straps beside the row, rows by vertical m3 trunks, and long runs by m4 tracks. The cell measures 132.75 um by 145.95 um (19,375 um2, against 17,032 um2 with the tap switches). Both `signoff/bba_gmr.toml` and `signoff/bosbeatamp.toml` simulate the extracted core.

### 4.1 Floorplan

The main column holds, from the bottom, the degeneration band, the two tail rows, the two pair rows, the cascode row and the PMOS source row, all centred on one vertical axis. In the degeneration band the three switch rows are stacked on the axis (M29, M13 and M14 from the top), the degeneration resistors stand on both sides of them, and R7 and R12 stand beyond those. The NOR sits at the right end of the band in an n-well of its own, fed with vdd by one m3 trunk from the n-well band. The gain resistor sits above the PMOS row on the axis, with C1 at the top left and C2 at the top right, where the deep n-well of the tap switches was, and the common-mode divider beyond C2. The bias and power-down devices and the port ib_gmr are in a narrow column on the left, and the CMFB amplifier, R8 and the CMFB mirror are on the right. One substrate ring (vss) surrounds the cell, with substrate tap lines between the row groups, and one n-well band with its own tap ring (vdd) holds every PMOS device but those of the NOR.

The regions are listed below.

| Region | Content | Size, um |
|---|---|---|
| Pair | M1, M2, two rows of two islands, each 16 fingers and two dummies, L = 2 um, 10.63 um fingers | 83.6 x 26.1 |
| Tail | M8, M28 with M7, M17, M27, two rows of 38 and 36 fingers | 51.9 x 11.9 |
| Cascodes | M3, M4, three islands of 18, 34 and 18 fingers | 57.2 x 7.5 |
| PMOS sources | M5, M6, one row of 34 fingers of 25 um | 78.2 x 25.0 |
| Gain resistor | R1, R2 and two dummies, 2 um pitch | 7.4 x 20.3 |
| Degeneration switches | M29, M13, M14, rows of 48, 24 and 8 fingers of 5 um at L = 0.15 um | 23.3 x 20.5 |
| Degeneration resistors | R3 to R6 and two dummies, 5.73 um strips at 7 um pitch, about the switches | 71.0 x 12.1 |
| Cascode bias return | R7, R12, snakes of four 0.35 um strips | 2.8 x 16.2 each |
| 30 dB decode | M30, M31 in their n-well, M32, M33, one finger an island | 4.1 x 9.9 |
| CMFB | M15, M16, three islands; R8 snake; R9 to R11 snakes | 20.1 x 10.0; 7.1 x 24.8; 21.5 x 32.7 |
| Capacitors | C1, C2, 30 um x 30 um each | 31.9 x 30.4 each |

### 4.2 Matching

The pair is a two-row cross-coupled common centroid. Each side has its own tail half, so units of the two sides cannot share a source column, and each row holds two islands, AA BB in the upper row and BB AA in the lower, in units of four drain columns (eight fingers). A dummy at each island end is tied to that island's tail half. Each side has four units, two in each row at opposite ends, so both centroids lie on the axis between the rows. Each drain strap lies nearer the gate straps in one row and farther in the other, and so do the tail1 and tail2 straps, so d1 and d2, and tail1 and tail2, see the same gate coupling. The gp and gn straps run between the rows and are picked up by m3 at opposite ends, gp on the left and gn on the right.

The tail rows interdigitate M8 (A) and M28 (B) unit by unit about the reference: A B A B A B A B A, M7, B A B A B A B A B in the upper row and B A B A B A B A, M17, M27, B A B A B A B A in the lower, with a vss dummy at each row end. Each row holds as many A as B units, and its right half is its left half mirrored with A and B swapped, which leaves the centroids of M8 and M28 within 0.12 unit pitch of each other. The tail1 and tail2 trunks alternate along the rows (tail1 at x = -18 um and 6 um, tail2 at -6 um and 18 um), mirrored with the sides swapped.

The degeneration resistors are straight strips, R3 and R4 beside the switches and R5 and R6 outside them, so each path's two halves mirror each other about the axis, with a dummy strip of R5's length tied to vss at each end. Their tops carry tail1 on the left and tail2 on the right, and their bottoms run down to the straps of their switch. Each switch alternates its two terminals under one gate, so its two sides see the same columns on either side of the axis. R7 and R12 mirror each other at the ends of the band.

The cascodes are M3, M4, M3 in three diffusion islands, since their sources differ, with a dummy at every island end tied to that island's source. The PMOS drains follow ABBA ABBA ABBA ABBA along one row with dummies at both ends. The CMFB pair is M15, M16, M15 in three islands with end dummies, and the mirror M18, M19 shares one island. The gain resistor is R2 and R1 side by side about the axis, joined at the top by the center tap, with a dummy strip of the same length tied to vss on each side. xp and xn reach R1 and R2 on mirrored m3 trunks, as d1 and d2 reach the cascodes.

The extraction of section 4.3 gives the wiring below on the nets that carry the signal.

| Net pair | Wiring, fF |
|---|---|
| xp, xn | 148.9, 151.4 |
| d1, d2 | 194.1, 192.2 |
| gp, gn | 146.8, 146.9 |
| tail1, tail2 | 237.1, 237.7 |
| s24p, s24n | 32.1, 30.5 |
| s18p, s18n | 18.5, 16.7 |

### 4.3 Extraction

The benches probe the tail halves as `xm8` and `xm28`, and Magic's netlist numbers every finger as a device of its own, so the configurations name the project's own extraction as `extracted`. `layout/extract.tcl` extracts the GDS in Magic with capacitance only, as the sign-off does, and `scripts/merge_fingers.py` merges the fingers of each schematic device into one device with its name, its summed width, nf and junction areas. Shorted dummies stay in the netlist, merged by net, with the area of their own columns, and every wiring capacitor is kept as Magic gives it. The merge needed no change for the split tail, the switches or the new resistors.

The merged netlist holds the 47 devices of the schematic, 9 groups of dummy transistors and 4 dummy resistors, and 221 wiring capacitors with 2.03 pF in all. `signoff run signoff/bba_gmr.toml` ends SIGNOFF PASS with no DRC violation in Magic or KLayout, an LVS match of 47 devices and 12 ports, the pex check and the planted pair finger caught by LVS.

### 4.4 Extracted against schematic

The table below compares the extracted chain with `--schematic`, from the runs of sections 2.2 and 2.3. Note that `--schematic` puts all five leaves on their schematics, so the filter and OTA margins move with the drawn OTA and filter network as well (drawn-chain notes, section 3). The budget of a drawn block is 0.3 dB of gain at 4 MHz, 2 dB of HD3 and 5 degrees of phase margin.

| Figure | tt, extracted | tt, schematic | ss_cold, extracted | ss_cold, schematic | Largest move | Budget |
|---|---|---|---|---|---|---|
| Gain at 1 MHz, 30 dB code, dB | 30.535 | 30.584 | 30.575 | 30.619 | -0.049 |  |
| Gain at 1 MHz, 24 dB code, dB | 23.987 | 24.041 | 23.971 | 24.018 | -0.054 |  |
| Gain at 1 MHz, 18 dB code, dB | 17.922 | 17.971 | 17.919 | 17.961 | -0.049 |  |
| Gain at 4 MHz relative, 30 dB code, dB | -0.433 | -0.423 | -0.918 | -0.860 | -0.058 | 0.3 |
| Gain at 4 MHz relative, 24 dB code, dB | -0.433 | -0.423 | -0.918 | -0.860 | -0.058 | 0.3 |
| Gain at 4 MHz relative, 18 dB code, dB | -0.433 | -0.423 | -0.917 | -0.860 | -0.058 | 0.3 |
| HD3, 30 dB code, dBc | -65.64 | -65.70 | -61.64 | -61.68 | +0.06 | 2 |
| HD3, 24 dB code, dBc | -70.16 | -70.20 | -66.94 | -66.98 | +0.05 | 2 |
| HD3, 18 dB code, dBc | -73.94 | -74.02 | -71.23 | -71.31 | +0.08 | 2 |
| Input-referred noise, 30 dB code, nV/rtHz | 5.793 | 5.751 | 5.215 | 5.178 | +0.042 |  |
| Phase margin, gm-R common-mode loop, deg | 71.65 | 70.60 | 70.49 | 69.82 | +1.05 | 5 |
| Phase margin, filter loop, deg | 84.30 | 85.08 | 80.01 | 81.44 | -1.43 | 5 |
| Phase margin, OTA common-mode loop, deg | 68.70 | 72.33 | 68.91 | 71.71 | -3.63 | 5 |

No figure moved past its budget.

### 4.5 Failures met in the layout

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

#### Gate contacts of the short switches
The first extraction left half the fingers of M29 and M13 and one finger of each NOR row with floating gates. Below L = 0.26 um the kit's generator puts the gate contacts of neighbouring fingers on opposite sides of the diffusion, and the rows joined only the lower ones. The switch rows now have no end dummies, whose ties would land on the wrong side, and their upper contacts are joined to the lower gate bar around both row ends. The NOR rows use one finger an island.

#### Tail trunks short of the upper pair row
In the same extraction the sources of the upper row's M2 island sat on a net of their own, because the tail trunks ended below that row's tail2 strap. The trunks now run up to the top of the tail straps.

#### Trunks beyond their straps
Three trunks (ncr from M12, s24p from R3 and g30 to the M29 gate strap) stopped the build with "joins 1 pieces", because the straps that they had to reach ended a few tens of nanometres short of the trunk's edge. The straps of M13, M14 and M29 were run out further and the ncr trunk moved onto the M12 strap.


## 5. Planted faults

Three planted faults patch bba_gmr, each in the schematic or the layout script as listed below. Each was applied with `patch -p1` to a copy of the project and built with `make netlists layout`, and the figure comes from that copy.

| Fault | Slip | Check on the copy | Figure |
|---|---|---|---|
| `tail_mirror_ratio` | M7 takes two units, one of them from M8, in the schematic and the layout script | `signoff sim signoff/bosbeatamp.toml sequencer --corner tt` | 4 failures (30, 24 and 18 dB at 26.27, 21.52 and 16.42 dB in the model) |
| `pair_finger` | one M1 drain column on d2 in the upper pair row, layout script only | `signoff run signoff/bba_gmr.toml --only lvs` | LVS fails on bba_gmr |
| `degeneration_code` | M14 gated by g24 in place of g18, in the schematic and the layout script | `signoff sim signoff/bosbeatamp.toml ac --corner tt` | gain18_1mhz_db -5.82 dB, gain24_1mhz_db 25.22 dB |

In the degeneration_code copy the layout still passes DRC and LVS, because the slip is the same in the schematic and the layout script, so only a row on the lower codes' gain can catch it.
