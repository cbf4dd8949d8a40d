* ==============================================================================
* bba_sequencer_cosim.spice   Sequencer through d_cosim, kit buffers around it
* ==============================================================================

.subckt bba_sequencer vdd vss clk en gain1 gain0 pd_b fs g24 g18 ready

* Input buffers
xbuf_clk   clk   vss vss vdd vdd clk_i   sky130_fd_sc_hd__buf_2
xbuf_en    en    vss vss vdd vdd en_i    sky130_fd_sc_hd__buf_2
xbuf_gain0 gain0 vss vss vdd vdd gain0_i sky130_fd_sc_hd__buf_2
xbuf_gain1 gain1 vss vss vdd vdd gain1_i sky130_fd_sc_hd__buf_2

* Logic, vectors listed from the most significant bit
aadc   [gain1_i gain0_i en_i clk_i] [d_gain1 d_gain0 d_en d_clk]          sequencer_adc
alogic [d_gain1 d_gain0 d_en d_clk] [d_ready d_g18 d_g24 d_fs d_pd_b]     sequencer_logic
adac   [d_ready d_g18 d_g24 d_fs d_pd_b] [ready_i g18_i g24_i fs_i pd_b_i] sequencer_dac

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
