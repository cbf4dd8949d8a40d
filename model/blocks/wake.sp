model blocks: wake-up timeline of the core from power-down
* ==============================================================================
* wake.sp   Bias start, coupling time constants and output common mode
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bba_core.spice
.include @ROOT@/benches/mixer.spice

* ------------------------------------------------------------------------------
* Controls as the sequencer gives them
* ------------------------------------------------------------------------------

* pd_b and fs rise together at 0.1 us and fs falls 36 clocks of 50 ns later
.param t_wake    = 0.1u
.param t_release = 1.9u
.csparam t_wake = {t_wake} t_release = {t_release}

vsupply vdd     0 {vdd}
vpd_b   pd_src  0 pwl(0 0 {t_wake} 0 {t_wake+1n} {vdd})
vfs     fs_src  0 pwl(0 0 {t_wake} 0 {t_wake+1n} {vdd} {t_release} {vdd} {t_release+1n} 0)
rpd_b   pd_src  pd_b 50
rfs     fs_src  fs   50
rg24    g24     0    50
rg18    g18     0    50

* ------------------------------------------------------------------------------
* Input steps, one in fast-settle and one in run
* ------------------------------------------------------------------------------

* +20 mV differential at 1.0 us, back to zero at 2.0 us
vsignal_p sp 0 pwl(0 0 1u 0 1.001u 10m  2u 10m  2.001u 0)
vsignal_n sn 0 pwl(0 0 1u 0 1.001u -10m 2u -10m 2.001u 0)

xmixer sp sn inp inn mixer_lti
xcore  vdd 0 pd_b fs g24 g18 inp inn outp outn bba_core
cadc_p outp 0 2p
cadc_n outn 0 2p

.control
set num_threads=1
optran 1 1 1 100n 200u 0
save v(outp) v(outn) v(xcore.gp) v(xcore.gn) v(xcore.vcm_in) v(fs) v(pd_b)
save @m.xcore.xgmr.xm8.msky130_fd_pr__nfet_01v8[id] @m.xcore.xgmr.xm28.msky130_fd_pr__nfet_01v8[id]
tran 1n 3u 0 2n
let tail      = @m.xcore.xgmr.xm8.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xgmr.xm28.msky130_fd_pr__nfet_01v8[id]
let gate      = v(xcore.gp) - v(xcore.gn)
let output_cm = (v(outp) + v(outn))/2
wrdata wake_wave.txt tail gate output_cm

* Bias start: tail current through 10 % and 95 % of its level before release
meas tran tail_final avg tail from=1.7u to=1.8u
let tail_10 = 0.1*tail_final
let tail_95 = 0.95*tail_final
meas tran tail_10_time when tail=$&tail_10 rise=1
meas tran tail_95_time when tail=$&tail_95 rise=1
let bias_delay = tail_10_time - t_wake
let bias_start = tail_95_time - t_wake

* Output common mode: level in power-down, level before release, and the last
* time outside 10 mV of it before the input steps
meas tran output_cm_down avg output_cm from=0.05u to=0.09u
meas tran output_cm_run  avg output_cm from=1.7u  to=1.8u
let outside = (abs(output_cm - output_cm_run) gt 0.01) * (time lt 0.95u)
let output_cm_settle = vecmax(time * outside) - t_wake

* Fast-settle time constant from the decay after the step at 1.0 us
meas tran settle_peak_time max_at gate from=1u to=1.1u
let settle_early = settle_peak_time + 10n
let settle_late  = settle_peak_time + 50n
meas tran settle_gate_early find gate at=$&settle_early
meas tran settle_gate_late  find gate at=$&settle_late
let coupling_tau_settle = 40n / ln(settle_gate_early / settle_gate_late)

* Differential step at the gates as fs falls
let before_release = t_release - 20n
let after_release  = t_release + 50n
meas tran gate_before find gate at=$&before_release
meas tran gate_after  find gate at=$&after_release
let release_step = gate_after - gate_before

* Run time constant from the decay after the step at 2.0 us
meas tran run_gate_early find gate at=2.05u
meas tran run_gate_late  find gate at=2.95u
let coupling_tau_run = 0.9u / ln(run_gate_early / run_gate_late)

print bias_delay bias_start output_cm_down output_cm_run output_cm_settle
print coupling_tau_settle release_step coupling_tau_run
.endc

.end
