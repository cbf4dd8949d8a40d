bosbeatamp wakeup: offset and gain 3 us after enable
* ==============================================================================
* wakeup.sp   Macro from power-down, coupling nodes at 0 V, outputs at vdd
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

* en rises at 2 ns, before the outputs can leave vdd
ven     en_source 0 pwl(0 0 2n 0 3n {vdd})
ren     en_source en 50

rgain1  gain1 vdd 50
rgain0  gain0 0   50

* 10 mVpp differential at 1 MHz from 3.0 us after en
vsignal_p sp 0 dc 0 sin(0 2.5m 1meg 3.002u)
vsignal_n sn 0 dc 0 sin(0 -2.5m 1meg 3.002u)

* ------------------------------------------------------------------------------
* Macro with its mixer and ADC load
* ------------------------------------------------------------------------------

xmixer sp sn inp inn mixer_lti
xmacro vdd 0 clk en gain1 gain0 inp inn outp outn ready bosbeatamp
cadc_p outp 0 2p
cadc_n outn 0 2p

* Reference core held in its run state from the operating point, with the same
* tone: its early-to-late ratio holds only the start-up of the tone itself
xmixer_ref sp sn inp_ref inn_ref mixer_lti
xcore_ref  vdd 0 inp_ref inn_ref outp_ref outn_ref pd_b_ref fs_ref bba_core_run30
cadc_ref_p outp_ref 0 2p
cadc_ref_n outn_ref 0 2p

* Coupling nodes discharged, outputs at the upper rail (the harder start of the
* output common-mode loop)
.ic v(xmacro.xcore.gp)=0 v(xmacro.xcore.gn)=0 v(outp)={vdd} v(outn)={vdd}

.control
set num_threads=1
tran 2n 40.2u 0 2n

* offset: 100 ns before 3 us against the last whole period
* gain: 3 to 4 us against the last period, beside the same ratio of the reference core
let output = v(outp) - v(outn)
meas tran offset_early avg output from=2.902u to=3.002u
meas tran offset_final avg output from=39.002u to=40.002u
let offset_error_mv = abs(offset_early - offset_final)*1e3

* gate common mode against vcm_in at release, tail drain at 3 us
let gate_cm = (v(xmacro.xcore.gp) + v(xmacro.xcore.gn))/2 - v(xmacro.xcore.vcm_in)
meas tran fs_release when v(xmacro.fs)=0.9 fall=1
meas tran gate_cm_at_release find gate_cm at=fs_release
meas tran tail_drain_at_3us find v(xmacro.xcore.xgmr.tail) at=3.002u
let output_cm = (v(outp) + v(outn))/2
meas tran output_cm_at_release find output_cm at=fs_release
meas tran ready_time when v(ready)=0.9 rise=1
let ready_us = (ready_time - 2.5e-9)*1e6
let gate_cm_at_release_mv = gate_cm_at_release*1e3
print offset_error_mv gate_cm_at_release_mv ready_us
let reference = v(outp_ref) - v(outn_ref)
wrdata wakeup_wave.txt output reference
.endc

.end
