model blocks: static transfer of the gm-R stage into the filter, one gain code
* ==============================================================================
* cubic.sp   Slow differential ramp through gm-R and filter
* ==============================================================================

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bba_filter.spice

* Ramp peak at each gate about vcm_in, 1:2:4 with the 6 dB steps of the codes,
* so that every code reaches about 2.5 times full-scale output. The margin lets
* a chain that has lost 4 dB of gain still reach the 1.2 times that the fit
* needs. An unknown code gets no ramp, which the fit refuses.
.param code = @CODE@
.param ramp = {code == 30 ? 18m : code == 24 ? 36m : code == 18 ? 72m : 0}

vsupply vdd    0 {vdd}
vcode24 code24 0 {code == 24 ? vdd : 0}
vcode18 code18 0 {code == 18 ? vdd : 0}
rpd_b   pd_b   vdd    50
rfs     fs     0      50
rg24    g24    code24 50
rg18    g18    code18 50

* ------------------------------------------------------------------------------
* Bias, gm-R stage and filter as in bba_core, gates driven about vcm_in
* ------------------------------------------------------------------------------

xbias   vdd 0 pd_b fs ib_gmr ib_ota vcm_in vcm            bba_bias
xgmr    vdd 0 pd_b g24 g18 gp gn xp xn ib_gmr cmfb cmfb   bba_gmr
xfilter vdd 0 pd_b xp xn outp outn ib_ota vcm             bba_filter
cadc_p  outp 0 2p
cadc_n  outn 0 2p

* The coupling network passes no DC, so the gates are driven in its place, by
* a ramp slow enough against the filter to give the static transfer. A .dc
* sweep lost its operating point at every step at ss_cold.
vgate_p gp vcm_in pwl(0 {-ramp} 0.5u {-ramp} 8.5u {ramp})
egate_n gn vcm_in vcm_in gp 1

.control
set num_threads=1
optran 1 1 1 100n 200u 0
tran 20n 8.5u 0.5u 20n
let input  = v(gp) - v(gn)
let output = v(outp) - v(outn)
wrdata cubic_curve_@CODE@.txt input output
.endc

.end
