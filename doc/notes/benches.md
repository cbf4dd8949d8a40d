# Testbench notes

## Power-down current read before it settled
The supply bench first averaged the supply current from 2.6 to 3.6 us after en fell. The macro still returned 3.8 nA into vdd there while its internal nodes discharged, and a negative current cannot be judged against the 2 uA limit. A longer run at tt gave -0.8 nA (drawn) from 4.6 to 5.6 us and -1.2 nA from 7.6 to 9.6 us after en fell. The window now runs from 5.6 to 7.6 us after en falls.

## Wake-up gain against the macro's own last period
The wakeup bench first compared the macro's 1 MHz amplitude from 3 to 4 us with its amplitude over the last period of the run, and read 0.71 dB at tt in every mismatch sample. That window holds the start of the tone itself: the output lags the input by the chain's delay and the filter and the coupling network start from rest, so a settled amplifier would read about the same. The bench now runs a reference core, held in its run state from the operating point, on the same tone. A first version took the larger distance between the two outputs over 3 to 4 us and over the last period, which read the static gain difference between two mismatch draws (0.587 dB in one of ten samples at tt) as a wake-up error. The figure is now the macro's ratio of 3 to 4 us to its last period, against the same ratio of the reference core, so a static difference cancels.

## Leakage deck with min and max
ngspice has no one-argument min and max, in B sources or in .control, so the first leakage deck stopped with an error after its whole run. The 1 ns onset of the tones is now built from uramp, and the output extremes come from vecmin and vecmax.

## Operating point lost at ss_cold
With the gm-R common-mode reference divider first drawn at W = 0.35 um, the operating point of the held core at ss_cold failed every gmin and source stepping, and ngspice fell back to its transient operating point. That transient is far shorter than the 8 us of Rb and Cc, so the gates sat 0.13 V below vcm_in, the tail collapsed to 40 mV, and the hd3 bench read -55.1 dBc from a core that still passed the old run-state test (core above 0.5 mA, tail above 300 uA). Which netlists failed was a matter of numerical luck: the same circuit converged without the hsa compatibility mode, and with W = 0.69 um. Every simulation now runs with rshunt = 1e12 (1 pA per volt on each node), under which the same case converges, and the ac, noise and hd3 benches count a core as running only where the gate common mode lies within 5 mV of vcm_in, which a true operating point gives and the fallback does not.
