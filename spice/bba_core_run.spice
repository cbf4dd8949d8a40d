* ==============================================================================
* bba_core_run.spice   Core held in its run state by tie cells
* ==============================================================================

* Operating-point benches start from .op, where the sequencer has seen no
* clock edge, so these hold pd_b high and fs low through the same kit buffers.
.include bba_core.spice

* ------------------------------------------------------------------------------
* 30 dB code
* ------------------------------------------------------------------------------

.subckt bba_core_run30 vdd vss inp inn outp outn pd_b fs
xtie       vss vss vdd vdd high low sky130_fd_sc_hd__conb_1
xbuf_pd_b  high vss vss vdd vdd pd_b sky130_fd_sc_hd__buf_4
xbuf_fs    low  vss vss vdd vdd fs   sky130_fd_sc_hd__buf_4
xbuf_g24   low  vss vss vdd vdd g24  sky130_fd_sc_hd__buf_2
xbuf_g18   low  vss vss vdd vdd g18  sky130_fd_sc_hd__buf_2
xcore      vdd vss pd_b fs g24 g18 inp inn outp outn bba_core
.ends bba_core_run30

* ------------------------------------------------------------------------------
* 24 dB code
* ------------------------------------------------------------------------------

.subckt bba_core_run24 vdd vss inp inn outp outn pd_b fs
xtie       vss vss vdd vdd high low sky130_fd_sc_hd__conb_1
xbuf_pd_b  high vss vss vdd vdd pd_b sky130_fd_sc_hd__buf_4
xbuf_fs    low  vss vss vdd vdd fs   sky130_fd_sc_hd__buf_4
xbuf_g24   high vss vss vdd vdd g24  sky130_fd_sc_hd__buf_2
xbuf_g18   low  vss vss vdd vdd g18  sky130_fd_sc_hd__buf_2
xcore      vdd vss pd_b fs g24 g18 inp inn outp outn bba_core
.ends bba_core_run24

* ------------------------------------------------------------------------------
* 18 dB code
* ------------------------------------------------------------------------------

.subckt bba_core_run18 vdd vss inp inn outp outn pd_b fs
xtie       vss vss vdd vdd high low sky130_fd_sc_hd__conb_1
xbuf_pd_b  high vss vss vdd vdd pd_b sky130_fd_sc_hd__buf_4
xbuf_fs    low  vss vss vdd vdd fs   sky130_fd_sc_hd__buf_4
xbuf_g24   low  vss vss vdd vdd g24  sky130_fd_sc_hd__buf_2
xbuf_g18   high vss vss vdd vdd g18  sky130_fd_sc_hd__buf_2
xcore      vdd vss pd_b fs g24 g18 inp inn outp outn bba_core
.ends bba_core_run18

* ------------------------------------------------------------------------------
* Code from the gain pins
* ------------------------------------------------------------------------------

.subckt bba_core_run_code vdd vss inp inn outp outn pd_b fs code24 code18
xtie       vss vss vdd vdd high low sky130_fd_sc_hd__conb_1
xbuf_pd_b  high   vss vss vdd vdd pd_b sky130_fd_sc_hd__buf_4
xbuf_fs    low    vss vss vdd vdd fs   sky130_fd_sc_hd__buf_4
xbuf_g24   code24 vss vss vdd vdd g24  sky130_fd_sc_hd__buf_2
xbuf_g18   code18 vss vss vdd vdd g18  sky130_fd_sc_hd__buf_2
xcore      vdd vss pd_b fs g24 g18 inp inn outp outn bba_core
.ends bba_core_run_code
