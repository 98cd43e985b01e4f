* jitter_noise: current noise into each z and w and the comparators' input noise, at the resonator's operating point
.param code=115
.param vctrl_set=1.21
.param z_start=1.0
.param w_start=1.65

vavdd avdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k

* the chip's bias sinks, settled
iref_a 0 nref_a 10u
xmref_a nref_a nref_a 0 0 sg13_hv_nmos w=4u l=4u
xmout_a ia nref_a 0 0 sg13_hv_nmos w=4u l=4u
iref_r 0 nref_r 5u
xmref_r nref_r nref_r 0 0 sg13_hv_nmos w=4u l=4u
xmout_r iref nref_r 0 0 sg13_hv_nmos w=4u l=4u

* trim code at avdd level
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vb7 b7 0 {vdd*(floor(code/128)-2*floor(code/256))}

* bias chain
xdac iref b0 b1 b2 b3 b4 b5 b6 b7 ib iref_r pd avdd 0 dac
xsq ib ia itail_i itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd avdd 0 squarer
xbias ia_gate iref_rep vref ibc_i ibc_q ibagc pd avdd 0 bias

* resonator
xrvi vref vref_i 0 rhigh w=0.5u l=40u b=0
xcvi vref_i 0 cap_cmim w=28u l=28u
xrvq vref vref_q 0 rhigh w=0.5u l=40u b=0
xcvq vref_q 0 cap_cmim w=28u l=28u
xvi vref_i w2 z1 w1 itail_i ibf_i pd avdd 0 vdba
xvq w1 vref_q z2 w2 itail_q ibf_q pd avdd 0 vdba

* Each z and w is held at its loop's level through a zero-volt sense, so that the current every block
* sends into the node shows up across the sense's transresistance. The rh resistors open the holds for
* the first operating point, where the loop itself sets the levels.
rhz1 z1 z1s 1e15
vsz1 z1s z1h 0
vhz1 z1h 0 dc {z_start} ac 1
hz1 iz1 0 vsz1 1
rhz2 z2 z2s 1e15
vsz2 z2s z2h 0
vhz2 z2h 0 dc {z_start} ac 1
hz2 iz2 0 vsz2 1
rhw1 w1 w1s 1e15
vsw1 w1s w1h 0
vhw1 w1h 0 dc {w_start} ac 1
hw1 iw1 0 vsw1 1
rhw2 w2 w2s 1e15
vsw2 w2s w2h 0
vhw2 w2h 0 dc {w_start} ac 1
hw2 iw2 0 vsw2 1

* damping at the amplitude loop's settled control level, the AGC as a load on w only
xrvdi vref vref_di 0 rhigh w=0.5u l=40u b=0
xcvdi vref_di 0 cap_cmim w=28u l=28u
xrvdq vref vref_dq 0 rhigh w=0.5u l=40u b=0
xcvdq vref_dq 0 cap_cmim w=28u l=28u
xrva vref vref_a 0 rhigh w=0.5u l=40u b=0
xcva vref_a 0 cap_cmim w=28u l=28u
vvc vc_src 0 {vctrl_set}
rvc vc_src vctrl 1k
xdi w1 vref_di vctrl z1 idamp_i pd avdd 0 damp
xdq w2 vref_dq vctrl z2 idamp_q pd avdd 0 damp
xagc w1 w2 vref_a ibagc iref_r vctrl_agc pd avdd 0 agc
cagc vctrl_agc 0 0.1p

* comparators, each behind a zero-volt source that stands where their input noise is referred
xrlp1 w1 wlp1 0 rhigh w=0.5u l=100u b=0
xclp1 wlp1 0 cap_cmim w=40u l=40u
xrlp2 w2 wlp2 0 rhigh w=0.5u l=100u b=0
xclp2 wlp2 0 cap_cmim w=40u l=40u
vnc0 w1 c0_in dc 0 ac 1
vnc1 w2 c1_in dc 0 ac 1
xci c0_in wlp1 c0 c0b ibc_i pd avdd 0 comparator
xcq c1_in wlp2 c1 c1b ibc_q pd avdd 0 comparator
cc0 c0 0 10f
cc0b c0b 0 10f
cc1 c1 0 10f
cc1b c1b 0 10f

* a spare low-pass resistor with both ends held at vref's level, for its current noise alone
vrpa rpa 0 dc {vdd/2} ac 1
xrprobe rpa rpb 0 rhigh w=0.5u l=100u b=0
vrps rpb rph 0
vrph rph 0 {vdd/2}
hrp irp 0 vrps 1

* wire estimates of the top level
cw_w1 w1 0 0.3p
cw_w2 w2 0 0.3p
cw_vref vref 0 0.2p
cw_vctrl vctrl 0 0.1p

* KLU breaks .noise.
.option sparse
.control
set num_threads=1
set sqrnoise
set filetype=ascii

* the loop's own levels, then each z and w held there
op
let z1_v = v(z1)
let z2_v = v(z2)
let w1_v = v(w1)
let w2_v = v(w2)
let w1_mv = (v(w1) - v(vref)) * 1e3
let w2_mv = (v(w2) - v(vref)) * 1e3
print z1_v z2_v w1_mv w2_mv
alter vhz1 dc = $&z1_v
alter vhz2 dc = $&z2_v
alter vhw1 dc = $&w1_v
alter vhw2 dc = $&w2_v
alter rhz1 r = 1e-3
alter rhz2 r = 1e-3
alter rhw1 r = 1e-3
alter rhw2 r = 1e-3
op
let iz1_na = i(vsz1) * 1e9
let iz2_na = i(vsz2) * 1e9
let iw1_na = i(vsw1) * 1e9
let iw2_na = i(vsw2) * 1e9
let latch_i_mv = (v(xci.b) - v(xci.a)) * 1e3
let latch_q_mv = (v(xcq.b) - v(xcq.a)) * 1e3
print iz1_na iz2_na iw1_na iw2_na latch_i_mv latch_q_mv

* Each spectrum keeps every device's part (the summary count of 1), in A^2/Hz at the z and w senses
* and the resistor probe, in V^2/Hz at each preamplifier's output.
noise v(iz1) vhz1 dec 10 100k 100meg 1
setplot previous
write jitter_noise_z1.raw
noise v(iz2) vhz2 dec 10 100k 100meg 1
setplot previous
write jitter_noise_z2.raw
noise v(iw1) vhw1 dec 10 100k 100meg 1
setplot previous
write jitter_noise_w1.raw
noise v(iw2) vhw2 dec 10 100k 100meg 1
setplot previous
write jitter_noise_w2.raw
noise v(xci.pa,xci.pb) vnc0 dec 10 100k 100meg 1
setplot previous
write jitter_noise_c0.raw
noise v(xcq.pa,xcq.pb) vnc1 dec 10 100k 100meg 1
setplot previous
write jitter_noise_c1.raw
noise v(irp) vrpa dec 10 100k 100meg 1
setplot previous
write jitter_noise_lowpass.raw
.endc
.end
