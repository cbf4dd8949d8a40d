# bba_sequencer design notes

## ready one clock early
The first count compared the counter with 57, so ready rose 58 clocks after pd_b. With en captured 18 ns before a clock edge, ready came 2.968 us after en, under the 3.0 us floor. The compare was moved to 58, so ready rises 59 clocks after pd_b, 3.018 us after en in the same case (Icarus run of the RTL).

## d_cosim vectors in the wrong order
The cosim view first listed the input vector from bit 0 up. d_cosim takes the first node of a vector as its most significant bit, so gain1 landed on clk and en stayed low, and pd_b never rose. The vectors are now listed from the most significant bit down (din = gain1, gain0, en, clk).

## Counter jumps in the gate view
The gate view run with 1 ns steps and the default tolerance counted 11 to 63 in one clock, so fs fell after 13 clocks. The logic is right (the Yosys netlist passes the same Icarus test as the RTL), and a run with 0.1 ns steps, or with reltol = 1e-4, counts correctly. Every bench now runs with reltol = 1e-4 from the sign-off configuration.

## Two d_cosim instances in one deck
A deck with two macros in the cosim view crashed ngspice (segmentation fault after a duplicate-instance warning from d_cosim), because both instances load the same Verilator library. Each deck now holds one sequencer. The leakage bench drives its six cores from one sequencer.
