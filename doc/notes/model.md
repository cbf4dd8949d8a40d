# Model notes

## 1. Design

The real-number model (model/bosbeatamp_model.sv, module bosbeatamp_model) follows the chain block by block at a fixed step of 1 ns (parameter STEP_NS). It works on the differential input inp - inn, so the input common mode is ignored, as the coupling network blocks it. Each step does the following:

1. The coupling network holds the charge of Cc as a voltage. The gate voltage is the input less that charge, and the charge follows the gate voltage with the run time constant Rb Cc, or with the much shorter constant of the closed fast-settle switches while fs is high (trapezoidal rule). When fs falls, the measured differential release step is added at the gates.
2. The gm-R stage multiplies the gate voltage by the coupling passband gain and by the gain of the code (g18 over g24 over the 30 dB code, because the 18 dB switch shorts the taps of the 24 dB one). The bias start scales that gain by 1 - exp(-(t - t0)/tau), fitted through 10 % and 95 % of the tail current.
3. The MFB filter is a biquad with DC gain, f0 and Q, by the bilinear transform prewarped at f0.
4. A cubic term acts on the differential output: y = u + cubic u^3.
5. The output common mode moves with a first-order lag from its power-down level to its run level after pd_b rises, with the constant that brings it within 10 mV at the measured settling time.

With pd_b low the model has no gain, holds the gate voltage at zero, clears the filter and drives both outputs to the power-down level. White input noise is added to the input at the .noise density of bba_core at 1 MHz for the selected code, drawn with $dist_normal from the seed of `+model_seed=N`. It is an estimate from .noise, because ngspice devices make no noise in a transient.

The parameters are read at time 0 from the file named by `+model_params=PATH`. A missing file, a missing, unknown or repeated name, a value that is not a number, and a time constant that is not positive stop the run with $fatal.

## 2. Parameters

`bash model/model_params.sh OUTDIR` runs three block decks (model/blocks) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST one after another and writes OUTDIR/model_params.txt with model/fit_params.py. The decks need only the five leaves, because their controls are tied through 50 ohm and not through kit cells.

| Deck | Circuit | Parameters |
|---|---|---|
| ac.sp | three cores, one per code, each block loaded by the next, 2 pF a side, mixer source | coupling gain (at 1 MHz, corrected for the high-pass), gm-R gain of each code at 1 MHz, filter f0 (90 degree lag) and Q (gain at f0 over DC gain), input noise of each code (.noise, sparse solver) |
| wake.sp | bba_core from power-down, pd_b and fs from sources, fs released 1.8 us after pd_b, a 20 mV input step in fast-settle and another in run | bias delay and start (tail current through 10 % and 95 %), output common mode in power-down and in run and its settling into 10 mV, fast-settle and run time constants, release step |
| cubic.sp | bias, gm-R stage and filter, gates driven about vcm_in by an 8 us ramp of 24 mV differential | cubic term, from a least-squares cubic over outputs up to 0.6 V |

The ac deck checks the run state of every core (pd_b, fs, tail current above 300 uA, gate common mode within 5 mV of vcm_in) and gives no figure otherwise. The script stops on an ngspice error, on an error line in a log and on any missing or non-finite figure. The cubic term is the static curve of the 30 dB code, applied to every code at the output. The gm-R gain is taken flat at its 1 MHz value, although it rises by 1.1 to 2.5 % toward 4 MHz, which the model leaves out.

The table below gives the parameters from the model bench runs named in section 3 (extracted bba_gmr, the other leaves from their schematics).

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| coupling_gain | | 0.9506 | 0.9541 | 0.9450 |
| coupling_tau_run | us | 8.387 | 10.206 | 6.680 |
| coupling_tau_settle | ns | 27.97 | 31.56 | 24.80 |
| gmr_gain_30 | | 17.814 | 17.888 | 17.268 |
| gmr_gain_24 | | 9.144 | 9.178 | 8.891 |
| gmr_gain_18 | | 4.566 | 4.578 | 4.448 |
| filter_gain | | 1.9883 | 1.9845 | 1.9903 |
| filter_f0 | MHz | 7.066 | 5.596 | 9.112 |
| filter_q | | 0.711 | 0.719 | 0.710 |
| cubic | 1/V^2 | -0.00870 | -0.01410 | -0.00712 |
| input_noise_30 | nV/rtHz | 5.75 | 5.18 | 6.23 |
| input_noise_24 | nV/rtHz | 7.24 | 6.62 | 7.76 |
| input_noise_18 | nV/rtHz | 11.54 | 10.73 | 12.24 |
| bias_delay | ns | 31.7 | 47.9 | 23.9 |
| bias_start | us | 0.407 | 1.404 | 0.263 |
| output_cm_run | V | 0.904 | 0.814 | 0.997 |
| output_cm_settle | us | 0.417 | 0.849 | 0.265 |

The release step is below 1 nV at every corner and the power-down output level below 4 uV, because these runs hold no mismatch. The cubic term gives HD3 = |cubic| A^2/4 at a differential output amplitude A, which is -61.1 dBc at ss_cold for A = 0.5 V, beside -61.3 dBc from the hd3 bench of the same corner.

## 3. Model bench

The bench `model` (model/model_bench.sh) runs model_params.sh in its own folder, then the .ac of the held core at the 30 dB code (model/blocks/core_ac.sp, with the same run-state check), then the model in Icarus woken by the sequencer RTL (model/model_bench_tb.sv) with a 1 MHz tone of 1 mV peak differential from 5 us. The model gain comes from scripts/tone.py over 8 periods from 10 us, and gain_error_db is the distance from the .ac gain.

The table below gives the runs of `signoff sim signoff/bosbeatamp.toml model --corner C --samples 0` (extracted bba_gmr, the other leaves from their schematics), with the wall and user time of each.

| Corner | gain_error_db | model_gain_db | core_gain_db | Wall time, s | User time, s |
|---|---|---|---|---|---|
| tt | 0.0039 | 30.547 | 30.543 | 20.0 | 17.6 |
| ss_cold | 0.0036 | 30.603 | 30.599 | 26.7 | 24.6 |
| ff_hot | 0.0039 | 30.234 | 30.230 | 20.5 | 18.1 |

Only the 1 MHz gain of the 30 dB code is held to a limit. As a further check, the model was run at tt with the parameters of that bench run on the stimulus of the function bench (5 mV peak differential at 1 MHz from 3.5 us after en), beside that bench's transistor waveform of the whole macro (`signoff sim signoff/bosbeatamp.toml function --corner tt --samples 0`). Over 2-period windows from 0, 2, 4, 6 and 8 us after the tone starts, the macro gave 30.498, 30.539, 30.539, 30.539 and 30.539 dB and the model 30.515, 30.540, 30.541, 30.542 and 30.550 dB, where the model's noise moves its figures by about 0.01 dB.

## 4. Records

`make records` runs the model bench at tt for its parameters, then the 50 us chirp, the same chirp without leakage and with the noise off, and a train of four chirps, and writes doc/records.md and three plots with model/records.py and model/plot_records.py. It takes about 35 s.

## 5. Failures met

**Cubic sweep lost its operating point at ss_cold.** The first cubic deck swept the gate drive with .dc. At ss_cold every step failed gmin and source stepping and fell back to the 200 us transient operating point, so the deck took 270 s. The deck now starts from one operating point and drives the gates with a slow ramp in a transient, which takes 5 s at ss_cold and gives the same term at tt (-0.00862 against -0.00862 1/V^2 from the sweep).

**Std cells in the block decks.** The first ac deck used the held core of the transistor benches, whose tie cells a command bench only gets when they are listed in its `cell`. The block decks now tie the controls through 50 ohm, so any bench that lists the five leaves can run model_params.sh. Only the reference deck of the model bench uses the held core.

**Run-state check that always passed.** A `foreach` loop over the three codes did not substitute the loop variable inside vector names, each check line failed with an error, and the combined flag kept its start value of 1. The checks are now written out for each code, and model_params.sh fails on any error line in a log.

**Icarus and strings.** Icarus 13 has no getc method on strings, compares strings in a case statement by width and fails at run time, and reads "\r" as the letter r. The first parameter reader so dropped the leading r of release_step. The reader now indexes the string, looks names up with an if chain, and tests white space by byte value.

**Figures outside signoff differ.** A deck run by hand gave an output common mode of 0.884 V at tt where the same deck under signoff gives 0.904 V, because signoff starts ngspice with its own start-up file (SPICE_USERINIT_DIR, with ngbehavior=hsa). Every figure in this note comes from runs under signoff.

**Spur search in the leakage skirt.** The first record searched for spurs from 0.1 MHz and found the skirt of the decaying leakage step at the lowest bin. The search now starts at 0.3 MHz, where that skirt is below -95 dBc.
