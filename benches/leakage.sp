bosbeatamp leakage: 1 MHz gain under a 40 mVpp 5 kHz leakage tone
* ==============================================================================
* leakage.sp   Gain drop from the leakage step at the start of a chirp
* ==============================================================================

* The input is quiet until ready, so the chirp and its leakage start on a core
* that already runs, at any phase of the leakage tone. Starting at its peak is
* the worst case: the coupling passes the whole 20 mV step to the gates. Eight
* cores are held in their run state from the operating point, so no clock edge
* sets the time step: beat tones of 2 mVpp and of full scale, each without
* leakage and with leakage from either peak, and leakage alone from either
* peak. The leakage-alone responses are taken off the others, so the fast part
* of the leakage step does not land in the 1 MHz fit. The post script prints
* the drop of the small beat (group0) and of the full-scale beat (group1), and
* the worse of the two.
.include ../spice/bba_core_run.spice
.include mixer.spice

* leakage amplitude in mVpp differential, swept by make leakage-sweep
.param leakage_mvpp = 40

.param start = 0.1u
.param small = 0.5m
.param full  = 8.5m
.param leak  = {leakage_mvpp/4000}

vsupply vdd 0 {vdd}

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
xcore0  vdd 0 inp0 inn0 outp0 outn0 pd_b0 fs0 bba_core_run30
cadc0p  outp0 0 2p
cadc0n  outn0 0 2p

xmixer1 sp1 sn1 inp1 inn1 mixer_lti
xcore1  vdd 0 inp1 inn1 outp1 outn1 pd_b1 fs1 bba_core_run30
cadc1p  outp1 0 2p
cadc1n  outn1 0 2p

xmixer2 sp2 sn2 inp2 inn2 mixer_lti
xcore2  vdd 0 inp2 inn2 outp2 outn2 pd_b2 fs2 bba_core_run30
cadc2p  outp2 0 2p
cadc2n  outn2 0 2p

xmixer3 sp3 sn3 inp3 inn3 mixer_lti
xcore3  vdd 0 inp3 inn3 outp3 outn3 pd_b3 fs3 bba_core_run30
cadc3p  outp3 0 2p
cadc3n  outn3 0 2p

xmixer4 sp4 sn4 inp4 inn4 mixer_lti
xcore4  vdd 0 inp4 inn4 outp4 outn4 pd_b4 fs4 bba_core_run30
cadc4p  outp4 0 2p
cadc4n  outn4 0 2p

xmixer5 sp5 sn5 inp5 inn5 mixer_lti
xcore5  vdd 0 inp5 inn5 outp5 outn5 pd_b5 fs5 bba_core_run30
cadc5p  outp5 0 2p
cadc5n  outn5 0 2p

xmixer6 sp6 sn6 inp6 inn6 mixer_lti
xcore6  vdd 0 inp6 inn6 outp6 outn6 pd_b6 fs6 bba_core_run30
cadc6p  outp6 0 2p
cadc6n  outn6 0 2p

xmixer7 sp7 sn7 inp7 inn7 mixer_lti
xcore7  vdd 0 inp7 inn7 outp7 outn7 pd_b7 fs7 bba_core_run30
cadc7p  outp7 0 2p
cadc7n  outn7 0 2p

.control
set num_threads=1
save v(inp0) v(inn0) v(outp0) v(outn0)
save v(inp1) v(inn1) v(outp1) v(outn1)
save v(inp2) v(inn2) v(outp2) v(outn2)
save v(inp3) v(inn3) v(outp3) v(outn3)
save v(inp4) v(inn4) v(outp4) v(outn4)
save v(inp5) v(inn5) v(outp5) v(outn5)
save v(inp6) v(inn6) v(outp6) v(outn6)
save v(inp7) v(inn7) v(outp7) v(outn7)
save v(xcore0.xcore.gp) v(xcore0.xcore.gn) v(xcore1.xcore.gp) v(xcore1.xcore.gn)
save v(xcore0.xcore.vcm_in) v(xcore1.xcore.vcm_in)
save v(vdd) v(pd_b0) v(fs0) i(vsupply)
tran 2n 5.3u 0 2n

* run state at the operating point, the first point of the run
let pd_b_level = v(pd_b0)[0]/v(vdd)[0]
let fs_level   = v(fs0)[0]/v(vdd)[0]
let core_ma    = -i(vsupply)[0]*1e3/8
print pd_b_level fs_level core_ma
* a failed operating point falls back to a transient that may leave the gates
* off vcm_in, which a settled coupling network never does
let gate_error0 = abs((v(xcore0.xcore.gp)[0] + v(xcore0.xcore.gn)[0])/2 - v(xcore0.xcore.vcm_in)[0])
let gate_error1 = abs((v(xcore1.xcore.gp)[0] + v(xcore1.xcore.gn)[0])/2 - v(xcore1.xcore.vcm_in)[0])
let running = (pd_b_level gt 0.9) * (fs_level lt 0.1) * (core_ma gt 0.5) * (gate_error0 lt 0.005) * (gate_error1 lt 0.005)

let gate_step_mv = (v(xcore1.xcore.gp) - v(xcore1.xcore.gn) - v(xcore0.xcore.gp) + v(xcore0.xcore.gn))*1e3
meas tran gate_step_peak_mv max gate_step_mv from=0 to=1u
meas tran output_low  min v(outp4) from=0.1u to=5.2u
meas tran output_high max v(outp4) from=0.1u to=5.2u

* beat alone at the pins and outputs: each leakage core less its leakage-alone twin
let up_out   = v(outp6) - v(outn6)
let up_in    = v(inp6) - v(inn6)
let down_out = v(outp7) - v(outn7)
let down_in  = v(inp7) - v(inn7)
if running
  wrdata leakage_wave.txt v(outp0)-v(outn0) v(inp0)-v(inn0) v(outp1)-v(outn1)-up_out v(inp1)-v(inn1)-up_in v(outp2)-v(outn2)-down_out v(inp2)-v(inn2)-down_in v(outp3)-v(outn3) v(inp3)-v(inn3) v(outp4)-v(outn4)-up_out v(inp4)-v(inn4)-up_in v(outp5)-v(outn5)-down_out v(inp5)-v(inn5)-down_in
else
  echo "cores not in their run state: no gain figure"
end
.endc

.end
