bosbeatamp function: whole macro woken by its sequencer, 1 MHz gain
* ==============================================================================
* function.sp   Macro from power-down through wake-up to gain
* ==============================================================================

.include ../spice/bosbeatamp.spice
.include ../spice/bba_sequencer_cosim.spice
.include mixer.spice

* ------------------------------------------------------------------------------
* Supply, clock and pins
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

vclock  clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclock  clock_source clk 50

ven     en_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
ren     en_source en 50

rgain1  gain1 vdd 50
rgain0  gain0 0   50

* 10 mVpp differential at 1 MHz from 4 us, after ready
vsignal_p sp 0 dc 0 sin(0 2.5m 1meg 4u)
vsignal_n sn 0 dc 0 sin(0 -2.5m 1meg 4u)

* ------------------------------------------------------------------------------
* Macro with its mixer and ADC load
* ------------------------------------------------------------------------------

xmixer sp sn inp inn mixer_lti
xmacro vdd 0 clk en gain1 gain0 inp inn outp outn ready bosbeatamp
cadc_p outp 0 2p
cadc_n outn 0 2p

.control
set num_threads=1
tran 2n 14.2u 0 2n
meas tran ready_time when v(ready)=0.9 rise=1
let ready_us  = (ready_time - 0.5e-6)*1e6
let output    = v(outp) - v(outn)
let input     = v(inp) - v(inn)
let output_cm = (v(outp) + v(outn))/2
meas tran output_cm_at_release find output_cm at=2.4u
print ready_us
wrdata function_wave.txt output input
.endc

.end
