bosbeatamp adc_load: values held by the sampling ADC at 1 MHz and 1.0 Vpp differential output
* ==============================================================================
* adc_load.sp   Core driving the sampling ADC, held values
* ==============================================================================

.include ../spice/bba_core_run.spice
.include mixer.spice
.include adc_sampler.spice

* gain code as the hd3 bench, and the ADC's track time in ns, swept by make track-sweep
.param swing=1.0 gain_code=30 track_ns=25
.csparam swing_vpp={swing}

* ------------------------------------------------------------------------------
* Supply and source
* ------------------------------------------------------------------------------

vsupply   vdd 0 {vdd}
vsignal_p sp  0 dc 0 ac 0.5  sin(0 10m 1meg)
vsignal_n sn  0 dc 0 ac -0.5 sin(0 -10m 1meg)

* ------------------------------------------------------------------------------
* Core with its mixer and the ADC
* ------------------------------------------------------------------------------

xmixer sp sn inp inn mixer_lti
vcode24   code24 0 {gain_code == 24 ? vdd : 0}
vcode18   code18 0 {gain_code == 18 ? vdd : 0}
xcore     vdd 0 inp inn outp outn pd_b fs code24 code18 bba_core_run_code

xclock vdd 0 track reset adc_clock track_time={track_ns*1e-9}
xadc   vdd 0 outp outn track reset holdp holdn adc_sampler

* The .ac that scales the source sees the ADC tracking for good, but each
* period returns 2 pF to vdd/2, which loads the pins as period/2 pF to vdd/2.
* These resistors stand for it in the .ac and are cut off for the transient.
vhalf   half   0    {vdd/2}
rmean_p outp   half {(track_ns + 25)*1e-9/2e-12}
rmean_n outn   half {(track_ns + 25)*1e-9/2e-12}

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

* each side's source amplitude for the output swing, with the ADC tracking
ac lin 1 1meg 1meg
let source_gain = mag(v(outp) - v(outn))
let amplitude   = swing_vpp / 4 / source_gain
print source_gain amplitude
alter @vsignal_p[sin] = [ 0 $&amplitude 1meg ]
let negative = -amplitude
alter @vsignal_n[sin] = [ 0 $&negative 1meg ]

alter rmean_p = 1e15
alter rmean_n = 1e15

* the first 6 us let the high-pass settle, the held values are read after it
save holdp holdn track outp outn inp inn xcore.xcore.xfilter.sp xcore.xcore.xfilter.sn
tran 2n 9.1u 0 2n
let output_cm = (v(outp) + v(outn))/2
let ota_input = v(xcore.xcore.xfilter.sp) - v(xcore.xcore.xfilter.sn)
let input     = v(inp) - v(inn)
let core_running = {$op_plot}.running
if core_running
  wrdata adc_load_wave.txt v(holdp) v(holdn) v(track) output_cm ota_input input
else
  echo "core not in its run state: no held-value figure"
end
.endc

.end
