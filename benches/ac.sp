bosbeatamp ac: gain of each code at 1 MHz and the band edges
* ==============================================================================
* ac.sp   Small-signal gain of the core in its run state
* ==============================================================================

.include ../spice/bba_core_run.spice
.include mixer.spice

* ------------------------------------------------------------------------------
* Supplies and source
* ------------------------------------------------------------------------------

vsupply30 vdd30 0 {vdd}
vsupply24 vdd24 0 {vdd}
vsupply18 vdd18 0 {vdd}

vsignal_p sp 0 dc 0 ac 0.5
vsignal_n sn 0 dc 0 ac -0.5

* ------------------------------------------------------------------------------
* One core for each gain code, each with its mixer and ADC load
* ------------------------------------------------------------------------------

xmixer30 sp sn inp30 inn30 mixer_lti
xcore30  vdd30 0 inp30 inn30 outp30 outn30 pd_b30 fs30 bba_core_run30
cadc30p  outp30 0 2p
cadc30n  outn30 0 2p

xmixer24 sp sn inp24 inn24 mixer_lti
xcore24  vdd24 0 inp24 inn24 outp24 outn24 pd_b24 fs24 bba_core_run24
cadc24p  outp24 0 2p
cadc24n  outn24 0 2p

xmixer18 sp sn inp18 inn18 mixer_lti
xcore18  vdd18 0 inp18 inn18 outp18 outn18 pd_b18 fs18 bba_core_run18
cadc18p  outp18 0 2p
cadc18n  outn18 0 2p

.control
set num_threads=1
op
set op_plot = $curplot

* run state from the operating point
* the gm-R tail is two halves, XM8 and XM28, named as in its schematic
let tail_ua    = (@m.xcore30.xcore.xgmr.xm8.msky130_fd_pr__nfet_01v8[id] + @m.xcore30.xcore.xgmr.xm28.msky130_fd_pr__nfet_01v8[id])*1e6
let core_ma    = -i(vsupply30)*1e3
let pd_b_level = v(pd_b30)/v(vdd30)
let fs_level   = v(fs30)/v(vdd30)
let output_cm  = (v(outp30) + v(outn30))/2
let gate_cm    = (v(xcore30.xcore.gp) + v(xcore30.xcore.gn))/2
let vcm_in     = v(xcore30.xcore.vcm_in)
print tail_ua core_ma pd_b_level fs_level output_cm gate_cm vcm_in
* a failed operating point falls back to a short transient, which leaves the
* gates off vcm_in because Rb and Cc have not settled
let running = (pd_b_level gt 0.9) * (fs_level lt 0.1) * (core_ma gt 0.5) * (tail_ua gt 300) * (abs(gate_cm - vcm_in) lt 0.005)

ac dec 40 10k 20meg
let gain30 = db((v(outp30) - v(outn30)) / (v(inp30) - v(inn30)))
let gain24 = db((v(outp24) - v(outn24)) / (v(inp24) - v(inn24)))
let gain18 = db((v(outp18) - v(outn18)) / (v(inp18) - v(inn18)))
meas ac g30_1mhz   find gain30 at=1meg
meas ac g30_100khz find gain30 at=100k
meas ac g30_4mhz   find gain30 at=4meg
meas ac g24_1mhz   find gain24 at=1meg
meas ac g24_100khz find gain24 at=100k
meas ac g24_4mhz   find gain24 at=4meg
meas ac g18_1mhz   find gain18 at=1meg
meas ac g18_100khz find gain18 at=100k
meas ac g18_4mhz   find gain18 at=4meg
wrdata ac_gain.txt gain30 gain24 gain18

* figures only from a core that runs
let core_running = {$op_plot}.running
if core_running
  let gain_1mhz_db   = g30_1mhz
  let rel_100khz_db  = g30_100khz - g30_1mhz
  let rel_4mhz_db    = g30_4mhz - g30_1mhz
  let gain24_1mhz_db = g24_1mhz
  let gain18_1mhz_db = g18_1mhz
  let rel24_100khz_db = g24_100khz - g24_1mhz
  let rel24_4mhz_db   = g24_4mhz - g24_1mhz
  let rel18_100khz_db = g18_100khz - g18_1mhz
  let rel18_4mhz_db   = g18_4mhz - g18_1mhz
  print gain_1mhz_db rel_100khz_db rel_4mhz_db gain24_1mhz_db gain18_1mhz_db
  print rel24_100khz_db rel24_4mhz_db rel18_100khz_db rel18_4mhz_db
else
  echo "core not in its run state: no gain figures"
end
.endc

.end
