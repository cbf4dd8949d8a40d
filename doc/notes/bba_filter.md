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
