* sequencer: RTL in Icarus through d_cosim, gating ANDs as XSPICE gates

.subckt sequencer ph_raw0 ph_raw1 ph_raw2 ph_raw3 pd ph0 ph1 ph2 ph3 clk_good dvdd vss

* input thresholds
* Both thresholds sit at dvdd/2 so that a slow edge never reaches the RTL as an unknown.
ainput [ph_raw3 ph_raw2 ph_raw1 ph_raw0 pd] [d_raw3 d_raw2 d_raw1 d_raw0 d_pd] sequencer_adc
.model sequencer_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1n fall_delay=1n

* RTL of sequencer_control: the counter and the gate latches
* d_cosim can't take back what it passed to Icarus in a time step that ngspice then rejects, and an
* output event of such a step is lost. The gate enables change once per wake-up, so only the ANDs,
* which switch on every edge, run as XSPICE gates, which do take back a rejected step.
alogic [d_raw3 d_raw2 d_raw1 d_raw0 d_pd] [d_en3 d_en2 d_en1 d_en0 d_good] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* the gating ANDs of the sequencer module, with a standard cell's delay
aand0 [d_raw0 d_en0] d_ph0 sequencer_and
aand1 [d_raw1 d_en1] d_ph1 sequencer_and
aand2 [d_raw2 d_en2] d_ph2 sequencer_and
aand3 [d_raw3 d_en3] d_ph3 sequencer_and
.model sequencer_and d_and rise_delay=0.1n fall_delay=0.1n

* output drivers
aoutput [d_ph3 d_ph2 d_ph1 d_ph0 d_good] [ph3 ph2 ph1 ph0 clk_good] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n

.ends
