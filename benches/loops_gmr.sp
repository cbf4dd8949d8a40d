bosbeatamp loops_gmr: common-mode loop of the gm-R stage
* ==============================================================================
* loops_gmr.sp   Tian-probe stability of the gm-R CMFB loop
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, controls and bias fixture
* ------------------------------------------------------------------------------

vsupply  vdd      0        {vdd}
vpower   pd_src   0        {vdd}
rpower   pd_src   pd_b     100
rg24     g24      0        100
rg18     g18      0        100

ibias    vdd      ib_gmr   25u
vref     vcm_src  0        0.9
rref     vcm_src  vcm      10k

* gate common mode as set by the coupling network
vgate    gate_src 0        1.0
rgp      gate_src gp       100k
rgn      gate_src gn       100k

* ------------------------------------------------------------------------------
* Stage and filter input load
* ------------------------------------------------------------------------------

xgmr     vdd 0 pd_b g24 g18 gp gn xp xn ib_gmr vcm cm_o cm_i bba_gmr

* R1 = 20 kohm to the filter node, which sits at 0.9 V through 13.3 kohm
vmid     mid      0        0.9
xr1p     xp       fp       0  sky130_fd_pr__res_high_po W=1.41 L=86.8
xr2p     fp       mid      0  sky130_fd_pr__res_high_po W=1.41 L=57.7
xcfp     fp       0           sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25 MF=1
xr1n     xn       fn       0  sky130_fd_pr__res_high_po W=1.41 L=86.8
xr2n     fn       mid      0  sky130_fd_pr__res_high_po W=1.41 L=57.7
xcfn     fn       0           sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25 MF=1

* Tian probe: series source from the CMFB output to the load gates, current into the output
vcp      cm_i     cm_o     dc 0 ac 0
icp      0        cm_o     dc 0 ac 0

.control
set num_threads=1
op

alter @vcp[acmag] = 1
ac dec 40 100 10g
alter @vcp[acmag] = 0
alter @icp[acmag] = 1
ac dec 40 100 10g

* loop gain from the two injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_cmfb = -ac1.v(cm_o) / ac1.v(cm_i)
let ti_cmfb = -(1 + ac2.i(vcp)) / ac2.i(vcp)
let t_cmfb  = (tv_cmfb*ti_cmfb - 1) / (tv_cmfb + ti_cmfb + 2)

* margin, a loop that never crosses 0 dB fails its measure
let db_cmfb = db(t_cmfb)
let ph_cmfb = 180/pi*cph(t_cmfb)
meas ac ugf_cmfb   when db_cmfb=0 fall=1
meas ac phase_cmfb find ph_cmfb at=ugf_cmfb

let pm_gmr_cmfb_deg  = 180 + phase_cmfb - 360*(ph_cmfb[0] gt 90)
let ugf_gmr_cmfb_mhz = ugf_cmfb/1e6
print pm_gmr_cmfb_deg ugf_gmr_cmfb_mhz
.endc

.end
