bosbeatamp hd3: third harmonic at 1 MHz and 1.0 Vpp differential output
* ==============================================================================
* hd3.sp   Distortion of the core at full-scale output
* ==============================================================================

.include ../spice/bba_core_run.spice
.include mixer.spice

* output swing in Vpp differential and gain code, swept by make swing
.param swing=1.0 gain_code=30
.csparam swing_vpp={swing}

vsupply   vdd 0 {vdd}
vsignal_p sp  0 dc 0 ac 0.5  sin(0 10m 1meg)
vsignal_n sn  0 dc 0 ac -0.5 sin(0 -10m 1meg)

xmixer sp sn inp inn mixer_lti
vcode24   code24 0 {gain_code == 24 ? vdd : 0}
vcode18   code18 0 {gain_code == 18 ? vdd : 0}
xcore     vdd 0 inp inn outp outn pd_b fs code24 code18 bba_core_run_code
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
let output_offset_mv = (v(outp) - v(outn))*1e3
set op_plot = $curplot

* each side's source amplitude for the output swing
ac lin 1 1meg 1meg
let source_gain = mag(v(outp) - v(outn))
let amplitude   = swing_vpp / 4 / source_gain
print source_gain amplitude
alter @vsignal_p[sin] = [ 0 $&amplitude 1meg ]
let negative = -amplitude
alter @vsignal_n[sin] = [ 0 $&negative 1meg ]

* the first 6 us let the high-pass settle
tran 2n 10u 0 2n
let output = v(outp) - v(outn)
let core_running = {$op_plot}.running
if core_running
  let output_offset_mv = {$op_plot}.output_offset_mv
  print output_offset_mv
  wrdata hd3_wave.txt output
else
  echo "core not in its run state: no distortion figure"
end
.endc

.end
