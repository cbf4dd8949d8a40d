model blocks: static transfer of the gm-R stage into the filter, 30 dB code
* ==============================================================================
* cubic.sp   Differential DC sweep of gm-R and filter for the cubic term
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bba_filter.spice

vsupply vdd    0 {vdd}
rpd_b   pd_b   vdd  50
rfs     fs     0    50
rg24    g24    0    50
rg18    g18    0    50

* ------------------------------------------------------------------------------
* Bias, gm-R stage and filter as in bba_core, gates driven about vcm_in
* ------------------------------------------------------------------------------

xbias   vdd 0 pd_b fs ib_gmr ib_ota vcm_in vcm            bba_bias
xgmr    vdd 0 pd_b g24 g18 gp gn xp xn ib_gmr cmfb cmfb   bba_gmr
xfilter vdd 0 pd_b xp xn outp outn ib_ota vcm             bba_filter
cadc_p  outp 0 2p
cadc_n  outn 0 2p

* the coupling network passes no DC, so the gates are driven in its place
vgate_p gp vcm_in dc 0
egate_n gn vcm_in vcm_in gp 1

.control
set num_threads=1
optran 1 1 1 100n 200u 0
dc vgate_p -12m 12m 0.25m
let input  = 2*v(gp, vcm_in)
let output = v(outp) - v(outn)
wrdata cubic_curve.txt input output
.endc

.end
