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
