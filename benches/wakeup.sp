bosbeatamp wakeup: offset and gain 3 us after enable
* ==============================================================================
* wakeup.sp   Macro from power-down, coupling nodes and outputs at 0 V
* ==============================================================================

.include ../spice/bosbeatamp.spice
.include ../spice/bba_sequencer_cosim.spice
.include ../spice/bba_core_run.spice
.include mixer.spice

* ------------------------------------------------------------------------------
* Supply, clock and pins
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

vclock  clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclock  clock_source clk 50

* en rises at 2 ns, while the outputs sit at vss
ven     en_source 0 pwl(0 0 2n 0 3n {vdd})
ren     en_source en 50

rgain1  gain1 vdd 50
rgain0  gain0 0   50

* 10 mVpp differential at 1 MHz from 3.0 us after en
vsignal_p sp 0 dc 0 ac 0.5  sin(0 2.5m 1meg 3.002u)
vsignal_n sn 0 dc 0 ac -0.5 sin(0 -2.5m 1meg 3.002u)

* ------------------------------------------------------------------------------
* Macro with its mixer and ADC load
* ------------------------------------------------------------------------------

xmixer sp sn inp inn mixer_lti
xmacro vdd 0 clk en gain1 gain0 inp inn outp outn ready bosbeatamp
cadc_p outp 0 2p
cadc_n outn 0 2p

* Reference core held in its run state from the operating point, with the same
* tone: the ratio of the two outputs from 3 to 4 us, against the same ratio at
* steady state, holds the wake-up of the macro and not the start of the tone
xmixer_ref sp sn inp_ref inn_ref mixer_lti
xcore_ref  vdd 0 inp_ref inn_ref outp_ref outn_ref pd_b_ref fs_ref bba_core_run30
cadc_ref_p outp_ref 0 2p
cadc_ref_n outn_ref 0 2p

* d_cosim starts every analysis from reset, so the sequencer holds pd_b low at
* the final operating point. This source holds it high there through 10 mohm,
* and carries 2 pA through 1e12 ohm in the transient.
vhold_pd_b pd_b_hold 0 {vdd}
rhold_pd_b pd_b_hold xmacro.pd_b 1e12

* Coupling nodes discharged and outputs at vss, as power-down leaves them. The
* outputs must then charge the kickback capacitors from the OTA's bleed current
* while the filter network holds the pair cut off, the slow start at ss_cold.
.ic v(xmacro.xcore.gp)=0 v(xmacro.xcore.gn)=0 v(outp)=0 v(outn)=0

.control
set num_threads=1
save v(outp) v(outn) v(outp_ref) v(outn_ref) v(ready) v(xmacro.pd_b) v(xmacro.fs)
save v(xmacro.xcore.gp) v(xmacro.xcore.gn) v(xmacro.xcore.vcm_in)
save v(xmacro.xcore.xgmr.tail1) v(xmacro.xcore.xgmr.tail2)
save v(vdd) v(xmacro.xcore.xp) v(xmacro.xcore.xn)
tran 2n 4.05u 0 2n

* offset 100 ns before 3 us, and the tone from 3 to 4 us beside the reference core
let output    = v(outp) - v(outn)
let reference = v(outp_ref) - v(outn_ref)
meas tran offset_early avg output from=2.902u to=3.002u
wrdata wakeup_wave.txt output reference

* gate common mode against vcm_in at release, mean tail drain at 3 us
let gate_cm = (v(xmacro.xcore.gp) + v(xmacro.xcore.gn))/2 - v(xmacro.xcore.vcm_in)
meas tran fs_release when v(xmacro.fs)=0.9 fall=1
meas tran gate_cm_at_release find gate_cm at=fs_release
let tail_drain = (v(xmacro.xcore.xgmr.tail1) + v(xmacro.xcore.xgmr.tail2))/2
meas tran tail_drain_at_3us find tail_drain at=3.002u
let output_cm = (v(outp) + v(outn))/2
meas tran output_cm_at_release find output_cm at=fs_release
meas tran ready_time when v(ready)=0.9 rise=1
let ready_us = (ready_time - 2.5e-9)*1e6
let gate_cm_at_release_mv = gate_cm_at_release*1e3
print gate_cm_at_release_mv ready_us
set wake_plot = $curplot

* Final state of the same sample from its operating point, with the coupling
* settled, pd_b high and fs and the tap controls low as after ready. The
* release step decays with the 8 us time constant of the coupling network, so
* a transient would have to run past 40 us to read the final offset.
alter rhold_pd_b = 10m
op
let pd_b_level = v(xmacro.pd_b)/v(vdd)
let fs_level   = v(xmacro.fs)/v(vdd)
let gmr_cm     = (v(xmacro.xcore.xp) + v(xmacro.xcore.xn))/2
print pd_b_level fs_level gmr_cm
* a failed operating point falls back to a transient that may leave the gates
* off vcm_in, which a settled coupling network never does
let gate_error = abs((v(xmacro.xcore.gp) + v(xmacro.xcore.gn))/2 - v(xmacro.xcore.vcm_in))
let running = (pd_b_level gt 0.98) * (fs_level lt 0.02) * (gmr_cm gt 0.6) * (gmr_cm lt 1.2) * (gate_error lt 0.005)
let offset_final = v(outp) - v(outn)
set op_plot = $curplot

* steady-state 1 MHz gain of the macro and of the reference core
ac lin 1 1meg 1meg
let output_gain    = mag(v(outp) - v(outn))
let reference_gain = mag(v(outp_ref) - v(outn_ref))
let final_running  = {$op_plot}.running
if final_running
  let offset_error_mv = abs({$wake_plot}.offset_early - {$op_plot}.offset_final)*1e3
  print offset_error_mv
  wrdata wakeup_steady.txt output_gain reference_gain
else
  echo "macro not in its run state at the final operating point: no offset or gain figure"
end
.endc

.end
