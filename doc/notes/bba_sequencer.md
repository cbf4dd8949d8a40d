# bba_sequencer design notes

## Self-checking bench

The bench `sequencer` (tb/sequencer_bench.sh) runs at tt only. It first runs the model's block simulations through model/model_params.sh in its own run folder, so a fault planted in a leaf reaches the model that it checks. It then runs the testbench tb/bba_sequencer_tb.sv in Icarus around the RTL and the real-number model with that parameter file and seed 1, and last the reset test (tb/sequencer_reset.sh). It prints failures and unknown_outputs, and fails as a run on a failed simulation, a compile error or a missing or unparsed line.

The testbench runs a 20 MHz clock and the checks below. Every edge that follows en or a clock edge is allowed a cell delay of 3 ns (CELL_DELAY), which the RTL does not use.

| Check | Condition |
|---|---|
| en phase sweep | 25 phases from 1 ps to 49.999 ns after a clock edge, the gain code rotating. pd_b rises once, on the second clock edge after en. fs rises with pd_b, stays high for 36 clock periods and falls before ready. ready rises once, 3.0 us to 3.0 us plus one clock period and CELL_DELAY after en. g24 and g18 match the gain code and pd_b on every clock sample. |
| Power-down, clock running | After each wake-up en falls. pd_b, fs, ready, g24 and g18 are low CELL_DELAY later, and none rises in the next 4 clocks. |
| Model gain | Each of the four codes wakes the macro, then a 1 MHz tone of 2 mV peak differential starts, and after 1 us the gain is read over 4 periods. It must lie within 1.5 dB of 18 dB (00), 24 dB (01) or 30 dB (1x). |
| Power-down, clock held | The clock is held high after a wake-up, then en falls. The outputs are low CELL_DELAY later, the model's output over input at 1 MHz is at most 0.1 from 0.5 us later over 2 periods, and no output rises before the clock restarts or in the 10 clocks after. |
| Short en pulses | Pulses of 20, 80, 1500 and 2950 ns give no ready. The outputs are low CELL_DELAY after en falls and stay low for 64 clocks. A full wake-up after them must pass every check of the sweep. |

The gain is the ratio of the output and input amplitudes at 1 MHz, by correlation over whole periods of 1 ns samples. A straight line through the period means is removed first (see the failure note below). At time 0 the testbench checks this measurement on a known tone with an offset and a ramp, where it must read a gain of 3 within 0.001.

The run below is `signoff sim signoff/bosbeatamp.toml sequencer --corner tt --samples 0`, with the extracted bba_gmr and the other leaves from their schematics. The gains are figures of the model, with parameters from the block simulations of that run.

| Figure | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| Wake-ups checked | 31 |
| ready after en, earliest and latest | 3000.001 and 3049.999 ns |
| Model gain at 1 MHz, code 00 | 18.753 dB |
| Model gain at 1 MHz, code 01 | 24.732 dB |
| Model gain at 1 MHz, code 10 | 30.543 dB |
| Model gain at 1 MHz, code 11 | 30.527 dB |

The bench command took 11 s of the 16 s of `signoff sim`: 8.5 s for the three block simulations, one after another, 2 s for the testbench and 0.3 s for the reset test.

Every check was made to fail on a scratch copy of the RTL or the model, outside the project. The table below gives the failures that the testbench counted with the model parameters of the run above.

| Change | failures | Checks that failed |
|---|---|---|
| fs compared with 36 in place of 35 | 31 | fs for 37 clocks |
| fs held low on the edge where pd_b rises | 62 | fs against pd_b, fs length |
| ready at 58 clocks after pd_b | 31 | ready 2999.999 ns after en |
| ready at 60 clocks after pd_b | 29 | ready 3099.999 ns after en (23 of 25 phases) |
| ready at 41 clocks after pd_b | 32 | ready time, and ready during the 2950 ns pulse |
| One synchroniser flop | 124 | pd_b edge, fs, ready |
| No asynchronous reset (en sampled by the clock) | 35 | reset, power-down with the clock running and held, model output with the clock held |
| ready not cleared by en, so unknown from the start | 171 | every wake-up and power-down, model gain |
| fs not cleared by en | 6 | reset and first wake-up (fs unknown), fs still high after the 1500 ns pulse |
| Count not cleared by en, so unknown from the start | 94 | fs length, ready |
| g18 decoded from code 10 | 38 | tap controls, model gain |
| g24 not gated by pd_b | 35 | tap controls, power-down |
| g24 and g18 swapped | 36 | tap controls, model gain |
| Gains of the gm-R stage halved in the parameter file | 4 | model gain (12.73, 18.71, 24.52 and 24.51 dB) |
| Model passing 0.2 of the input to outp in power-down | 1 | model output with the clock held |

## Planted fault fs_count_bits

The patch tests/faults/fs_count_bits.patch compares the fast-settle count on its five low bits against FS_CLOCKS - 1 cast to five bits, which is 3. fs then falls 4 clocks after pd_b in place of 36, and rises again for 3 clocks when the low bits wrap at a count of 32. The fault entry rebuilds the sequencer views with `make sequencer` and must fail the row sequencer_bench.

`signoff run signoff/bosbeatamp.toml --only faults -j 1` caught it: the row sequencer_bench read 62 failures at tt, two in each wake-up (fs rose and fell twice, and its first pulse lasted 4 clocks), while the same row read 0 in the clean run. The planted startup fault was caught in the same run. The faults check first runs every row of the configuration on the clean project as its reference, so the run took 1814 s on one core.

## ready one clock early
The first count compared the counter with 57, so ready rose 58 clocks after pd_b. With en captured 18 ns before a clock edge, ready came 2.968 us after en, under the 3.0 us floor. The compare was moved to 58, so ready rises 59 clocks after pd_b, 3.018 us after en in the same case (Icarus run of the RTL).

## d_cosim vectors in the wrong order
The cosim view first listed the input vector from bit 0 up. d_cosim takes the first node of a vector as its most significant bit, so gain1 landed on clk and en stayed low, and pd_b never rose. The vectors are now listed from the most significant bit down (din = gain1, gain0, en, clk).

## Counter jumps in the gate view
The gate view run with 1 ns steps and the default tolerance counted 11 to 63 in one clock, so fs fell after 13 clocks. The logic is right (the Yosys netlist passes the same Icarus test as the RTL), and a run with 0.1 ns steps, or with reltol = 1e-4, counts correctly. Every bench now runs with reltol = 1e-4 from the sign-off configuration.

## Two d_cosim instances in one deck
A deck with two macros in the cosim view crashed ngspice (segmentation fault after a duplicate-instance warning from d_cosim), because both instances load the same Verilator library. Each deck now holds one sequencer. The leakage bench drives its six cores from one sequencer.

## Ramp in the gain correlation
The first testbench correlated the raw output with the tone. A scratch run with a parameter file of assumed values, whose release step of 2 mV at the gm-R gates is far larger than that of the block simulations, read 30.02 and 29.70 dB for the two 30 dB codes, where the model gives 29.93 dB. The release step still decays with the 8.4 us time constant of the coupling network after ready, and a ramp of slope s adds 2s/(2 pi f) to the correlation over whole periods, in a phase that depends on when the tone starts. The measurement now removes a straight line through the period means first, and the same run read 29.93 and 29.91 dB. With the parameters of the block simulations at tt, whose release step is about 1 nV, the change moves the gains by at most 0.006 dB.

## Power-down check while en was high
The first clock-held case ran the power-down check once with the clock stopped and en still high, and counted one failure on a correct sequencer. That step now checks that pd_b and ready are high, fs is low and the taps follow the code, and the power-down check runs only after en falls.

