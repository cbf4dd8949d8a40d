# Model notes

## 1. Design

The real-number model (model/bosbeatamp_model.sv, module bosbeatamp_model) follows the chain block by block at a fixed step of 1 ns (parameter STEP_NS). It works on the differential input inp - inn, so the input common mode is ignored, as the coupling network blocks it. Each step does the following:

1. The coupling network holds the charge of Cc as a voltage. The gate voltage is the input less that charge, and the charge follows the gate voltage with the run time constant Rb Cc, or with the much shorter constant of the closed fast-settle switches while fs is high (trapezoidal rule). When fs falls, the measured differential release step is added at the gates.
2. The gm-R stage multiplies the gate voltage by the coupling passband gain and by the gain of the code (g18 over g24 over the 30 dB code, because the 18 dB switch shorts the taps of the 24 dB one). The bias start scales that gain by 1 - exp(-(t - t0)/tau), fitted through 10 % and 95 % of the tail current.
3. The MFB filter is a biquad with DC gain, f0 and Q, by the bilinear transform prewarped at f0.
4. The cubic term of the selected code acts on the differential output: y = u + cubic u^3.
5. The output common mode moves with a first-order lag from its power-down level to its run level after pd_b rises, with the constant that brings it within 10 mV at the measured settling time.

With pd_b low the model has no gain, holds the gate voltage at zero, clears the filter and drives both outputs to the power-down level. White input noise is added to the input at the .noise density of bba_core at 1 MHz for the selected code, drawn with $dist_normal from the seed of `+model_seed=N`. It is an estimate from .noise, because ngspice devices make no noise in a transient.

The parameters are read at time 0 from the file named by `+model_params=PATH`. A missing file, a missing, unknown or repeated name, a value that is not a number, and a time constant that is not positive stop the run with $fatal.

## 2. Parameters

`bash model/model_params.sh OUTDIR` runs the block decks (model/blocks) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST one after another, the cubic deck once for each code, and writes OUTDIR/model_params.txt with model/fit_params.py. The decks need only the five leaves, because their controls are tied through 50 ohm and not through kit cells.

| Deck | Circuit | Parameters |
|---|---|---|
| ac.sp | three cores, one per code, each block loaded by the next, 2 pF a side, mixer source | coupling gain (at 1 MHz, corrected for the high-pass), gm-R gain of each code at 1 MHz, filter f0 (90 degree lag) and Q (gain at f0 over DC gain), input noise of each code (.noise, sparse solver) |
| wake.sp | bba_core from power-down, pd_b and fs from sources, fs released 1.8 us after pd_b, a 20 mV input step in fast-settle and another in run | bias delay and start (tail current through 10 % and 95 %), output common mode in power-down and in run and its settling into 10 mV, fast-settle and run time constants, release step |
| cubic.sp | bias, gm-R stage and filter at one gain code a run, gates driven about vcm_in by an 8 us ramp over plus and minus 36, 72 or 144 mV differential for the 30, 24 and 18 dB codes | cubic term of each code, from a least-squares cubic over outputs up to 0.6 V |

The ac deck checks the run state of every core (pd_b, fs, tail current above 300 uA, gate common mode within 5 mV of vcm_in) and gives no figure otherwise. The script stops on an ngspice error, on an error line in a log and on any missing or non-finite figure. The gm-R gain is taken flat at its 1 MHz value, although it rises by 1.1 to 2.5 % toward 4 MHz, which the model leaves out.

The table below gives the parameters from `signoff sim signoff/bosbeatamp.toml model --corner tt,ss_cold,ff_hot --samples 0` with the gm-R core degenerated in its lower codes and all five leaves extracted (commit fa57203 with the ramps of the cubic deck at 18, 36 and 72 mV).

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| coupling_gain |  | 0.9458 | 0.9498 | 0.9400 |
| coupling_tau_run | us | 8.557 | 10.394 | 6.830 |
| coupling_tau_settle | ns | 28.06 | 31.74 | 24.89 |
| gmr_gain_30 |  | 17.883 | 17.912 | 17.291 |
| gmr_gain_24 |  | 8.266 | 8.238 | 8.134 |
| gmr_gain_18 |  | 4.079 | 4.075 | 4.033 |
| filter_gain |  | 1.9875 | 1.9833 | 1.9898 |
| filter_f0 | MHz | 6.720 | 5.348 | 8.611 |
| filter_q |  | 0.721 | 0.728 | 0.721 |
| cubic_30 | 1/V^2 | -0.00843 | -0.01366 | -0.00697 |
| cubic_24 | 1/V^2 | -0.00489 | -0.00723 | -0.00468 |
| cubic_18 | 1/V^2 | -0.00293 | -0.00390 | -0.00335 |
| input_noise_30 | nV/rtHz | 5.79 | 5.22 | 6.28 |
| input_noise_24 | nV/rtHz | 11.51 | 10.59 | 12.14 |
| input_noise_18 | nV/rtHz | 26.16 | 24.05 | 27.48 |
| bias_delay | ns | 67.6 | 107.0 | 48.2 |
| bias_start | us | 0.470 | 0.817 | 0.299 |
| output_cm_run | V | 0.904 | 0.815 | 0.997 |
| output_cm_settle | us | 0.553 | 0.850 | 0.342 |

The release step is at most 2.3 uV and the power-down output level at most 2.6 uV at every corner, because these runs hold no mismatch.

### 2.1 Terms of each gain code

The model takes the gain, cubic term and input noise of the selected code. The gain and the input noise come from the three cores of ac.sp. The cubic term comes from cubic.sp, which model_params.sh runs once for each code, filling the code into the deck, and fit_params.py fits each code's curve on its own. A code's cubic term gives HD3 = |cubic| A^2/4 at a differential output amplitude A.

The ramp at the gates is 1, 2 and 4 times that of the 30 dB code for the 24 and 18 dB codes, following the 6 dB steps of their gains, so every curve reaches about 2.5 times the 0.5 V peak of full-scale output. A chain that has lost 4 dB of gain, such as the planted tail mirror fault, still reaches the 1.2 times that the fit needs, so its model moves with the fault and the sequencer bench sees it. The lower codes need the larger ramp because their full-scale input at the gates is larger. The fit stops on a curve that reaches less than 1.2 times full scale, because a shorter curve would give a weaker term. It also stops where the linear gain of a curve lies more than 10 % from the code's gm-R gain times the filter's DC gain from ac.sp, which catches a code tied wrongly or two curves swapped (the three agree within 0.4 % at every corner). An unknown code gets no ramp in the deck, so its fit fails.

The three codes run as three decks one after another. One deck holding the three chains took about twice the processor time: 12.5 s against 6.9 s for three decks at tt, and 63 s against 26 s at ss_cold (ngspice run directly on the decks with signoff's start-up file and the sign-off header of each corner). Inside the model bench the three cubic decks take 8.3 s at tt, 23.7 s at ss_cold and 5.7 s at ff_hot, where the one deck of the 30 dB code took 1.8 s at tt.

The table below gives the terms of each code at tt from `signoff sim signoff/bosbeatamp.toml model --corner tt --out build/a/model` (model figures from block simulations of the five extracted leaves), with the HD3 that each cubic term predicts at 1 MHz and 1.0 Vpp differential output. The last column gives the hd3 bench at 1.0 Vpp from the HD3 swing record (`make swing`, transistors, with bba_gmr extracted and the other leaves from their schematics).

| Code | gm-R gain | Gain at 1 MHz, dB | Cubic term, 1/V^2 | Input noise, nV/rtHz | HD3 predicted, dBc | HD3 of the hd3 bench, dBc |
|---|---|---|---|---|---|---|
| 30 dB | 17.830 | 30.51 | -0.00868 | 5.78 | -65.3 | -65.3 |
| 24 dB | 9.151 | 24.71 | -0.02653 | 7.28 | -55.6 | -55.8 |
| 18 dB | 4.570 | 18.68 | -0.10196 | 11.61 | -43.9 | -44.0 |

The runs at ss_cold and ff_hot of section 3 predict -61.1, -50.3 and -38.6 dBc at ss_cold and -67.0, -59.6 and -48.3 dBc at ff_hot for the 30, 24 and 18 dB codes, where the swing record gives -61.3, -50.6 and -38.6 dBc, and -67.0, -59.6 and -48.4 dBc. The gain at 1 MHz is that of the chain's parameters (coupling, gm-R stage and filter biquad), which for the 30 dB code lies within 0.01 dB of core_gain_db of the same run.

## 3. Model bench

The bench `model` (model/model_bench.sh) runs model_params.sh in its own folder, then the .ac of the held core at the 30 dB code (model/blocks/core_ac.sp, with the same run-state check), then the model in Icarus woken by the sequencer RTL (model/model_bench_tb.sv) with a 1 MHz tone of 1 mV peak differential from 5 us. The model gain comes from scripts/tone.py over 8 periods from 10 us, and gain_error_db is the distance from the .ac gain.

The table below gives the runs of `signoff sim signoff/bosbeatamp.toml model --corner C --out build/a/model_C` (build/c/model at tt) with all five leaves extracted, and the wall and user time of each under `/usr/bin/time`. The runs at ss_cold and ff_hot ran side by side, and the run at tt beside the sequencer bench, on a machine shared with other work. About 23 s of each run is signoff's own work before the bench's command starts.

| Corner | gain_error_db | model_gain_db | core_gain_db | Wall time, s | User time, s |
|---|---|---|---|---|---|
| tt | 0.0040 | 30.510 | 30.506 | 49.6 | 46.5 |
| ss_cold | 0.0036 | 30.557 | 30.554 | 77.3 | 74.0 |
| ff_hot | 0.0040 | 30.195 | 30.191 | 44.7 | 41.7 |

Before the cubic term of each code, the same bench at tt took 49.5 s of wall time (45.9 s user), and the sequencer bench beside it 48.4 s (45.2 s user), where the sequencer bench now took 48.0 s (45.3 s user). The two extra cubic decks add about 5 s at tt to each of the two benches, which the scatter of the shared machine hides in their totals.

Only the 1 MHz gain of the 30 dB code is held to a limit. As a further check, the model was run at tt with the parameters of that bench run on the stimulus of the function bench (5 mV peak differential at 1 MHz from 3.5 us after en), beside that bench's transistor waveform of the whole macro (`signoff sim signoff/bosbeatamp.toml function --corner tt --samples 0`). Over 2-period windows from 0, 2, 4, 6 and 8 us after the tone starts, the macro gave 30.498, 30.539, 30.539, 30.539 and 30.539 dB and the model 30.515, 30.540, 30.541, 30.542 and 30.550 dB, where the model's noise moves its figures by about 0.01 dB.

## 4. Records

`make records` runs the model bench at tt for its parameters, then the 50 us chirp, the same chirp without leakage and with the noise off, and a train of four chirps, and writes doc/records.md and three plots with model/records.py and model/plot_records.py. The record also gives the model terms of each code with the HD3 that each cubic term predicts. It takes about 110 s.

## 5. Failures met

**Cubic sweep lost its operating point at ss_cold.** The first cubic deck swept the gate drive with .dc. At ss_cold every step failed gmin and source stepping and fell back to the 200 us transient operating point, so the deck took 270 s. The deck now starts from one operating point and drives the gates with a slow ramp in a transient, which takes 5 s at ss_cold and gives the same term at tt (-0.00862 against -0.00862 1/V^2 from the sweep).

**Std cells in the block decks.** The first ac deck used the held core of the transistor benches, whose tie cells a command bench only gets when they are listed in its `cell`. The block decks now tie the controls through 50 ohm, so any bench that lists the five leaves can run model_params.sh. Only the reference deck of the model bench uses the held core.

**Run-state check that always passed.** A `foreach` loop over the three codes did not substitute the loop variable inside vector names, each check line failed with an error, and the combined flag kept its start value of 1. The checks are now written out for each code, and model_params.sh fails on any error line in a log.

**Icarus and strings.** Icarus 13 has no getc method on strings, compares strings in a case statement by width and fails at run time, and reads "\r" as the letter r. The first parameter reader so dropped the leading r of release_step. The reader now indexes the string, looks names up with an if chain, and tests white space by byte value.

**Figures outside signoff differ.** A deck run by hand gave an output common mode of 0.884 V at tt where the same deck under signoff gives 0.904 V, because signoff starts ngspice with its own start-up file (SPICE_USERINIT_DIR, with ngbehavior=hsa). Every figure in this note comes from runs under signoff, and only the deck times of section 2.1 from ngspice run directly, with signoff's start-up file.

**Spur search in the leakage skirt.** The first record searched for spurs from 0.1 MHz and found the skirt of the decaying leakage step at the lowest bin. The search now starts at 0.3 MHz, where that skirt is below -95 dBc.

**Block decks by hand stopped on the model check.** The first timing runs of the cubic decks outside signoff, with the sign-off header alone, stopped in every deck with "Dsub = -0.544632 is negative" for a dummy device of the OTA, because they did not read signoff's start-up file, which among other settings turns off ngspice's model check (ng_nomodcheck). The timing runs then set SPICE_USERINIT_DIR to the spice folder of a model bench run.

**Cubic term of the 30 dB code on every code.** The model applied the 30 dB code's term to every code, although the static curves at tt give -0.0265 and -0.102 1/V^2 for the 24 and 18 dB codes against -0.0087 for the 30 dB code, so the model understated the HD3 of the lower codes by 9.7 and 21.4 dB (-55.6 and -43.9 dBc at 1.0 Vpp from the new terms, against -55.8 and -44.0 dBc in the HD3 swing record). Each code now has its own cubic term, from its own deck.


**Cubic ramp too short for a faulted chain.** With ramps of 12, 24 and 48 mV at each gate, the planted tail mirror fault (tail halved, 30 dB code about 4.3 dB lower) left the 30 dB curve at 0.517 V, short of the 1.2 times full scale that the fit needs. model_params.sh then failed inside the sequencer bench, which gave no figure instead of counting the fault's gain errors, and the sign-off's fault check read that as a fault not caught (clean-clone CI run of commit fa57203). The ramps were raised to 18, 36 and 72 mV, which reach about 2.5 times full scale on a sound chain. The cubic terms at tt moved by less than 0.1% (-0.00843 against -0.00842 1/V^2 for the 30 dB code).
