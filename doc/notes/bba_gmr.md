# bba_gmr design notes

## Pair at the planned density
W = 400 um at L = 1.8 um (0.75 uA/um) gave -58.1 dBc pair HD3 at ss_cold and 300 uA in the sizing sweep, 2.9 dB short of its share. The pair was narrowed to W = 300 um at L = 2.0 um (1.0 uA/um), which gives -61.1 dBc for 0.4 nV/rtHz more pair noise at tt.

## CMFB diode with a narrow mirror device
A CMFB diode of W = 0.67 um against 400 um PMOS sources did not mirror at the drawn ratio, because the narrow pfet has a threshold 0.1 V lower. The loop ran out of range and the outputs sat at 0.07 V. The diode was made W = 1 um, L = 12 um, and the CMFB tail was cut to 0.25 uA so that the balanced diode current mirrors to 300 uA.

## PMOS sources at L = 2 um and W = 96 um
These sources could not carry 300 uA at ss_cold and 1.62 V, because pfet_01v8 has a threshold near 1.16 V there. They were widened to W = 400 um, which puts their gates near 0.29 V at ss_cold and their gm near 3 mS. Their share of the stage noise is 2.2 nV/rtHz at tt.

## Cascode bias too low
With 5 uA into a 45 kohm level shift the cascode gate sat at 0.97 V and the pair ran in triode with its drain at 0.19 V. The bias current was raised to 10 uA and the level shift to about 56 kohm, which holds the pair drain near 0.55 V.

## Pair drain at 0.6 V
A higher cascode gate (pair drain 0.59 V) left the cascodes 0.28 V of drain-source voltage, and the 0.5 Vpp output swing pushed them toward triode (HD3 -59.3 dBc at tt). The level shift was set back so the pair drain sits near 0.55 V.

## Tap switches at L = 0.15 um
At ss_cold the switch gate overdrive is about 0.75 V against a threshold near 0.79 V at L = 0.15 um, so the 18 dB code lost 0.3 dB. The switches were moved to L = 0.35 um, where the threshold is lower, and widened to 240 um and 160 um.
