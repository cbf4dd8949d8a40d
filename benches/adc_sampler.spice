* ==============================================================================
* adc_sampler.spice   Sampling network of the ADC and its clock
* ==============================================================================

* ------------------------------------------------------------------------------
* Sampling network
* ------------------------------------------------------------------------------

* Each side tracks inp or inn on csample through a switch of ron while track
* is high, holds while both phases are low, and is returned to vdd/2 through
* rreset while reset is high. A switch is a conductance that follows its phase
* linearly from 0 to vdd, so a phase edge of 150 ps gives a switch edge of
* 150 ps and the time step never stalls on an ideal switch.
.subckt adc_sampler vdd vss inp inn track reset holdp holdn
+ csample=2p ron=100 rreset=100

btrack_p inp   holdp i = v(inp, holdp) * v(track, vss) / v(vdd, vss) / {ron}
btrack_n inn   holdn i = v(inn, holdn) * v(track, vss) / v(vdd, vss) / {ron}
breset_p holdp vss   i = (v(holdp, vss) - v(vdd, vss)/2) * v(reset, vss) / v(vdd, vss) / {rreset}
breset_n holdn vss   i = (v(holdn, vss) - v(vdd, vss)/2) * v(reset, vss) / v(vdd, vss) / {rreset}

csample_p holdp vss {csample}
csample_n holdn vss {csample}

* the held nodes float in the gap between the phases
rkeep_p holdp vss 1e12
rkeep_n holdn vss 1e12
.ends adc_sampler

* ------------------------------------------------------------------------------
* Track and reset phases
* ------------------------------------------------------------------------------

* The phases swing from vss to vdd and never overlap. Track is high from the
* start and falls after track_time. The cut-off phase lasts hold_time whatever
* the track time, so a track time of 12.5, 25 or 50 ns gives a period of 37.5,
* 50 or 75 ns. The defaults give the 20 MHz clock of a 20 MS/s ADC. Times are
* taken between the midpoints of the edges, and reset starts and ends gap
* away from the track edges.
.subckt adc_clock vdd vss track reset
+ track_time=25n hold_time=25n edge=150p gap=1n

vtrack track vss pulse({vdd} 0 {track_time} {edge} {edge} {hold_time - edge} {track_time + hold_time})
vreset reset vss pulse(0 {vdd} {track_time + edge + gap} {edge} {edge} {hold_time - 2*gap - 3*edge} {track_time + hold_time})
.ends adc_clock
