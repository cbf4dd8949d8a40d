bosbeatamp noise: input-referred noise at 1 MHz of a gain code
* ==============================================================================
* noise.sp   Input-referred noise of the core from .noise
* ==============================================================================

.include ../spice/bba_core_run.spice
.include mixer.spice

* KLU gives wrong .noise results here, so the sparse solver is used
.options klu=0 sparse

vsupply   vdd 0 {vdd}
vsignal_p sp  0 dc 0 ac 1
vsignal_n sn  0 dc 0

* gain code, 30 dB in the specification's row
.param gain_code=30

xmixer  sp sn inp inn mixer_lti
vcode24 code24 0 {gain_code == 24 ? vdd : 0}
vcode18 code18 0 {gain_code == 18 ? vdd : 0}
xcore   vdd 0 inp inn outp outn pd_b fs code24 code18 bba_core_run_code
cadc_p outp 0 2p
cadc_n outn 0 2p

.control
set num_threads=1
op
* the gm-R tail is two halves, XM8 and XM28, named as in its schematic
let tail_ua    = (@m.xcore.xcore.xgmr.xm8.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xcore.xgmr.xm28.msky130_fd_pr__nfet_01v8[id])*1e6
let core_ma    = -i(vsupply)*1e3
let pd_b_level = v(pd_b)/v(vdd)
let fs_level   = v(fs)/v(vdd)
let gate_cm    = (v(xcore.xcore.gp) + v(xcore.xcore.gn))/2
let vcm_in     = v(xcore.xcore.vcm_in)
* a failed operating point falls back to a short transient, which leaves the
* gates off vcm_in because Rb and Cc have not settled
let running    = (pd_b_level gt 0.9) * (fs_level lt 0.1) * (core_ma gt 0.5) * (tail_ua gt 300) * (abs(gate_cm - vcm_in) lt 0.005)
print tail_ua core_ma pd_b_level fs_level
set op_plot = $curplot

* pin-to-pin gain at 1 MHz
ac lin 1 1meg 1meg
let gain_pin = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
set ac_plot = $curplot

* output noise at 1 MHz, with each device's share
set sqrnoise = 0
noise v(outp,outn) vsignal_p lin 1 1meg 1meg 1
setplot noise1
let output_nv = onoise_spectrum*1e9
let core_running = {$op_plot}.running
if core_running
  let input_nv = output_nv / {$ac_plot}.gain_pin
  print input_nv output_nv
else
  echo "core not in its run state: no noise figure"
end
print all > noise_shares.txt

* input-referred curve for the datasheet, pin to pin
ac dec 5 100k 10meg
let gain_curve = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
set curve_plot = $curplot
noise v(outp,outn) vsignal_p dec 5 100k 10meg 1
* the spectrum is the plot before the integrated noise
setplot previous
let input_curve_nv = onoise_spectrum*1e9 / {$curve_plot}.gain_curve
wrdata noise_curve.txt input_curve_nv
.endc

.end
