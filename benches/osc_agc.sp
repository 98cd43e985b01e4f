osc_agc bench: two VDBAs with both damping blocks and the agc, from pd release

* Ideal tail, follower and bias currents stand in for the squarer and bias block here.

Vdd avdd 0 {vdd}
Vpd pdi 0 pulse({vdd} 0 1u 10n 10n 1 2)
Rpd pdi pd 1k
Vr vri 0 1.7
Rr vri vref 1k

* bias sinks, started with the release
Iti itail_i 0 pwl(0 0 1u 0 1.5u 23u)
Itq itail_q 0 pwl(0 0 1u 0 1.5u 23u)
Ifi ibf_i 0 pwl(0 0 1u 0 1.5u 23u)
Ifq ibf_q 0 pwl(0 0 1u 0 1.5u 23u)
Idi idamp_i 0 pwl(0 0 1u 0 1.5u 2.9u)
Idq idamp_q 0 pwl(0 0 1u 0 1.5u 2.9u)
Iag ibagc 0 pwl(0 0 1u 0 1.5u 10u)

* resonator
xvi vref w2 z1 w1 itail_i ibf_i pd avdd 0 vdba
xvq w1 vref z2 w2 itail_q ibf_q pd avdd 0 vdba
xdi w1 vref vctrl z1 idamp_i pd avdd 0 damp
xdq w2 vref vctrl z2 idamp_q pd avdd 0 damp
xagc w1 w2 vref ibagc vctrl pd avdd 0 agc

* w wire estimates, comparator input and low-pass not included
Cw_w1 w1 0 0.3p
Cw_w2 w2 0 0.3p

.control
set num_threads=1
tran 2n 41u 0 2n
meas tran w1max max v(w1) from=39u to=41u
meas tran w1min min v(w1) from=39u to=41u
meas tran w2max max v(w2) from=39u to=41u
meas tran w2min min v(w2) from=39u to=41u
meas tran vctrl_v avg v(vctrl) from=39u to=41u
meas tran vcmax max v(vctrl) from=39u to=41u
meas tran vcmin min v(vctrl) from=39u to=41u
meas tran vcpeak max v(vctrl) from=1u to=41u
meas tran t1 when v(w1)=v(vref) rise=60
meas tran t2 when v(w1)=v(vref) rise=70
let amp_mv = (w1max - w1min) / 2 * 1e3
let amp_q_mv = (w2max - w2min) / 2 * 1e3
let ripple_mv = (vcmax - vcmin) * 1e3
let freq_mhz = 10 / (t2 - t1) / 1e6
print amp_mv amp_q_mv vctrl_v ripple_mv freq_mhz
meas tran a20max max v(w1) from=19u to=21u
meas tran a20min min v(w1) from=19u to=21u
meas tran a30max max v(w1) from=29u to=31u
meas tran a30min min v(w1) from=29u to=31u
let amp_20us_mv = (a20max - a20min) / 2 * 1e3
let amp_30us_mv = (a30max - a30min) / 2 * 1e3
print amp_20us_mv amp_30us_mv
wrdata osc_agc.txt v(w1) v(w2) v(vctrl)
.endc

.end
