* sequencer: RTL in Icarus through d_cosim

.subckt sequencer ph_raw0 ph_raw1 ph_raw2 ph_raw3 pd ph0 ph1 ph2 ph3 clk_good dvdd vss

* input thresholds
* Both thresholds sit at dvdd/2 so that a slow edge never reaches the RTL as an unknown.
ainput [ph_raw3 ph_raw2 ph_raw1 ph_raw0 pd] [d_raw3 d_raw2 d_raw1 d_raw0 d_pd] sequencer_adc
.model sequencer_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1n fall_delay=1n

* RTL
alogic [d_raw3 d_raw2 d_raw1 d_raw0 d_pd] [d_ph3 d_ph2 d_ph1 d_ph0 d_good] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* output drivers
aoutput [d_ph3 d_ph2 d_ph1 d_ph0 d_good] [ph3 ph2 ph1 ph0 clk_good] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n

.ends
