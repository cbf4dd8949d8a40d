bosbeatamp loops: loop gain and phase margin of the feedback loops
* ==============================================================================
* loops.sp   Tian-probe stability of the feedback loops
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------

vsupply  vdd      0       {vdd}
vpower   pd_src   0       {vdd}
rpower   pd_src   pd_b    100

* ------------------------------------------------------------------------------
* Filter and OTA common-mode loops
* ------------------------------------------------------------------------------

* bias fixture and reference
iota     vdd      ib_ota  10u
vref     vcm_src  0       0.9
rref     vcm_src  vcm     10k

* gm-R output resistance at the filter inputs
vmid     x_src    0       0.9
rxp      x_src    xp      5k
rxn      x_src    xn      5k

xota     vdd 0 pd_b sp sn drive_p drive_n ib_ota vcm cm_o cm_i bba_ota
xrc      xp xn sp sn ota_p ota_n outp outn 0 bba_filter_rc

* ADC as it tracks, 2 pF behind its switch; the second pass cuts it off
radcp    outp     adcp    100
radcn    outn     adcn    100
cadcp    adcp     0       2p
cadcn    adcn     0       2p

* Tian probes: series source from driver to load, current into the driver
vfp      ota_p    drive_p dc 0 ac 0
vfn      ota_n    drive_n dc 0 ac 0
ifp      0        drive_p dc 0 ac 0
ifn      0        drive_n dc 0 ac 0
vcp      cm_i     cm_o    dc 0 ac 0
icp      0        cm_o    dc 0 ac 0

* ------------------------------------------------------------------------------
* gm-R common-mode loop
* ------------------------------------------------------------------------------

rg24     g24      0        100
rg18     g18      0        100
ibias    vdd      ib_gmr   25u

* gate common mode as set by the coupling network
vgate    gate_src 0        1.0
rgp      gate_src gp       100k
rgn      gate_src gn       100k

xgmr     vdd 0 pd_b g24 g18 gp gn gxp gxn ib_gmr gcm_o gcm_i bba_gmr

* R1 = 20 kohm to the filter node, which sits at 0.9 V through 13.3 kohm
vgmid    gmid     0        0.9
xr1p     gxp      gfp      0  sky130_fd_pr__res_high_po W=1.41 L=86.8
xr2p     gfp      gmid     0  sky130_fd_pr__res_high_po W=1.41 L=57.7
xcfp     gfp      0           sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25 MF=1
xr1n     gxn      gfn      0  sky130_fd_pr__res_high_po W=1.41 L=86.8
xr2n     gfn      gmid     0  sky130_fd_pr__res_high_po W=1.41 L=57.7
xcfn     gfn      0           sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25 MF=1

* Tian probe between the CMFB output and the load gates
vgcp     gcm_i    gcm_o    dc 0 ac 0
igcp     0        gcm_o    dc 0 ac 0

.control
set num_threads=1
op

* ------------------------------------------------------------------------------
* Each loop with the ADC tracking, then with it cut off
* ------------------------------------------------------------------------------

foreach pass 0 1
  if $pass eq 1
    alter radcp = 1e12
    alter radcn = 1e12
    op
  end

  * Filter loop

  * both probes driven in antiphase
  alter @vfp[acmag] = 1
  alter @vfn[acmag] = -1
  ac dec 40 100 10g
  set filter_voltage = $curplot
  alter @vfp[acmag] = 0
  alter @vfn[acmag] = 0
  alter @ifp[acmag] = 1
  alter @ifn[acmag] = -1
  ac dec 40 100 10g
  alter @ifp[acmag] = 0
  alter @ifn[acmag] = 0

  * T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv_filter = -({$filter_voltage}.v(drive_p) - {$filter_voltage}.v(drive_n)) / ({$filter_voltage}.v(ota_p) - {$filter_voltage}.v(ota_n))
  let i_filter  = i(vfp) - i(vfn)
  let ti_filter = -(2 + i_filter) / i_filter
  let t_filter  = (tv_filter*ti_filter - 1) / (tv_filter + ti_filter + 2)

  * a loop that never crosses 0 dB fails its measure
  let db_filter    = db(t_filter)
  let phase_filter = 180/pi*cph(t_filter)
  meas ac ugf_filter       when db_filter=0 fall=1
  meas ac phase_ugf_filter find phase_filter at=ugf_filter

  * positive feedback at low frequency starts near 180 degrees
  let pm_filter  = 180 + phase_ugf_filter - 360*(phase_filter[0] gt 90)

  if $pass eq 0
    let pm_filter_deg  = pm_filter
    let ugf_filter_mhz = ugf_filter/1e6
    print pm_filter_deg ugf_filter_mhz
  else
    let pm_filter_unloaded_deg  = pm_filter
    let ugf_filter_unloaded_mhz = ugf_filter/1e6
    print pm_filter_unloaded_deg ugf_filter_unloaded_mhz
  end

  * OTA common-mode loop

  alter @vcp[acmag] = 1
  ac dec 40 100 10g
  set cmfb_voltage = $curplot
  alter @vcp[acmag] = 0
  alter @icp[acmag] = 1
  ac dec 40 100 10g
  alter @icp[acmag] = 0

  let tv_cmfb = -{$cmfb_voltage}.v(cm_o) / {$cmfb_voltage}.v(cm_i)
  let ti_cmfb = -(1 + i(vcp)) / i(vcp)
  let t_cmfb  = (tv_cmfb*ti_cmfb - 1) / (tv_cmfb + ti_cmfb + 2)

  let db_cmfb    = db(t_cmfb)
  let phase_cmfb = 180/pi*cph(t_cmfb)
  meas ac ugf_cmfb       when db_cmfb=0 fall=1
  meas ac phase_ugf_cmfb find phase_cmfb at=ugf_cmfb

  let pm_cmfb  = 180 + phase_ugf_cmfb - 360*(phase_cmfb[0] gt 90)

  * the RG corner of the class-AB sinks shows here as a pole-zero doublet
  meas ac cmfb_100khz_db find db_cmfb at=100k
  meas ac cmfb_3mhz_db   find db_cmfb at=3meg
  if $pass eq 0
    wrdata loops_cmfb.txt db_cmfb phase_cmfb
    print cmfb_100khz_db cmfb_3mhz_db
    let pm_ota_cmfb_deg  = pm_cmfb
    let ugf_ota_cmfb_mhz = ugf_cmfb/1e6
    print pm_ota_cmfb_deg ugf_ota_cmfb_mhz
  else
    let pm_ota_cmfb_unloaded_deg  = pm_cmfb
    let ugf_ota_cmfb_unloaded_mhz = ugf_cmfb/1e6
    print pm_ota_cmfb_unloaded_deg ugf_ota_cmfb_unloaded_mhz
  end

  * gm-R common-mode loop, which the ADC does not reach in this bench

  alter @vgcp[acmag] = 1
  ac dec 40 100 10g
  set gmr_voltage = $curplot
  alter @vgcp[acmag] = 0
  alter @igcp[acmag] = 1
  ac dec 40 100 10g
  alter @igcp[acmag] = 0

  let tv_gmr = -{$gmr_voltage}.v(gcm_o) / {$gmr_voltage}.v(gcm_i)
  let ti_gmr = -(1 + i(vgcp)) / i(vgcp)
  let t_gmr  = (tv_gmr*ti_gmr - 1) / (tv_gmr + ti_gmr + 2)

  let db_gmr    = db(t_gmr)
  let phase_gmr = 180/pi*cph(t_gmr)
  meas ac ugf_gmr       when db_gmr=0 fall=1
  meas ac phase_ugf_gmr find phase_gmr at=ugf_gmr

  let pm_gmr  = 180 + phase_ugf_gmr - 360*(phase_gmr[0] gt 90)

  if $pass eq 0
    let pm_gmr_cmfb_deg  = pm_gmr
    let ugf_gmr_cmfb_mhz = ugf_gmr/1e6
    print pm_gmr_cmfb_deg ugf_gmr_cmfb_mhz
  else
    let pm_gmr_cmfb_unloaded_deg  = pm_gmr
    let ugf_gmr_cmfb_unloaded_mhz = ugf_gmr/1e6
    print pm_gmr_cmfb_unloaded_deg ugf_gmr_cmfb_unloaded_mhz
  end

end
.endc

.end
