# bba_gmr design notes

## 1. Design

The NMOS pair (W = 300 um, L = 2.0 um a side) runs from a 700 uA tail, so each side carries about 345 uA at tt after the 10 uA cascode bias current, which returns into the tail through R7. The cascode gate sits one cascode Vgs plus 0.25 V (R7) above the tail, so the pair drain follows the tail over the corners. The PMOS sources are W = 400 um, L = 2 um.

The CMFB amplifier is an NMOS pair (M15, M16) with a PMOS mirror load, two 25 uA tails (M17, M27) and a 20 kohm resistor (R8) between its sources. Its output cm_o drives the PMOS source gates directly. The Miller capacitor C1 (1.8 pF) runs from cm_o to the center tap of the gain resistor. The center tap carries only the output common mode, so C1 splits the loop poles without loading xp and xn. R8 lowers the small-signal gm of the pair, which keeps the phase margin near 65 deg, while an error of more than about 0.35 V still steers the whole tail. In power-down M25 holds cm_o at vdd. On wake-up the full 25 uA discharges cm_o and the PMOS gates, so the outputs reach their common mode in under 1 us.

## 2. Results

The figures below are from the schematic. Rows marked signoff come from `signoff sim signoff/bosbeatamp.toml BENCH --corner C`. The wake-up times come from the function bench's generated deck, rerun in a scratch folder with the same models and with xp, xn and the tail current saved. They are counted from pd_b rising, against the values at 5 us. The power-down current comes from a scratch transient of bba_core held in power-down.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| function.gain_db (signoff) | 30.15 | 30.13 | 29.90 |
| ac.gain_1mhz_db (signoff) | 30.16 | 30.13 | 29.90 |
| ac.rel_100khz_db (signoff) | -0.15 | -0.10 | -0.24 |
| ac.rel_4mhz_db (signoff) | -0.39 | -0.82 | -0.16 |
| ac.gain24_1mhz_db (signoff) | 24.45 | 24.44 | 24.21 |
| ac.gain18_1mhz_db (signoff) | 18.71 | 18.75 | 18.48 |
| noise.input_nv, nV/rtHz (signoff) | 6.10 | 5.50 | 6.58 |
| hd3.hd3_dbc (signoff) | -63.5 | -59.9 | -61.0 |
| hd3.hd3_dbc, 10 mismatch samples (signoff) | -63.9 to -62.8 | -60.5 to -59.1 | -62.5 to -60.0 |
| loops.pm_gmr_cmfb_deg (signoff) | 64.9 | 64.9 | 65.4 |
| Output CM within 3 mV of final, us after pd_b | 0.48 | 0.80 | 0.33 |
| Tail current within 1% of final, us after pd_b | 0.49 | 0.80 | 0.33 |
| Core supply current from the ac operating point, mA | 1.137 | 0.765 | 1.614 |
| Core power-down current, uA | | | 0.15 |

The stage takes about 760 uA at tt (700 uA tail, 50 uA CMFB, 10 uA cascode bias), which is over its 650 uA share. The core draws 1.137 mA at tt against the 1.4 mA macro limit.

The operating point of the ac bench at ss_cold puts the tail (xcore30.xcore.xgmr.tail) at 0.219 V. The saturation margins (Vds - Vdsat) are listed below for each corner, from a scratch .op of the held core with the ac bench's models.

| Device | tt, V | ss_cold, V | ff_hot, V |
|---|---|---|---|
| Tail M8 | 0.153 | 0.126 | 0.179 |
| Pair M1, M2 | 0.118 | 0.090 | 0.142 |
| Cascode M3, M4 | 0.248 | 0.330 | 0.162 |
| Source M5, M6 | 0.703 | 0.666 | 0.737 |
| CMFB tail M17, M27 | 0.085 | 0.019 | 0.139 |

The vcm_in replica in bba_bias is still at L = 1.8 um and 0.75 uA/um, so the tail sits 25 mV (ss_cold) to 38 mV (ff_hot) below the level a matched replica gives. The cascodes use that room at ff_hot (see section 3).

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
