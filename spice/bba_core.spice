* ==============================================================================
* bba_core.spice   Analog chain of the macro, controls as ports
* ==============================================================================

.include bba_filter.spice

.subckt bba_core vdd vss pd_b fs g24 g18 inp inn outp outn

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xbias     vdd vss pd_b fs ib_gmr ib_ota vcm_in vcm                bba_bias
xcoupling vdd vss pd_b fs inp inn gp gn vcm_in                    bba_coupling
xgmr      vdd vss pd_b g24 g18 gp gn xp xn ib_gmr cmfb cmfb       bba_gmr
xfilter   vdd vss pd_b xp xn outp outn ib_ota vcm                 bba_filter

* ------------------------------------------------------------------------------
* Wiring between blocks, estimated
* ------------------------------------------------------------------------------

cwire_ib_gmr ib_gmr vss 20f
cwire_ib_ota ib_ota vss 40f
cwire_vcm_in vcm_in vss 30f
cwire_vcm    vcm    vss 40f
cwire_xp     xp     vss 15f
cwire_xn     xn     vss 15f

.ends bba_core
