* ==============================================================================
* bosbeatamp.spice   Beat-frequency amplifier macro
* ==============================================================================

* The sequencer comes from one of its two views, which the testbench includes.
.include bba_core.spice

.subckt bosbeatamp vdd vss clk en gain1 gain0 inp inn outp outn ready

xsequencer vdd vss clk en gain1 gain0 pd_b fs g24 g18 ready bba_sequencer
xcore      vdd vss pd_b fs g24 g18 inp inn outp outn        bba_core

* Control wiring, estimated
cwire_pd_b pd_b vss 30f
cwire_fs   fs   vss 30f
cwire_g24  g24  vss 20f
cwire_g18  g18  vss 20f

.ends bosbeatamp
