* jitter: the resonator and its comparators from a power-down release, with seeded white noise sources
.param code=115
.param tstop=36u
.param step=1.862645149230957e-09
.param seed=1
* rms of each source's steps, zero in the noiseless twin, and the time constant of each low-pass part
.param sigma_z1=0
.param sigma_z2=0
.param sigma_w1=0
.param sigma_w2=0
.param sigma_c0=0
.param sigma_c1=0
.param sigma_lp1=0
.param sigma_lp2=0
.param sigma_z1_slow=0
.param sigma_z2_slow=0
.param sigma_w1_slow=0
.param sigma_w2_slow=0
.param tau_z1=1n
.param tau_z2=1n
.param tau_w1=1n
.param tau_w2=1n
.csparam tstop={tstop}
.csparam step={step}
.csparam seed={seed}

vavdd avdd 0 {vdd}

* pd released at 0.2 us through 1 kohm, and the chip's bias sinks starting with it
vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
rpd pd_src pd 1k
iref_a 0 nref_a pwl(0 0 0.2u 0 0.3u 10u)
xmref_a nref_a nref_a 0 0 sg13_hv_nmos w=4u l=4u
xmout_a ia nref_a 0 0 sg13_hv_nmos w=4u l=4u
iref_r 0 nref_r pwl(0 0 0.2u 0 0.3u 5u)
xmref_r nref_r nref_r 0 0 sg13_hv_nmos w=4u l=4u
xmout_r iref nref_r 0 0 sg13_hv_nmos w=4u l=4u

* trim code at avdd level, as the up-shifters give it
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

* resonator, with each reference gate on its own filtered copy of vref
xrvi vref vref_i 0 rhigh w=0.5u l=40u b=0
xcvi vref_i 0 cap_cmim w=28u l=28u
xrvq vref vref_q 0 rhigh w=0.5u l=40u b=0
xcvq vref_q 0 cap_cmim w=28u l=28u
xvi vref_i w2 z1 w1 itail_i ibf_i pd avdd 0 vdba
xvq w1 vref_q z2 w2 itail_q ibf_q pd avdd 0 vdba

* amplitude loop
xrvdi vref vref_di 0 rhigh w=0.5u l=40u b=0
xcvdi vref_di 0 cap_cmim w=28u l=28u
xrvdq vref vref_dq 0 rhigh w=0.5u l=40u b=0
xcvdq vref_dq 0 cap_cmim w=28u l=28u
xrva vref vref_a 0 rhigh w=0.5u l=40u b=0
xcva vref_a 0 cap_cmim w=28u l=28u
xdi w1 vref_di vctrl z1 idamp_i pd avdd 0 damp
xdq w2 vref_dq vctrl z2 idamp_q pd avdd 0 damp
xagc w1 w2 vref_a ibagc iref_r vctrl pd avdd 0 agc

* comparators on w with their low-pass copies, loaded as by the down-shifters
xrlp1 w1 wlp1 0 rhigh w=0.5u l=100u b=0
xclp1 wlp1 0 cap_cmim w=40u l=40u
xrlp2 w2 wlp2 0 rhigh w=0.5u l=100u b=0
xclp2 wlp2 0 cap_cmim w=40u l=40u
xci c0_in wlp1 c0 c0b ibc_i pd avdd 0 comparator
xcq c1_in wlp2 c1 c1b ibc_q pd avdd 0 comparator
cc0 c0 0 10f
cc0b c0b 0 10f
cc1 c1 0 10f
cc1b c1b 0 10f

* wire estimates of the top level
cw_w1 w1 0 0.3p
cw_w2 w2 0 0.3p
cw_vref vref 0 0.2p
cw_vctrl vctrl 0 0.1p

* Noise sources, each white up to 1 / (2 step) with a two-sided density of sigma^2 * step: the
* current into each z and w, each comparator's input noise in series with its input, and the current
* of each low-pass copy's resistor. They stand for device noise found by .noise and are no part of the
* circuit. Each current is a voltage source's trrandom copied at 1 S, because a current source's
* trrandom draws anew only while the time lands exactly on its grid, and stays frozen once it misses
* a point (or from the start, when given a delay).
vnz1 nz1 0 dc 0 trrandom(2 {step} 0 {sigma_z1} 0)
gnz1 0 z1 nz1 0 1
vnz2 nz2 0 dc 0 trrandom(2 {step} 0 {sigma_z2} 0)
gnz2 0 z2 nz2 0 1
vnw1 nw1 0 dc 0 trrandom(2 {step} 0 {sigma_w1} 0)
gnw1 0 w1 nw1 0 1
vnw2 nw2 0 dc 0 trrandom(2 {step} 0 {sigma_w2} 0)
gnw2 0 w2 nw2 0 1
vnc0 c0_in w1 dc 0 trrandom(2 {step} 0 {sigma_c0} 0)
vnc1 c1_in w2 dc 0 trrandom(2 {step} 0 {sigma_c1} 0)
vnlp1 nlp1 0 dc 0 trrandom(2 {step} 0 {sigma_lp1} 0)
gnlp1 w1 wlp1 nlp1 0 1
vnlp2 nlp2 0 dc 0 trrandom(2 {step} 0 {sigma_lp2} 0)
gnlp2 w2 wlp2 nlp2 0 1

* The bias chain's and vref filters' noise at z and w falls above a corner near 1 MHz, so it comes
* from a white source through a first-order low-pass of that corner (1 ohm into tau / 1 ohm).
vnz1s nz1s_in 0 dc 0 trrandom(2 {step} 0 {sigma_z1_slow} 0)
rnz1s nz1s_in nz1s 1
cnz1s nz1s 0 {tau_z1}
gnz1s 0 z1 nz1s 0 1
vnz2s nz2s_in 0 dc 0 trrandom(2 {step} 0 {sigma_z2_slow} 0)
rnz2s nz2s_in nz2s 1
cnz2s nz2s 0 {tau_z2}
gnz2s 0 z2 nz2s 0 1
vnw1s nw1s_in 0 dc 0 trrandom(2 {step} 0 {sigma_w1_slow} 0)
rnw1s nw1s_in nw1s 1
cnw1s nw1s 0 {tau_w1}
gnw1s 0 w1 nw1s 0 1
vnw2s nw2s_in 0 dc 0 trrandom(2 {step} 0 {sigma_w2_slow} 0)
rnw2s nw2s_in nw2s 1
cnw2s nw2s 0 {tau_w2}
gnw2s 0 w2 nw2s 0 1

.option method=gear reltol=1e-3
.control
set num_threads=1
* The header's .option seed fixes the generator whatever rndseed says, so the seed is set here.
setseed $&seed
save w1 w2 vref vctrl c0 c1 c0_in c1_in nz1 nz2 nw1 nw2 nlp1 nlp2 nz1s_in nz2s_in nw1s_in nw2s_in
tran $&step $&tstop 0 $&step
set numdgt=12
wrdata jitter.txt v(c0) v(c1) v(w1) v(w2) v(vref) v(vctrl)
wrdata noise_jitter.txt v(nz1) v(nz2) v(nw1) v(nw2) v(c0_in)-v(w1) v(c1_in)-v(w2) v(nlp1) v(nlp2) v(nz1s_in) v(nz2s_in) v(nw1s_in) v(nw2s_in)
.endc
.end
