# Testbench notes

## Power-down current read before it settled
The supply bench first averaged the supply current from 2.6 to 3.6 us after en fell. The macro still returned 3.8 nA into vdd there while its internal nodes discharged, and a negative current cannot be judged against the 2 uA limit. A longer run at tt gave -0.8 nA (drawn) from 4.6 to 5.6 us and -1.2 nA from 7.6 to 9.6 us after en fell. The window now runs from 5.6 to 7.6 us after en falls.

## Wake-up gain against the macro's own last period
The wakeup bench first compared the macro's 1 MHz amplitude from 3 to 4 us with its amplitude over the last period of the run, and read 0.71 dB at tt in every mismatch sample. That window holds the start of the tone itself: the output lags the input by the chain's delay and the filter and the coupling network start from rest, so a settled amplifier would read about the same. The bench now runs a reference core, held in its run state from the operating point, on the same tone. A first version took the larger distance between the two outputs over 3 to 4 us and over the last period, which read the static gain difference between two mismatch draws (0.587 dB in one of ten samples at tt) as a wake-up error. The figure is now the macro's ratio of 3 to 4 us to its last period, against the same ratio of the reference core, so a static difference cancels.

## Leakage deck with min and max
ngspice has no one-argument min and max, in B sources or in .control, so the first leakage deck stopped with an error after its whole run. The 1 ns onset of the tones is now built from uramp, and the output extremes come from vecmin and vecmax.

## Operating point lost at ss_cold
With the gm-R common-mode reference divider first drawn at W = 0.35 um, the operating point of the held core at ss_cold failed every gmin and source stepping, and ngspice fell back to its transient operating point. That transient is far shorter than the 8 us of Rb and Cc, so the gates sat 0.13 V below vcm_in, the tail collapsed to 40 mV, and the hd3 bench read -55.1 dBc from a core that still passed the old run-state test (core above 0.5 mA, tail above 300 uA). Which netlists failed was a matter of numerical luck: the same circuit converged without the hsa compatibility mode, and with W = 0.69 um. Every simulation now runs with rshunt = 1e12 (1 pA per volt on each node), under which the same case converges, and the ac, noise and hd3 benches count a core as running only where the gate common mode lies within 5 mV of vcm_in, which a true operating point gives and the fallback does not. The crossed-corner runs then met the same failure in the three cores of the ac bench at ss with low R and C, where the new test refused the figures. ngspice's fallback transient runs 10 us by default, so every simulation now sets `optran 1 1 1 100n 200u 0`, which lets the fallback run 200 us, 25 time constants of the coupling network. The ac bench there then gave its figures from a settled core, and the wakeup and leakage benches check the gates against vcm_in at their operating points too.

## Bench times
The first cut's CI took about 190 processor-minutes, and most of it went to three long records: the wakeup bench ran 40.2 us of the whole macro with the 20 MHz clock beside a reference core, the leakage bench ran eight cores behind one sequencer to 8.3 us, and the supply bench ran the gate view with steps of at most 1 ns. The benches were shortened without changing what they measure, and each change was checked by a run before and after it at tt, and at ss_cold for the wakeup and leakage benches. The table below gives the processor time of one run at tt, from `/usr/bin/time` around `signoff sim ... --samples 0 -j 1` (one thread a run) on a machine shared with other work, so the times scatter by about 20%.

| Bench | Runs in CI | Before, s | After, s |
|---|---|---|---|
| wakeup | 13 | 415 | 41 |
| leakage | 3 | 567 | 70 |
| supply | 3 | 160 | 99 to 127 |
| function | 3 | 67 | 67 |
| hd3 | 13 | 10 | 10 |
| loops | 3 | 8 | 8 |
| startup | 3, and 3 for its planted fault | 5 | 5 |
| ac | 3, and 3 in bba_gmr | 4 | 4 |
| noise | 3 | 1 | 1 |

The wakeup figure before is the mean of three runs (tt and samples 1 and 2), and the leakage figure before is the wall time of one run. The supply figures come from the generated deck rerun in a scratch folder with the start-up file of signoff (160 s before, 99 s after) and from `signoff sim` (127 s after). At ss_cold the wakeup run takes 52 s (414 s before) and the leakage run 91 s (508 s before). `make check` prints the time of every bench from its run folders.

A whole `signoff run` of the macro's configuration after these changes, one run at a time (`-j 1`), took 1440 processor-seconds (24 minutes) and ended SIGNOFF OPEN on the rows already pending. Its benches took: wakeup 981 s in 13 runs, leakage 346 s, supply 328 s, function 253 s, hd3 191 s in 13 runs, and under 15 s each for startup, its planted fault, ac, loops, noise and the sequencer reset test.

## Wake-up final state from the operating point
The wakeup bench read the final offset over 39 to 40 us, because the release step of the fast-settle switches decays with the 8 us time constant of the coupling network, and the steady-state gain over the same period. The clock edges set the time step over the whole record, so one run took about 7 minutes. The record ends at 4.05 us, just after the gain window. The final state is read from an operating point of the same run, so it belongs to the same mismatch sample: the coupling is settled there by construction, fs and the tap controls are low, and pd_b is held high through 10 mohm (see below). The final offset is the differential output of that operating point, and the steady-state gain of the macro and of the reference core is read by `.ac` at 1 MHz. The gain figure is the ratio of the two outputs' 1 MHz amplitudes from 3 to 4 us against the ratio of their steady-state gains, which is the earlier early-to-late ratio of the macro against that of the reference core, rearranged.

The table below compares the figures of the old deck (40.2 us record) and the new one, from `signoff sim` on the schematic.

| Run | offset_error_mv before | after | gain_error_db before | after |
|---|---|---|---|---|
| tt | 0.0294 | 0.0000 | 0.0028 | 0.0030 |
| tt sample 1 | 0.302 | 0.299 | 0.0021 | 0.0019 |
| tt sample 2 | 0.189 | 0.260 | 0.0110 | 0.0119 |
| ss_cold | 0.0147 | 0.0000 | 0.0056 | 0.0065 |

The gain figure moves by at most 0.001 dB. The offset figure moves by up to 0.07 mV, always toward the operating point, for two reasons. The last period of the old record held the 1 MHz tone, whose average is not exactly zero (0.029 mV at tt, where the macro has no offset at all). And the offset was still settling at 39 us. A scratch rerun of sample 2 with the tone off and the output averaged over 1 us windows read 8.906 mV at 4 us, 8.928 at 10 us, 9.040 at 24 us and 9.117 at 39 us, approaching the operating point's 9.172 mV with a time constant of about 17 us. The new figure is the distance from the real final value, so it reads up to 0.07 mV higher than before, against the 5 mV limit. Over the ten samples at tt the worst is now 0.80 mV (sample 4), where the last clean-clone run of the old deck read 0.69 mV (bosbeatamp, section 2).

## Sequencer in reset at an operating point after the transient
The first try of the final operating point read the macro in power-down: d_cosim starts every analysis from reset, so after the transient the sequencer drove pd_b low again (4.7 nV). The wakeup deck now holds pd_b high through rhold_pd_b, a 1e12 ohm resistor from vdd that is altered to 10 mohm before the operating point. The operating point checks pd_b (0.99999 of vdd), fs and the gm-R output common mode, and gives no figure where the macro is not running.

## Leakage cores held in their run state
The chirp and its leakage start once the macro is ready, so the leakage bench needs a running core and not its wake-up. Its eight cores are now bba_core_run30 held in their run state from the operating point, with no sequencer or clock, and the chirp starts at 0.1 us in place of 3.1 us after en. The five 1-period windows follow the start as before, and the record ends 0.2 us after the last one. The bench checks the run state at the first point of its transient and writes no waveform where a core is not running.

The table below compares the figures at tt and ss_cold, from `signoff sim` on the schematic.

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| gain_drop_db | 0.1513 | 0.1574 | 0.1751 | 0.1764 |
| group0_drop_db | 0.1107 | 0.1124 | 0.1663 | 0.1668 |
| gate_step_peak_mv | 19.021 | 19.021 | 19.078 | 19.078 |
| output_low, V | 0.8041 | 0.8041 | 0.7367 | 0.7366 |
| output_high, V | 1.4709 | 1.4706 | 1.3840 | 1.3843 |

The gain drop rises by 0.006 dB at tt and by 0.001 dB at ss_cold, and reads 0.2775 dB at ff_hot, where the last clean-clone run of the old deck read 0.266 dB (bosbeatamp, section 2). The old chirp met a core that had woken 0.1 us before, whose coupling still carried part of the release step, and the held core is fully settled.

## Supply bench step limit
The supply bench ran with steps of at most 1 ns over its 12 us record, and about half of its 16000 points fell after the clock had stopped. The clock edges are breakpoints and reltol = 1e-4 holds the counter of the gate view, so the limit is now 5 ns, and only the nodes that the bench measures are saved. At tt the active current moved from 1.13920 to 1.13924 mA, the power-down current from 1.128 to 1.126 nA, and ready from 3.061018 to 3.061013 us. At ss_cold and ff_hot ready comes 3.0614 and 3.0609 us after the start, 3.011 us after en, as in the function bench. A limit of 10 ns took longer (110 s) than 5 ns (99 s) in the scratch runs.

## Power-down current at tt read as unprinted
At tt the macro draws 1.1 nA in power-down, which the bench prints as standby_ua = 0.0011. signoff takes a figure that small in its unit for one printed without its prefix, and left the row unmeasured at tt. The bench now lists standby_ua in as_printed.

## Scratch reruns without the start-up file of signoff
A generated deck rerun by hand with plain ngspice read an active current 0.6% higher than `signoff sim`, because signoff starts ngspice with its own start-up file (ngbehavior = hsa among others). Scratch reruns now set SPICE_USERINIT_DIR to the spice folder of a signoff run.

## Gain code chosen by .if
The first deck for HD3 against output swing chose the held core of each code with `.if (code == 24)` blocks around the instances. Under signoff a small trial deck with such a block stopped with "Undefined parameter [crdlm3]" in the kit's model files, and the same deck without the block ran. The hd3 deck now drives the tap-switch buffers of one held core (`bba_core_run_code`) from two sources whose level follows `gain_code`, so one deck serves every code, and the sign-off run keeps the 30 dB code and 1.0 Vpp as its defaults (-65.346 dBc at tt before and after the change).

## Leakage amplitude as a parameter
The leakage deck takes the amplitude of its leakage tone as `leakage_mvpp` (mVpp differential, 40 by default), and each side carries leakage_mvpp/4000 V of it. The default gives each side exactly the 10 mV of the former deck, and `signoff sim signoff/bosbeatamp.toml leakage --corner tt --samples 0` after the change wrote a waveform identical byte for byte to the run before it (group0_drop_db 0.0965, group1_drop_db 0.1146, gain_drop_db 0.1146 dB, 229 s of wall time). The post script prints group0_drop_db for the 2 mVpp beat and group1_drop_db for the full-scale beat beside their worst, which the leakage row reads.

`make leakage-sweep` runs the leakage bench at the three locked corners and at 40, 50, 60, 70, 80, 90, 100 and 120 mVpp with `--at leakage_mvpp=...`, JOBS runs at a time (2 by default). scripts/leakage_sweep.py writes doc/leakage_sweep.md with each beat's drop at each amplitude and the amplitude of a 1 dB drop, by linear interpolation between the two swept amplitudes that bracket it. A run that gave no figures is written as failed, and the target then fails. At about 230 s a run, the sweep takes about 6,000 processor-seconds, or 50 minutes with two runs at a time. It has not been run in full. A trial at tt (`make leakage-sweep LEAKAGE_CORNERS=tt LEAKAGE_AMPLITUDES=40,80,160 LEAKAGE_RECORD=build/leakage_sweep_tt.md`, 7.5 minutes) gave the drops below.

| Leakage, mVpp | 2 mVpp beat, dB | Full-scale beat, dB | Largest outp of the full-scale core, V |
|---|---|---|---|
| 40 | 0.097 | 0.115 | 1.501 |
| 80 | 0.768 | 1.189 | 1.744 |
| 160 | 50.8 | 48.1 | 1.779 |

The trial put the 1 dB drop at 73.0 mVpp for the full-scale beat and 80.4 mVpp for the small beat.

## Leakage sweep log in the run folder
The first trial of the sweep wrote the log of `signoff sim` into the folder given as its `--out`, and signoff refused to run ("holds files that signoff did not write"). The record marked all three runs as failed and the target failed, as it should. The log now stands beside the folder.

## Leakage sweep across the outputs' saturation
In the trial the small beat's drop rose from 0.77 dB at 80 mVpp to 50.8 dB at 160 mVpp, where the leakage step drives the outputs to the supply. Linear interpolation over so steep a rise gives little more than the lower point (80.4 mVpp), so the sweep's amplitudes are spaced 10 mVpp apart from 40 to 100 mVpp, with 120 mVpp above them.

## Held values of the sampling ADC
The outputs drive a sampling ADC, whose capacitors are reset between samples, so the adc_load bench replaces the static 2 pF of the other benches with the ADC's sampling network (`benches/adc_sampler.spice`, subcircuits adc_sampler and adc_clock). The core is bba_core_run_code held in its run state at the 30 dB code (`gain_code` as in the hd3 bench), behind the mixer's LTI equivalent. The 1 MHz tone is scaled from a 1 MHz `.ac` for 1.0 Vpp differential at the outputs. In that `.ac` the ADC tracks for good, and two resistors of the period over 2 pF to vdd/2 (25 kohm at 25 ns of track) stand for the charge that each period returns to vdd/2. They are cut off before the transient. The transient runs to 9.1 us, and the figures come from 6 to 9 us, after the high-pass has settled as in the hd3 bench. As in the hd3 bench, the deck writes no waveform where the core is not in its run state, and then gives no figure.

The ADC is modelled with the values below.

| Part | Value |
|---|---|
| Sampling capacitor, each side | 2 pF |
| Track switch, each side | 100 ohm, closed while the track phase is high |
| Reset, each side | 100 ohm to vdd/2, closed while the reset phase is high |
| Track time | `track_ns`, 25 ns by default |
| Cut-off phase | 25 ns at every track time, so the period is the track time and 25 ns (50 ns, 20 MHz, by default) |
| Phase edges | 150 ps rise and fall, linear |
| Gap between track and reset | 1 ns before and after the reset phase |
| Phase levels | vss and vdd |

Each switch is a B-source conductance proportional to its phase voltage over vdd, so a switch opens and closes over the 150 ps of its phase edge. The corners of the phase pulses are breakpoints, and ngspice then steps at 10 to 60 ps through every edge and the first 0.3 ns of the charge step that follows a track start, and at up to 2 ns elsewhere.

The figures are fitted by scripts/held.py from the wrdata file of the run. The held value of a sample is the differential voltage on the two capacitors where the falling track clock passes 10% of its swing, after which the switch keeps less than a tenth of its conductance. The sample instants come from the clock in the file. The fit takes a constant, a linear drift and harmonics 1 to 5 of 1 MHz by least squares at those instants.

| Figure | Meaning |
|---|---|
| hd3_dbc | Third harmonic of the held values against their fundamental |
| gain_db | Fundamental of the held values against the fundamental of the macro's differential input (inp - inn, behind the mixer), fitted at the same instants, defined as ac.gain_1mhz_db is |
| cm_excursion_mv | Peak-to-peak of the output common mode, (outp + outn)/2, over every simulated point from 6 to 9 us, the charge steps included |
| input_step_mv | Largest distance of the OTA's differential input (sp - sn of bba_filter) from its value 0.5 ns before the midpoint of a rising track clock, over the 5 ns that follow, taken over every track phase that ends in the window |
| held_vpp | Twice the fundamental amplitude of the held values |
| held_samples | Number of held values fitted (60 at 25 ns of track) |

The fit gives no figure where the file is missing or holds a line that does not parse, where the clock has no edges, where a track phase in the window has no start or lasts less than 90% of the median phase, where the run ends before the window, where a clock period of the window holds no sample, or where the window holds fewer than 24 samples or three periods of the tone.

A run at tt took 59 s of wall time and 57.7 s of user time with one thread, from `/usr/bin/time` around `signoff sim signoff/bosbeatamp.toml adc_load --corner tt --samples 0`, and wrote 15,787 points. Three at a time, the runs of the table below took 57 to 62 s each by the file times of their run folders, and the schematic run alone took 41 s.

The table below gives the figures of the bench with the class-A output stage (commit b4c1e3c, before the source scaling took the ADC's mean load) on the extracted leaves (`signoff sim signoff/bosbeatamp.toml adc_load --corner tt,ss_cold,ff_hot --samples 0`, then with `--at temp=85 --at vdd=1.62`), and of one schematic run at tt (`--schematic`). The last column is ac.gain_1mhz_db of the ac bench at the same corner on the extracted leaves.

| Corner | Netlist | hd3_dbc | gain_db | cm_excursion_mv | input_step_mv | ac.gain_1mhz_db |
|---|---|---:|---:|---:|---:|---:|
| tt | extracted leaves | -54.81 | 30.622 | 61.6 | 272.1 | 30.535 |
| ss_cold | extracted leaves | -48.86 | 30.653 | 71.2 | 283.8 | 30.575 |
| ff_hot | extracted leaves | -63.65 | 30.288 | 54.5 | 256.9 | 30.196 |
| tt at 1.62 V, 85 C | extracted leaves | -53.32 | 30.299 | 62.6 | 271.4 | 30.221 |
| ss_cold at 1.62 V, 85 C | extracted leaves | -49.86 | 30.650 | 62.9 | 284.0 | 30.584 |
| ff_hot at 1.62 V, 85 C | extracted leaves | -57.89 | 29.774 | 60.6 | 255.1 | 29.687 |
| tt | schematic | -55.50 | 30.663 | 65.5 | 297.8 | |

The gain of the held values reads 0.07 to 0.09 dB above the small-signal gain at every corner.

`make track-sweep` runs the bench at the three locked corners and at track times of 12.5, 25 and 50 ns (`--at track_ns=...`, JOBS runs at a time), and scripts/track_sweep.py writes the HD3 and gain of the held values into doc/track_sweep.md. A run that gave no figures is written as failed, and the target then fails. Its first run, on the extracted leaves with two runs at a time, gave no failed run and read HD3 of -47.6, -54.8 and -58.6 dBc at tt for 12.5, 25 and 50 ns of track, -45.8, -48.9 and -58.4 dBc at ss_cold, and -50.2, -63.7 and -59.2 dBc at ff_hot. The runs at 25 ns repeat the figures of the table above to the last printed digit. At 50 ns the design review (R24) gives -59.2 and -61.4 dBc at tt and ss_cold, without stating the clock period. Here the cut-off phase stays at 25 ns, so 50 ns of track runs at a 75 ns period. At ff_hot HD3 is worse at 50 ns than at 25 ns, which was not looked into further. The rerun on the class-AB output stage with its kickback network (`make track-sweep` at commit 3759966, the source scaled with the ADC's mean load, the bleed at 16 uA) reads -64.1, -64.7 and -65.2 dBc at tt, -60.1, -60.5 and -61.0 dBc at ss_cold and -65.5, -66.3 and -66.9 dBc at ff_hot, and the held gain falls by 0.4 to 0.5 dB from 25 to 12.5 ns of track, because less of each kick has settled.

## Held-value HD3 of the class-A output stage
With the ADC in place of the static 2 pF, the held values of today's design read -54.8 dBc of HD3 at tt and -48.9 dBc at ss_cold (extracted leaves), against -55 dBc for the static load's row, and -53.3 and -49.9 dBc moved to 1.62 V and 85 C. Every track start meets a capacitor at vdd/2, and the class-A second stage sinks only its 100 uA while it takes back up to 0.5 pC a side within the 25 ns of track. The charge step also reaches the OTA's input, where it reads 255 to 284 mV differential over the corners, above the 0.14 to 0.21 V estimated in the design review (R28). The fix is the output stage of the bosbeatamp architecture, section 11, step 3, which must take the step back linearly within the track time. The output stage now has a class-AB sink and a kickback network at the pins, and the rows hd3_sampled_1mhz and gain_sampled_1mhz hold the held values at every locked corner and moved to 1.62 V and 85 C (bba_filter notes, section 2).

## Test records of the held-value fit
The first synthetic record of the fit's tests placed its clock edges at floating-point multiples of the period, and some edges fell on the wrong side of a cycle boundary, so the fit refused the record as not sampled in every clock period. The record's times are now whole picoseconds.

## Source scaled without the ADC's mean load
With the source scaled by a `.ac` in which the ADC only tracked, the held values of the new output stage came out at 0.97 to 0.99 Vpp, because every period returns 2 pF to vdd/2 and RK of the kickback network drops part of the swing against that load. The `.ac` now holds the mean load (the period over 2 pF to vdd/2) beside the tracking capacitors, and the held values come out at 1.016 to 1.027 Vpp over the corners, slightly above 1.0 Vpp, so the HD3 figures are on the pessimistic side (-58.31 dBc at worst against -58.93 dBc before, commit 34ed7fa).

## Wake-up started from the outputs at vdd
The wakeup bench started with the outputs at vdd, as the harder start of the class-A output stage, whose sinks had to pull the outputs down. Power-down pulls the outputs to vss, and with the kickback capacitors the start from vss became the slow one: at ss_cold the output common mode stood at 0.406 V when fs was released and the gain row read 1.42 dB, while the bench from vdd read 0.0067 dB (commit 94a2d38, extracted leaves). The model's wake block, which starts from the power-down operating point, showed it first. The bench now starts from the outputs at vss, and the OTA's bleed was raised (bba_filter notes, section 4).

## Shorter records for the held-value bench
The clean-clone CI of commit d6b6d19 took 158 processor-minutes against the budget of 150. The held-value bench added 7.5 minutes, and every transient bench ran 1.35 to 1.6 times longer than in the run of commit 5a1f5ee (an unchanged hd3 run took 23.4 s there, 38 s in CI and 31 s alone afterwards), so the host itself had slowed. Three records were cut without moving their figures:

| Bench | Record | Change | Effect, figures at the corner tried |
|---|---|---|---|
| supply | 12 us to 7.9 us | 78 clock periods in place of 88, en falls at 3.9 us, active current over 3.31 to 3.81 us (10 clock periods), power-down current over 3 to 4 us after en falls | active 1.3204 mA at tt unchanged, power-down 0.0087 uA at tt and 0.2017 uA at ff_hot against 0.0060 and 0.1995 uA, so the figure reads slightly high; 20% less time |
| hd3 | 12 us to 10 us | 4 periods fitted from 6 us in place of 6 | -61.581 dBc at ss_cold against -61.58, every code within 0.02 dB; 17% less time |
| wakeup | 4.2 us to 4.05 us | record ends just after the gain window | offset and gain at ss_cold unchanged (0.0513 mV, 0.0067 dB) |

The power-down window was chosen from a scratch run of the supply bench at tt, ss_cold and ff_hot that wrote the supply current. Averaged over 1 us windows, it reads 0.0087, 0.0085 and 0.2017 uA 3 to 4 us after en falls, and 0.0063, 0.0047 and 0.1999 uA 5 to 6 us after.
