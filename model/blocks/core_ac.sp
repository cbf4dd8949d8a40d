model bench reference: bba_core gain at 1 MHz, 30 dB code
* ==============================================================================
* core_ac.sp   Transistor gain of the held core for the model bench
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bba_core_run.spice
.include @ROOT@/benches/mixer.spice

vsupply   vdd 0 {vdd}
vsignal_p sp  0 dc 0 ac 0.5
vsignal_n sn  0 dc 0 ac -0.5

xmixer sp sn inp inn mixer_lti
xcore  vdd 0 inp inn outp outn pd_b fs bba_core_run30
cadc_p outp 0 2p
cadc_n outn 0 2p

.control
set num_threads=1
optran 1 1 1 100n 200u 0
op
* a failed operating point falls back to a short transient, which leaves the
* gates off vcm_in because Rb and Cc have not settled
let tail    = @m.xcore.xcore.xgmr.xm8.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xcore.xgmr.xm28.msky130_fd_pr__nfet_01v8[id]
let gate_cm = (v(xcore.xcore.gp) + v(xcore.xcore.gn))/2 - v(xcore.xcore.vcm_in)
let running = (v(pd_b) gt 0.9*v(vdd)) * (v(fs) lt 0.1*v(vdd)) * (tail gt 300e-6) * (abs(gate_cm) lt 0.005)
set op_plot = $curplot

ac lin 1 1meg 1meg
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let core_running = {$op_plot}.running
if core_running
  let core_gain_db = gain_db
  print core_gain_db
else
  echo "core not in its run state: no gain figure"
end
.endc

.end
