bosbeatamp leakage: 1 MHz gain under a 40 mVpp 5 kHz leakage tone
* ==============================================================================
* leakage.sp   Gain drop from the leakage step at the start of a chirp
* ==============================================================================

* The input is quiet until ready, so the chirp and its leakage start at ready,
* at any phase of the leakage tone. Starting at its peak is the worst case: the
* coupling passes the whole 20 mV step to the gates. Eight cores share one
* sequencer (one d_cosim instance a deck): beat tones of 2 mVpp and of full
* scale, each without leakage and with leakage from either peak, and leakage
* alone from either peak. The leakage-alone responses are taken off the
* others, so the fast part of the leakage step does not land in the 1 MHz fit.
.include ../spice/bba_core.spice
.include ../spice/bba_sequencer_cosim.spice
.include mixer.spice

.param start = 3.1u
.param small = 0.5m
.param full  = 8.5m
.param leak  = 10m

* ------------------------------------------------------------------------------
* Supply, clock and sequencer
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

vclock  clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclock  clock_source clk 50
ven     en_source 0 pwl(0 0 50n 0 51n {vdd})
ren     en_source en 50
rgain1  gain1 vdd 50
rgain0  gain0 0   50

xsequencer vdd 0 clk en gain1 gain0 pd_b fs g24 g18 ready bba_sequencer
cwire_pd_b pd_b 0 240f
cwire_fs   fs   0 240f
cwire_g24  g24  0 160f
cwire_g18  g18  0 160f

* ------------------------------------------------------------------------------
* Sources, each side carries half of the differential tone
* ------------------------------------------------------------------------------

* beat tones from the start of the chirp, with a 1 ns onset
bbeat_small beat_small 0 v = {small}*sin(2*pi*1meg*(time - {start}))*(uramp(time - {start}) - uramp(time - {start} - 1n))/1n
bbeat_full  beat_full  0 v = {full}*sin(2*pi*1meg*(time - {start}))*(uramp(time - {start}) - uramp(time - {start} - 1n))/1n

* leakage from its peak at the start of the chirp
bleak       leak       0 v = {leak}*cos(2*pi*5k*(time - {start}))*(uramp(time - {start}) - uramp(time - {start} - 1n))/1n

* source pairs: reference, leakage up, leakage down
bsmall_0p sp0 0 v =  v(beat_small)
bsmall_0n sn0 0 v = -v(beat_small)
bsmall_1p sp1 0 v =  v(beat_small) + v(leak)
bsmall_1n sn1 0 v = -v(beat_small) - v(leak)
bsmall_2p sp2 0 v =  v(beat_small) - v(leak)
bsmall_2n sn2 0 v = -v(beat_small) + v(leak)
bfull_3p  sp3 0 v =  v(beat_full)
bfull_3n  sn3 0 v = -v(beat_full)
bfull_4p  sp4 0 v =  v(beat_full) + v(leak)
bfull_4n  sn4 0 v = -v(beat_full) - v(leak)
bfull_5p  sp5 0 v =  v(beat_full) - v(leak)
bfull_5n  sn5 0 v = -v(beat_full) + v(leak)
bleak_6p  sp6 0 v =  v(leak)
bleak_6n  sn6 0 v = -v(leak)
bleak_7p  sp7 0 v = -v(leak)
bleak_7n  sn7 0 v =  v(leak)

* ------------------------------------------------------------------------------
* Cores with their mixers and ADC loads
* ------------------------------------------------------------------------------

xmixer0 sp0 sn0 inp0 inn0 mixer_lti
xcore0  vdd 0 pd_b fs g24 g18 inp0 inn0 outp0 outn0 bba_core
cadc0p  outp0 0 2p
cadc0n  outn0 0 2p

xmixer1 sp1 sn1 inp1 inn1 mixer_lti
xcore1  vdd 0 pd_b fs g24 g18 inp1 inn1 outp1 outn1 bba_core
cadc1p  outp1 0 2p
cadc1n  outn1 0 2p

xmixer2 sp2 sn2 inp2 inn2 mixer_lti
xcore2  vdd 0 pd_b fs g24 g18 inp2 inn2 outp2 outn2 bba_core
cadc2p  outp2 0 2p
cadc2n  outn2 0 2p

xmixer3 sp3 sn3 inp3 inn3 mixer_lti
xcore3  vdd 0 pd_b fs g24 g18 inp3 inn3 outp3 outn3 bba_core
cadc3p  outp3 0 2p
cadc3n  outn3 0 2p

xmixer4 sp4 sn4 inp4 inn4 mixer_lti
xcore4  vdd 0 pd_b fs g24 g18 inp4 inn4 outp4 outn4 bba_core
cadc4p  outp4 0 2p
cadc4n  outn4 0 2p

xmixer5 sp5 sn5 inp5 inn5 mixer_lti
xcore5  vdd 0 pd_b fs g24 g18 inp5 inn5 outp5 outn5 bba_core
cadc5p  outp5 0 2p
cadc5n  outn5 0 2p

xmixer6 sp6 sn6 inp6 inn6 mixer_lti
xcore6  vdd 0 pd_b fs g24 g18 inp6 inn6 outp6 outn6 bba_core
cadc6p  outp6 0 2p
cadc6n  outn6 0 2p

xmixer7 sp7 sn7 inp7 inn7 mixer_lti
xcore7  vdd 0 pd_b fs g24 g18 inp7 inn7 outp7 outn7 bba_core
cadc7p  outp7 0 2p
cadc7n  outn7 0 2p

.control
set num_threads=1
tran 2n 8.3u 0 2n
meas tran ready_time when v(ready)=0.9 rise=1
let gate_step_mv = (v(xcore1.gp) - v(xcore1.gn) - v(xcore0.gp) + v(xcore0.gn))*1e3
meas tran gate_step_peak_mv max gate_step_mv from=3u to=4u
meas tran output_low  min v(outp4) from=3.1u to=8.2u
meas tran output_high max v(outp4) from=3.1u to=8.2u
* beat alone at the pins and outputs: each leakage core less its leakage-alone twin
let up_out   = v(outp6) - v(outn6)
let up_in    = v(inp6) - v(inn6)
let down_out = v(outp7) - v(outn7)
let down_in  = v(inp7) - v(inn7)
wrdata leakage_wave.txt v(outp0)-v(outn0) v(inp0)-v(inn0) v(outp1)-v(outn1)-up_out v(inp1)-v(inn1)-up_in v(outp2)-v(outn2)-down_out v(inp2)-v(inn2)-down_in v(outp3)-v(outn3) v(inp3)-v(inn3) v(outp4)-v(outn4)-up_out v(inp4)-v(inn4)-up_in v(outp5)-v(outn5)-down_out v(inp5)-v(inn5)-down_in
.endc

.end
