Sequencer cosimulation: wake-up count and clock gating at 2 MHz

.include $ROOT/circuits/sequencer_cosim.sp

* supplies
vdvdd dvdd 0 {dvdd}
vvss vss 0 0

* four phases at 2 MHz through 1 kohm with 2 ns edges
* The phases lag by 100 ns so that no ph_raw0 edge coincides with the pd release.
vraw0 src0 0 pulse(0 {dvdd} 100n 2n 2n 248n 500n)
vraw1 src1 0 pulse(0 {dvdd} 225n 2n 2n 248n 500n)
vraw2 src2 0 pulse(0 {dvdd} 350n 2n 2n 248n 500n)
vraw3 src3 0 pulse(0 {dvdd} 475n 2n 2n 248n 500n)
rraw0 src0 ph_raw0 1k
rraw1 src1 ph_raw1 1k
rraw2 src2 ph_raw2 1k
rraw3 src3 ph_raw3 1k

* power-down raised at 2 ns, as from a power-on reset, and released at 1 us
vpd srcpd 0 pwl(0 0 2n {dvdd} 1u {dvdd} 1.002u 0)
rpd srcpd pd 1k

* input pins of standard cells and an output load of a few gates
craw0 ph_raw0 0 5f
craw1 ph_raw1 0 5f
craw2 ph_raw2 0 5f
craw3 ph_raw3 0 5f
cpd pd 0 5f
cph0 ph0 0 20f
cph1 ph1 0 20f
cph2 ph2 0 20f
cph3 ph3 0 20f
cgood clk_good 0 20f

xdut ph_raw0 ph_raw1 ph_raw2 ph_raw3 pd ph0 ph1 ph2 ph3 clk_good dvdd vss sequencer

.control
set num_threads=1
save dvdd pd ph0 ph1 ph2 ph3 clk_good
tran 0.5n 30u 0 1n
let half = 0.5 * v(dvdd)[0]
meas tran t_pd_fall when v(pd)=$&half fall=1
meas tran t_good when v(clk_good)=$&half rise=1
meas tran width0 trig v(ph0) val=$&half rise=1 targ v(ph0) val=$&half fall=1
meas tran width1 trig v(ph1) val=$&half rise=1 targ v(ph1) val=$&half fall=1
meas tran width2 trig v(ph2) val=$&half rise=1 targ v(ph2) val=$&half fall=1
meas tran width3 trig v(ph3) val=$&half rise=1 targ v(ph3) val=$&half fall=1
let t_good_us = (t_good - t_pd_fall) * 1e6
let ph0_first_width_ns = width0 * 1e9
let ph1_first_width_ns = width1 * 1e9
let ph2_first_width_ns = width2 * 1e9
let ph3_first_width_ns = width3 * 1e9
print t_good_us
print ph0_first_width_ns ph1_first_width_ns ph2_first_width_ns ph3_first_width_ns

* pulses after clk_good
* We count rising crossings on a 1 ns grid. With the gates closed before clk_good,
* every rising edge of the run comes after it.
set threshold = $&half
linearize ph0 ph1 ph2 ph3 clk_good
let n = length(ph0) - 1
let high0 = ph0 gt $threshold
let high1 = ph1 gt $threshold
let high2 = ph2 gt $threshold
let high3 = ph3 gt $threshold
let pulses_ph0 = n * mean(high0[1,n] gt high0[0,n-1])
let pulses_ph1 = n * mean(high1[1,n] gt high1[0,n-1])
let pulses_ph2 = n * mean(high2[1,n] gt high2[0,n-1])
let pulses_ph3 = n * mean(high3[1,n] gt high3[0,n-1])
print pulses_ph0 pulses_ph1 pulses_ph2 pulses_ph3
.endc

.end
