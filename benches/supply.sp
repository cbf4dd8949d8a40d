bosbeatamp supply: active and power-down current of the whole macro
* ==============================================================================
* supply.sp   Supply current with the synthesised sequencer on kit cells
* ==============================================================================

.include ../spice/bosbeatamp.spice
.include ../spice/bba_sequencer_gate.spice
.include mixer.spice

* ------------------------------------------------------------------------------
* Supply, clock and pins
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* 78 clock periods, then the clock stops low with en
vclock  clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n 78)
rclock  clock_source clk 50
ven     en_source 0 pwl(0 0 50n 0 51n {vdd} 3.9u {vdd} 3.901u 0)
ren     en_source en 50
rgain1  gain1 vdd 50
rgain0  gain0 0   50

* quiet mixer
vsignal_p sp 0 0
vsignal_n sn 0 0

* ------------------------------------------------------------------------------
* Macro with its mixer and ADC load
* ------------------------------------------------------------------------------

xmixer sp sn inp inn mixer_lti
xmacro vdd 0 clk en gain1 gain0 inp inn outp outn ready bosbeatamp
cadc_p outp 0 2p
cadc_n outn 0 2p

.control
set num_threads=1
save v(ready) i(vsupply) v(xmacro.xcore.xp) v(xmacro.xcore.xn)

* Steps of up to 5 ns. The clock edges are breakpoints and reltol = 1e-4 holds
* the counter, so a 1 ns limit only lengthens the quiet stretches.
tran 1n 7.9u 0 5n
meas tran ready_time when v(ready)=0.9 rise=1
meas tran active_a avg i(vsupply) from=3.31u to=3.81u
* The power-down window starts 3 us after en falls. The supply current is then
* within 1% of its settled value at ff_hot and within 0.003 uA at tt and ss_cold,
* on the high side.
meas tran standby_a avg i(vsupply) from=6.9u to=7.9u
meas tran ready_after_en_low find v(ready) at=4.0u
let gmr_cm = (v(xmacro.xcore.xp) + v(xmacro.xcore.xn))/2
meas tran gmr_cm_active find gmr_cm at=3.81u
let standby_ua = -standby_a*1e6
print standby_ua

* an active figure only from a macro that has woken
let awake = (gmr_cm_active gt 0.6) * (gmr_cm_active lt 1.2) * (ready_time lt 3.2e-6)
if awake
  let active_ma = -active_a*1e3
  print active_ma
else
  echo "macro not awake at the active window: no active figure"
end
.endc

.end
