bosbeatamp held: values held by the sampling ADC at 1 MHz and 1.0 Vpp differential output
* ==============================================================================
* held.sp   Core into the switched ADC load, held values
* ==============================================================================

.include ../../spice/bba_core_run.spice
.include ../../benches/mixer.spice
.include ../../benches/adc_sampler.spice

.param swing=1.0 gain_code=30 track_time=25n
.csparam swing_vpp={swing}
.csparam track_s={track_time}

* ------------------------------------------------------------------------------
* Supply, source, core and ADC
* ------------------------------------------------------------------------------

vsupply   vdd 0 {vdd}
vsignal_p sp  0 dc 0 ac 0.5  sin(0 10m 1meg)
vsignal_n sn  0 dc 0 ac -0.5 sin(0 -10m 1meg)

xmixer sp sn inp inn mixer_lti
vcode24   code24 0 {gain_code == 24 ? vdd : 0}
vcode18   code18 0 {gain_code == 18 ? vdd : 0}
xcore     vdd 0 inp inn outp outn pd_b fs code24 code18 bba_core_run_code

xclock vdd 0 track reset adc_clock track_time={track_time}
xadc   vdd 0 outp outn track reset holdp holdn adc_sampler

.control
set num_threads=1
op
let tail_ua    = (@m.xcore.xcore.xgmr.xm8.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xcore.xgmr.xm28.msky130_fd_pr__nfet_01v8[id])*1e6
let core_ma    = -i(vsupply)*1e3
let output_cm0 = (v(outp) + v(outn))/2
let gate_cm    = (v(xcore.xcore.gp) + v(xcore.xcore.gn))/2
let running    = (v(pd_b)/v(vdd) gt 0.9) * (v(fs)/v(vdd) lt 0.1) * (core_ma gt 0.5) * (tail_ua gt 300) * (abs(gate_cm - v(xcore.xcore.vcm_in)) lt 0.005)
print core_ma output_cm0 running
set op_plot = $curplot

* source amplitude for the swing, with the ADC tracking
ac lin 1 1meg 1meg
let amplitude = swing_vpp / 4 / mag(v(outp) - v(outn))
alter @vsignal_p[sin] = [ 0 $&amplitude 1meg ]
let negative = -amplitude
alter @vsignal_n[sin] = [ 0 $&negative 1meg ]

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* Data start 1 ns into the first hold after 6 us of settling, and the step is
* one clock period, so linearize gives one held value a period.
let period  = track_s + 25n
let t_first = 6u + track_s + 1n
let t_last  = t_first + 80*period
save holdp holdn inp inn outp outn xcore.xcore.xfilter.sp xcore.xcore.xfilter.sn
tran $&period $&t_last $&t_first 2n
set tran_plot = $curplot
let ota_input = v(xcore.xcore.xfilter.sp) - v(xcore.xcore.xfilter.sn)

* ------------------------------------------------------------------------------
* OTA input step at each track start of one signal period
* ------------------------------------------------------------------------------

let period  = track_s + 25n
let t_first = 6u + track_s + 1n
let step_mv   = 0
let settle_mv = 0
let cycle = 1
while cycle le 20
  let t_start  = t_first - track_s - 1n + cycle*period
  let t_before = t_start - 0.2n
  let t_after  = t_start + 5n
  let t_end    = t_start + track_s - 0.5n
  meas tran before find ota_input at=$&t_before
  meas tran high max ota_input from=$&t_start to=$&t_after
  meas tran low  min ota_input from=$&t_start to=$&t_after
  meas tran final find ota_input at=$&t_end
  let up   = 1e3*(high - before)
  let down = 1e3*(before - low)
  let kick = up*(up ge down) + down*(down gt up)
  let step_mv = step_mv*(step_mv ge kick) + kick*(kick gt step_mv)
  let drift_mv = 1e3*abs(final - before)
  let settle_mv = settle_mv*(settle_mv ge drift_mv) + drift_mv*(drift_mv gt settle_mv)
  let cycle = cycle + 1
end

* ------------------------------------------------------------------------------
* Held values: 4 periods of 20 samples
* ------------------------------------------------------------------------------

linearize v(holdp) v(holdn) v(inp) v(inn)
let count = 80
let index = vector(count)
let held  = v(holdp)[0,79] - v(holdn)[0,79]
let common = (v(holdp)[0,79] + v(holdn)[0,79])/2
let source = v(inp)[0,79] - v(inn)[0,79]
let phase  = 2*pi*index/20

* a slow offset settling is fitted out as a line, alternating with the harmonics
let residue = held - mean(held)
let centred = index - mean(index)
let drift = 0*index
let pass = 0
while pass lt 3
  let tone = 0*index
  let order = 1
  while order le 5
    let c = 2*mean((residue - drift)*cos(order*phase))
    let s = 2*mean((residue - drift)*sin(order*phase))
    let tone = tone + c*cos(order*phase) + s*sin(order*phase)
    let order = order + 1
  end
  let slope = mean((residue - tone)*centred)/mean(centred*centred)
  let drift = slope*centred
  let pass = pass + 1
end
let clean  = residue - drift
let first  = 2*sqrt(mean(clean*cos(phase))^2 + mean(clean*sin(phase))^2)
let third  = 2*sqrt(mean(clean*cos(3*phase))^2 + mean(clean*sin(3*phase))^2)
let input  = 2*sqrt(mean(source*cos(phase))^2 + mean(source*sin(phase))^2)

let core_running = {$op_plot}.running
if core_running
  let held_vpp      = 2*first
  let hd3_held_dbc  = 20*log10(third/first)
  let gain_held_db  = 20*log10(first/input)
  let cm_shift_mv   = 1e3*(mean(common) - {$op_plot}.output_cm0)
  let input_step_mv = {$tran_plot}.step_mv
  let input_settle_mv = {$tran_plot}.settle_mv
  print held_vpp hd3_held_dbc gain_held_db cm_shift_mv input_step_mv input_settle_mv
else
  echo "core not in its run state: no held-value figure"
end
.endc

.end
