* ==============================================================================
* bba_sequencer_cosim.spice   Sequencer through d_cosim, kit buffers around it
* ==============================================================================

.subckt bba_sequencer vdd vss clk en gain1 gain0 pd_b fs g24 g18 ready

* Input buffers
xbuf_clk   clk   vss vss vdd vdd clk_i   sky130_fd_sc_hd__buf_2
xbuf_en    en    vss vss vdd vdd en_i    sky130_fd_sc_hd__buf_2
xbuf_gain0 gain0 vss vss vdd vdd gain0_i sky130_fd_sc_hd__buf_2
xbuf_gain1 gain1 vss vss vdd vdd gain1_i sky130_fd_sc_hd__buf_2

* Logic, din = {gain1, gain0, en, clk} and dout = {ready, g18, g24, fs, pd_b}
aadc   [clk_i en_i gain0_i gain1_i] [d_clk d_en d_gain0 d_gain1]          sequencer_adc
alogic [d_clk d_en d_gain0 d_gain1] [d_pd_b d_fs d_g24 d_g18 d_ready]     sequencer_logic
adac   [d_pd_b d_fs d_g24 d_g18 d_ready] [pd_b_i fs_i g24_i g18_i ready_i] sequencer_dac

* Output buffers
xbuf_pd_b  pd_b_i  vss vss vdd vdd pd_b  sky130_fd_sc_hd__buf_4
xbuf_fs    fs_i    vss vss vdd vdd fs    sky130_fd_sc_hd__buf_4
xbuf_g24   g24_i   vss vss vdd vdd g24   sky130_fd_sc_hd__buf_2
xbuf_g18   g18_i   vss vss vdd vdd g18   sky130_fd_sc_hd__buf_2
xbuf_ready ready_i vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

.model sequencer_adc   adc_bridge (in_low=0.79 in_high=0.81 rise_delay=1p fall_delay=1p)
.model sequencer_dac   dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model sequencer_logic d_cosim (simulation="$ROOT/build/sequencer/bba_sequencer_cosim.so")

.ends bba_sequencer
