* ==============================================================================
* bba_sequencer_gate.spice   Synthesised sequencer on kit cells
* ==============================================================================

.include $ROOT/build/sequencer/bba_sequencer_logic.spice

.subckt bba_sequencer vdd vss clk en gain1 gain0 pd_b fs g24 g18 ready

* Input buffers
xbuf_clk   clk   vss vss vdd vdd clk_i   sky130_fd_sc_hd__buf_2
xbuf_en    en    vss vss vdd vdd en_i    sky130_fd_sc_hd__buf_2
xbuf_gain0 gain0 vss vss vdd vdd gain0_i sky130_fd_sc_hd__buf_2
xbuf_gain1 gain1 vss vss vdd vdd gain1_i sky130_fd_sc_hd__buf_2

xlogic vdd vss clk_i en_i gain0_i gain1_i pd_b_i fs_i g24_i g18_i ready_i bba_sequencer_logic

* Output buffers
xbuf_pd_b  pd_b_i  vss vss vdd vdd pd_b  sky130_fd_sc_hd__buf_4
xbuf_fs    fs_i    vss vss vdd vdd fs    sky130_fd_sc_hd__buf_4
xbuf_g24   g24_i   vss vss vdd vdd g24   sky130_fd_sc_hd__buf_2
xbuf_g18   g18_i   vss vss vdd vdd g18   sky130_fd_sc_hd__buf_2
xbuf_ready ready_i vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

.ends bba_sequencer
