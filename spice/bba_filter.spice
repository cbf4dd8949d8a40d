* ==============================================================================
* bba_filter.spice   Output low-pass filter around the OTA
* ==============================================================================

.subckt bba_filter vdd vss pd_b xp xn outp outn ib_ota vcm
xota vdd vss pd_b sp sn ota_p ota_n ib_ota vcm cmfb cmfb bba_ota
xrc  xp xn sp sn ota_p ota_n outp outn vss bba_filter_rc
.ends bba_filter
