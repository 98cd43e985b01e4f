* supply: the resonator bench with each block group on its own supply, and vref held on request
.param code=115
.param tstop=16u
.param window=4u
.csparam tstop={tstop}
.csparam window={window}

* supply of each block group, and vref's held level (0 leaves vref to the bias block)
.param vdd_vdba={vdd}
.param vdd_squarer={vdd}
.param vdd_bias={vdd}
.param vdd_agc={vdd}
.param vdd_comparator={vdd}
.param vref_hold=0

vvdba avdd_vdba 0 {vdd_vdba}
vsquarer avdd_squarer 0 {vdd_squarer}
vbias avdd_bias 0 {vdd_bias}
vagc avdd_agc 0 {vdd_agc}
vcomparator avdd_comparator 0 {vdd_comparator}

* pd released at 0.2 us through 1 kohm, and the chip's bias sinks starting with it
* The sinks are ground-referred, as on the chip, so no group's supply reaches them.
vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
rpd pd_src pd 1k
iref_a 0 nref_a pwl(0 0 0.2u 0 0.3u 10u)
xmref_a nref_a nref_a 0 0 sg13_hv_nmos w=4u l=4u
xmout_a ia nref_a 0 0 sg13_hv_nmos w=4u l=4u
iref_r 0 nref_r pwl(0 0 0.2u 0 0.3u 5u)
xmref_r nref_r nref_r 0 0 sg13_hv_nmos w=4u l=4u
xmout_r iref nref_r 0 0 sg13_hv_nmos w=4u l=4u

* trim code at the DAC's supply level, as the up-shifters give it
vb0 b0 0 {vdd_squarer*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd_squarer*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd_squarer*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd_squarer*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd_squarer*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd_squarer*(floor(code/32)-2*floor(code/64))}
vb6 b6 0 {vdd_squarer*(floor(code/64)-2*floor(code/128))}
vb7 b7 0 {vdd_squarer*(floor(code/128)-2*floor(code/256))}

* bias chain
* The bias block's constant sinks copy I_A from the squarer's gate, which sits a V_SG below the squarer's
* supply. The gate is moved by the difference of the two supplies so that the copy keeps its current
* when only one of them moves. With equal supplies the source is a short.
xdac iref b0 b1 b2 b3 b4 b5 b6 b7 ib iref_r pd avdd_squarer 0 dac
xsq ib ia itail_i itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd avdd_squarer 0 squarer
vgate ia_gate_bias ia_gate {vdd_bias-vdd_squarer}
xbias ia_gate_bias iref_rep vref ibc_i ibc_q ibagc pd avdd_bias 0 bias

* vref held from the release on
* 1 ohm against the divider's 90 kohm holds it within 20 uV. Unheld, the path is 1e15 ohm to vss.
vhold vref_held 0 pwl(0 0 0.2u 0 0.3u {vref_hold})
rhold vref_held vref {vref_hold > 0 ? 1 : 1e15}

* resonator, with each reference gate on its own filtered copy of vref
xrvi vref vref_i 0 rhigh w=0.5u l=40u b=0
xcvi vref_i 0 cap_cmim w=28u l=28u
xrvq vref vref_q 0 rhigh w=0.5u l=40u b=0
xcvq vref_q 0 cap_cmim w=28u l=28u
xvi vref_i w2 z1 w1 itail_i ibf_i pd avdd_vdba 0 vdba
xvq w1 vref_q z2 w2 itail_q ibf_q pd avdd_vdba 0 vdba

* amplitude loop
xrvdi vref vref_di 0 rhigh w=0.5u l=40u b=0
xcvdi vref_di 0 cap_cmim w=28u l=28u
xrvdq vref vref_dq 0 rhigh w=0.5u l=40u b=0
xcvdq vref_dq 0 cap_cmim w=28u l=28u
xrva vref vref_a 0 rhigh w=0.5u l=40u b=0
xcva vref_a 0 cap_cmim w=28u l=28u
xdi w1 vref_di vctrl z1 idamp_i pd avdd_agc 0 damp
xdq w2 vref_dq vctrl z2 idamp_q pd avdd_agc 0 damp
xagc w1 w2 vref_a ibagc iref_r vctrl pd avdd_agc 0 agc

* comparators on w with their low-pass copies, loaded as by the down-shifters
xrlp1 w1 wlp1 0 rhigh w=0.5u l=100u b=0
xclp1 wlp1 0 cap_cmim w=40u l=40u
xrlp2 w2 wlp2 0 rhigh w=0.5u l=100u b=0
xclp2 wlp2 0 cap_cmim w=40u l=40u
xci w1 wlp1 c0 c0b ibc_i pd avdd_comparator 0 comparator
xcq w2 wlp2 c1 c1b ibc_q pd avdd_comparator 0 comparator
cc0 c0 0 10f
cc0b c0b 0 10f
cc1 c1 0 10f
cc1b c1b 0 10f

* wire estimates of the top level
cw_w1 w1 0 0.3p
cw_w2 w2 0 0.3p
cw_vref vref 0 0.2p
cw_vctrl vctrl 0 0.1p

* tolerance as in the resonator bench
.option method=gear reltol=1e-3
.control
set num_threads=1
save w1 w2 vref vctrl vvdba#branch vsquarer#branch vbias#branch vagc#branch vcomparator#branch
tran 2n $&tstop 0 2n

* frequency and amplitude as in the resonator bench
let start = tstop - window
set start_v = "$&start"
meas tran t_a when v(w1)=v(vref) rise=1 td=$start_v
meas tran t_next when v(w1)=v(vref) rise=2 td=$start_v
let cycles = floor((tstop - t_a) / (t_next - t_a) - 0.5)
let rise_last = cycles + 1
set last_v = "$&rise_last"
meas tran t_b when v(w1)=v(vref) rise=$last_v td=$start_v
let f_osc_mhz = cycles / (t_b - t_a) / 1e6
meas tran w_max max v(w1) from=$&t_a to=$&t_b
meas tran w_min min v(w1) from=$&t_a to=$&t_b
meas tran vctrl_v avg v(vctrl) from=$&t_a to=$&t_b
let amp_mv = (w_max - w_min) / 2 * 1e3

* vref's level and the groups' supply current over the same cycles
meas tran vref_v avg v(vref) from=$&t_a to=$&t_b
meas tran i_vdba avg i(vvdba) from=$&t_a to=$&t_b
meas tran i_squarer avg i(vsquarer) from=$&t_a to=$&t_b
meas tran i_bias avg i(vbias) from=$&t_a to=$&t_b
meas tran i_agc avg i(vagc) from=$&t_a to=$&t_b
meas tran i_comparator avg i(vcomparator) from=$&t_a to=$&t_b
let avdd_ua = -(i_vdba + i_squarer + i_bias + i_agc + i_comparator) * 1e6
print cycles f_osc_mhz amp_mv vctrl_v vref_v avdd_ua
.endc
.end
