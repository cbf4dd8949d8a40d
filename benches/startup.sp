bba_bias start-up from enable and from a supply ramp
* ==============================================================================
* startup.sp   Bias start-up from enable and from supply ramp
* ==============================================================================

* Two copies of bba_bias share one transient. Copy a wakes from power-down on
* an enable step with vdd steady, copy b sees vdd ramp with enable held high.

.param t0    = 0.5u
.param tsync = 0.15u
.param tfs   = 1.8u
.param tramp = 10u
.param tstop = 20u
.csparam t0 = {t0} tsync = {tsync} tramp = {tramp} tstop = {tstop}

* ------------------------------------------------------------------------------
* Line loads
* ------------------------------------------------------------------------------

* ib_gmr diode and tail mirror gate, ib_ota diode and mirror gates, CMFB gates
.subckt bias_loads vdd vss fs_gate ib_gmr ib_ota vcm_in vcm
Xgmr_diode ib_gmr ib_gmr vss vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8
+ ad=5.8 as=6.96 pd=45.6 ps=52.8 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
Xgmr_tail  vss ib_gmr vss vss sky130_fd_pr__nfet_01v8 W=960 L=1 nf=96
+ ad=139.2 as=142.1 pd=1016 ps=1027 nrd=0.0003 nrs=0.0003 sa=0 sb=0 sd=0
Xota_diode ib_ota ib_ota vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4
+ ad=2.32 as=3.48 pd=18.3 ps=24.5 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
Xota_gates vss ib_ota vss vss sky130_fd_pr__nfet_01v8 W=480 L=1 nf=48
+ ad=69.6 as=72.5 pd=508 ps=518 nrd=0.0006 nrs=0.0006 sa=0 sb=0 sd=0
Xcmfb_gmr  vss vcm vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2
+ ad=1.45 as=2.9 pd=10.6 ps=21.2 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
Xcmfb_ota  vss vcm vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2
+ ad=1.45 as=2.9 pd=10.6 ps=21.2 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* Coupling network: Rb and Cc a side, Cc bottom plate on the 0 V mixer side,
* fast-settle switch with its gate bootstrapped to twice the supply
Xrb_p vcm_in gate_p vss sky130_fd_pr__res_high_po W=0.69 L=212
Xrb_n vcm_in gate_n vss sky130_fd_pr__res_high_po W=0.69 L=212
Xcc_p gate_p vss sky130_fd_pr__cap_mim_m3_1 W=200 L=200
Xcc_n gate_n vss sky130_fd_pr__cap_mim_m3_1 W=200 L=200
Xsw_p vcm_in fs_gate gate_p vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4
+ ad=2.9 as=4.35 pd=20.6 ps=30.9 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
Xsw_n vcm_in fs_gate gate_n vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4
+ ad=2.9 as=4.35 pd=20.6 ps=30.9 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
.ends

* ------------------------------------------------------------------------------
* Run a: enable step
* ------------------------------------------------------------------------------

* pd_b and fs rise at t0, one synchroniser delay after en; fs falls tfs later
Vdd_a   vdd_a    0  {vdd}
Vpd_a   pd_src_a 0  pwl(0 0 {t0} 0 {t0+1n} {vdd})
Vfs_a   fs_src_a 0  pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+tfs} {vdd} {t0+tfs+1n} 0)
Vfsg_a  fsg_src_a 0 pwl(0 0 {t0} 0 {t0+1n} {2*vdd} {t0+tfs} {2*vdd} {t0+tfs+1n} 0)
Rpd_a   pd_src_a  pd_b_a  50
Rfs_a   fs_src_a  fs_a    50
Rfsg_a  fsg_src_a fsg_a   50

Xdut_a  vdd_a 0 pd_b_a fs_a ib_gmr_a ib_ota_a vcm_in_a vcm_a bba_bias
Vsense_a ib_gmr_a gmr_load_a 0
Xload_a vdd_a 0 fsg_a gmr_load_a ib_ota_a vcm_in_a vcm_a bias_loads

* ------------------------------------------------------------------------------
* Run b: supply ramp with enable high
* ------------------------------------------------------------------------------

Vdd_b   vdd_b    0  pwl(0 0 {tramp} {vdd})
Vfsg_b  fsg_src_b 0 pwl(0 0 {tramp} {2*vdd})
Rpd_b   vdd_b     pd_b_b  50
Rfs_b   vdd_b     fs_b    50
Rfsg_b  fsg_src_b fsg_b   50

Xdut_b  vdd_b 0 pd_b_b fs_b ib_gmr_b ib_ota_b vcm_in_b vcm_b bba_bias
Vsense_b ib_gmr_b gmr_load_b 0
Xload_b vdd_b 0 fsg_b gmr_load_b ib_ota_b vcm_in_b vcm_b bias_loads

* ------------------------------------------------------------------------------
* Settling figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(vsense_a) i(vsense_b) v(vcm_in_a) v(vcm_in_b) v(ib_ota_a) v(vcm_a)
tran 2n $&tstop 0 5n

* Final currents over the last 2 us
let t_end = tstop
let t_win = tstop - 2u
meas tran ib_step avg i(vsense_a) from=$&t_win to=$&t_end
meas tran ib_ramp avg i(vsense_b) from=$&t_win to=$&t_end
let ib_gmr_final_ua = ib_step * 1e6
let ib_gmr_ramp_ua  = ib_ramp * 1e6
let final_mismatch_pct = abs(ib_ramp / ib_step - 1) * 100
print ib_gmr_final_ua ib_gmr_ramp_ua final_mismatch_pct

* Last time outside the 5% band, against the step run's final current. The
* step run counts from en, tsync ahead of pd_b, and the ramp run from the end
* of the ramp.
let band_a = abs(i(vsense_a) / ib_step - 1) gt 0.05
let band_b = abs(i(vsense_b) / ib_step - 1) gt 0.05
let last_a = vecmax(time * band_a)
let last_b = vecmax(time * band_b)
let settle_step_us = (last_a - t0 + tsync) * 1e6
let settle_ramp_us = (last_b - tramp) * 1e6
if settle_ramp_us < 0
  let settle_ramp_us = 0
end

* A core that never starts, or a ramp that lands elsewhere, scores the run length
if ib_gmr_final_ua < 5
  let settle_step_us = (t_end - t0 + tsync) * 1e6
  let settle_ramp_us = (t_end - tramp) * 1e6
end
if final_mismatch_pct > 1
  let settle_ramp_us = (t_end - tramp) * 1e6
end
print settle_step_us settle_ramp_us

let settle_us = settle_step_us
if settle_ramp_us > settle_step_us
  let settle_us = settle_ramp_us
end
print settle_us
.endc

.end
