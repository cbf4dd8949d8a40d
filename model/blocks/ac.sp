model blocks: gain of each block under its next stage, and noise of the core
* ==============================================================================
* ac.sp   Block gains and input noise for the model
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bba_core.spice
.include @ROOT@/benches/mixer.spice

* KLU gives wrong .noise results here, so the sparse solver is used
.options klu=0 sparse

* ------------------------------------------------------------------------------
* One core for each gain code, held in its run state
* ------------------------------------------------------------------------------

* Each block is loaded by the next one in its own core: the coupling network by
* the gm-R pair, the gm-R stage by the filter, the filter by the ADC. The
* controls are tied through 50 ohm, so the decks need no standard cells.
vsupply30 vdd30 0 {vdd}
vsupply24 vdd24 0 {vdd}
vsupply18 vdd18 0 {vdd}

vsignal_p sp 0 dc 0 ac 0.5
vsignal_n sn 0 dc 0 ac -0.5

xmixer30 sp sn inp30 inn30 mixer_lti
xcore30  vdd30 0 pd_b30 fs30 g24_30 g18_30 inp30 inn30 outp30 outn30 bba_core
rpd_b30  pd_b30 vdd30 50
rfs30    fs30   0     50
rg24_30  g24_30 0     50
rg18_30  g18_30 0     50
cadc30p  outp30 0 2p
cadc30n  outn30 0 2p

xmixer24 sp sn inp24 inn24 mixer_lti
xcore24  vdd24 0 pd_b24 fs24 g24_24 g18_24 inp24 inn24 outp24 outn24 bba_core
rpd_b24  pd_b24 vdd24 50
rfs24    fs24   0     50
rg24_24  g24_24 vdd24 50
rg18_24  g18_24 0     50
cadc24p  outp24 0 2p
cadc24n  outn24 0 2p

xmixer18 sp sn inp18 inn18 mixer_lti
xcore18  vdd18 0 pd_b18 fs18 g24_18 g18_18 inp18 inn18 outp18 outn18 bba_core
rpd_b18  pd_b18 vdd18 50
rfs18    fs18   0     50
rg24_18  g24_18 0     50
rg18_18  g18_18 vdd18 50
cadc18p  outp18 0 2p
cadc18n  outn18 0 2p

.control
set num_threads=1
optran 1 1 1 100n 200u 0
op
set op_plot = $curplot

* Run state of each core
* a failed operating point falls back to a short transient, which leaves the
* gates off vcm_in because Rb and Cc have not settled
let tail30    = @m.xcore30.xgmr.xm8.msky130_fd_pr__nfet_01v8[id] + @m.xcore30.xgmr.xm28.msky130_fd_pr__nfet_01v8[id]
let gate_cm30 = (v(xcore30.gp) + v(xcore30.gn))/2 - v(xcore30.vcm_in)
let run30     = (v(pd_b30) gt 0.9*v(vdd30)) * (v(fs30) lt 0.1*v(vdd30)) * (tail30 gt 300e-6) * (abs(gate_cm30) lt 0.005)
let tail24    = @m.xcore24.xgmr.xm8.msky130_fd_pr__nfet_01v8[id] + @m.xcore24.xgmr.xm28.msky130_fd_pr__nfet_01v8[id]
let gate_cm24 = (v(xcore24.gp) + v(xcore24.gn))/2 - v(xcore24.vcm_in)
let run24     = (v(pd_b24) gt 0.9*v(vdd24)) * (v(fs24) lt 0.1*v(vdd24)) * (tail24 gt 300e-6) * (abs(gate_cm24) lt 0.005)
let tail18    = @m.xcore18.xgmr.xm8.msky130_fd_pr__nfet_01v8[id] + @m.xcore18.xgmr.xm28.msky130_fd_pr__nfet_01v8[id]
let gate_cm18 = (v(xcore18.gp) + v(xcore18.gn))/2 - v(xcore18.vcm_in)
let run18     = (v(pd_b18) gt 0.9*v(vdd18)) * (v(fs18) lt 0.1*v(vdd18)) * (tail18 gt 300e-6) * (abs(gate_cm18) lt 0.005)
let running = run30 * run24 * run18
let output_cm = (v(outp30) + v(outn30))/2
print output_cm running

* ------------------------------------------------------------------------------
* Block transfers
* ------------------------------------------------------------------------------

ac dec 40 1k 100meg
let core     = (v(outp30) - v(outn30)) / (v(inp30) - v(inn30))
let coupling = (v(xcore30.gp) - v(xcore30.gn)) / (v(inp30) - v(inn30))
let filter   = (v(outp30) - v(outn30)) / (v(xcore30.xp) - v(xcore30.xn))
let gmr30    = (v(xcore30.xp) - v(xcore30.xn)) / (v(xcore30.gp) - v(xcore30.gn))
let gmr24    = (v(xcore24.xp) - v(xcore24.xn)) / (v(xcore24.gp) - v(xcore24.gn))
let gmr18    = (v(xcore18.xp) - v(xcore18.xn)) / (v(xcore18.gp) - v(xcore18.gn))
let coupling_mag   = mag(coupling)
let coupling_phase = cph(coupling)*180/pi
let filter_mag     = mag(filter)
let filter_phase   = cph(filter)*180/pi
let gmr30_mag      = mag(gmr30)
let gmr24_mag      = mag(gmr24)
let gmr18_mag      = mag(gmr18)
let core_db        = db(core)

* coupling network: passband at 1 MHz, corner where the phase lead is 45 deg
meas ac coupling_1mhz    find coupling_mag at=1meg
meas ac coupling_corner  when coupling_phase=45

* gm-R stage of each code at 1 MHz, and its droop to 4 MHz
meas ac gmr30_1mhz find gmr30_mag at=1meg
meas ac gmr24_1mhz find gmr24_mag at=1meg
meas ac gmr18_1mhz find gmr18_mag at=1meg
meas ac gmr30_4mhz find gmr30_mag at=4meg

* filter: f0 where the phase lag is 90 deg, and its gain there
meas ac filter_1mhz  find filter_mag at=1meg
meas ac filter_f0    when filter_phase=-90
meas ac filter_at_f0 find filter_mag at=filter_f0

meas ac core_1mhz_db find core_db at=1meg
set ac_plot = $curplot

* ------------------------------------------------------------------------------
* Input-referred noise at 1 MHz, each code
* ------------------------------------------------------------------------------

set sqrnoise = 0
noise v(outp30,outn30) vsignal_p lin 1 1meg 1meg 1
let output_noise = onoise_spectrum
set noise_plot30 = $curplot
noise v(outp24,outn24) vsignal_p lin 1 1meg 1meg 1
let output_noise = onoise_spectrum
set noise_plot24 = $curplot
noise v(outp18,outn18) vsignal_p lin 1 1meg 1meg 1
let output_noise = onoise_spectrum
set noise_plot18 = $curplot

* pin-to-pin gain of each core at 1 MHz
ac lin 1 1meg 1meg
let pin30 = mag((v(outp30) - v(outn30)) / (v(inp30) - v(inn30)))
let pin24 = mag((v(outp24) - v(outn24)) / (v(inp24) - v(inn24)))
let pin18 = mag((v(outp18) - v(outn18)) / (v(inp18) - v(inn18)))
let noise_30 = {$noise_plot30}.output_noise / pin30
let noise_24 = {$noise_plot24}.output_noise / pin24
let noise_18 = {$noise_plot18}.output_noise / pin18
set pin_plot = $curplot

* ------------------------------------------------------------------------------
* Figures, only from cores that run
* ------------------------------------------------------------------------------

let all_running = {$op_plot}.running
if all_running
  let coupling_gain     = {$ac_plot}.coupling_1mhz
  let coupling_corner_hz = {$ac_plot}.coupling_corner
  let gmr_gain_30       = {$ac_plot}.gmr30_1mhz
  let gmr_gain_24       = {$ac_plot}.gmr24_1mhz
  let gmr_gain_18       = {$ac_plot}.gmr18_1mhz
  let gmr_droop_4mhz    = {$ac_plot}.gmr30_4mhz / {$ac_plot}.gmr30_1mhz
  let filter_gain_1mhz  = {$ac_plot}.filter_1mhz
  let filter_f0_hz      = {$ac_plot}.filter_f0
  let filter_gain_at_f0 = {$ac_plot}.filter_at_f0
  let core_gain_db      = {$ac_plot}.core_1mhz_db
  let input_noise_30 = {$pin_plot}.noise_30
  let input_noise_24 = {$pin_plot}.noise_24
  let input_noise_18 = {$pin_plot}.noise_18
  print coupling_gain coupling_corner_hz gmr_gain_30 gmr_gain_24 gmr_gain_18 gmr_droop_4mhz
  print filter_gain_1mhz filter_f0_hz filter_gain_at_f0 core_gain_db
  print input_noise_30 input_noise_24 input_noise_18
else
  echo "core not in its run state: no block figures"
end
.endc

.end
