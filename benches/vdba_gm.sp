* vdba_gm: one integrator of the loop at its own code, frequency and amplitude, with the loop's loads
.param code=115
.param fsig=2meg
.param amp=0.15
.csparam fsig={fsig}
.csparam amp={amp}

vavdd avdd 0 {vdd}
vpd pd 0 0

* chip bias stand-ins, iref 5 uA and ia 10 uA
irefsrc avdd nref 5u
xnref nref nref 0 0 sg13_hv_nmos w=10u l=5u
xnrefo iref nref 0 0 sg13_hv_nmos w=10u l=5u
iasrc avdd na 10u
xna na na 0 0 sg13_hv_nmos w=10u l=5u
xnao ia na 0 0 sg13_hv_nmos w=10u l=5u

* trim code
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vb7 b7 0 {vdd*(floor(code/128)-2*floor(code/256))}

* bias chain as in the top level, and a second one for the loads' own biases
xdac iref b0 b1 b2 b3 b4 b5 b6 b7 ib iref_r pd avdd 0 dac
xsq ib ia itail_sq itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd avdd 0 squarer
xbias ia_gate iref_rep vref ibc_i ibc_q ibagc pd avdd 0 bias
vit itail_i itail_sq 0
irefsrc2 avdd nref2 5u
xnref2 nref2 nref2 0 0 sg13_hv_nmos w=10u l=5u
xnrefo2 iref2 nref2 0 0 sg13_hv_nmos w=10u l=5u
iasrc2 avdd na_2 10u
xna2 na_2 na_2 0 0 sg13_hv_nmos w=10u l=5u
xnao2 ia2 na_2 0 0 sg13_hv_nmos w=10u l=5u
xdac2 iref2 b0 b1 b2 b3 b4 b5 b6 b7 ib2 iref_r2 pd avdd 0 dac
viref_r2 iref_r2 0 0.9
xsq2 ib2 ia2 itail_i2 itail_q2 ibf_i2 ibf_q2 idamp_i2 idamp_q2 iref_rep2 ia_gate2 pd avdd 0 squarer
xbias2 ia_gate2 iref_rep2 vref2 ibc_i2 ibc_q2 ibagc2 pd avdd 0 bias
xld2i idamp_i2 idamp_i2 avdd avdd sg13_hv_pmos w=48u l=4u
xld2q idamp_q2 idamp_q2 avdd avdd sg13_hv_pmos w=48u l=4u
xlc2i ibc_i2 ibc_i2 avdd avdd sg13_hv_pmos w=6.5u l=2u
xlc2q ibc_q2 ibc_q2 avdd avdd sg13_hv_pmos w=6.5u l=2u
xlc2a ibagc2 ibagc2 avdd avdd sg13_hv_pmos w=12u l=4u

* filtered copies of vref, as in the top level
xrvi vref vref_i 0 rhigh w=0.5u l=40u b=0
xcvi vref_i 0 cap_cmim w=28u l=28u
xrvq vref vref_q 0 rhigh w=0.5u l=40u b=0
xcvq vref_q 0 cap_cmim w=28u l=28u
xrvdi vref vref_di 0 rhigh w=0.5u l=40u b=0
xcvdi vref_di 0 cap_cmim w=28u l=28u
xrvdq vref vref_dq 0 rhigh w=0.5u l=40u b=0
xcvdq vref_dq 0 cap_cmim w=28u l=28u
xrva vref vref_a 0 rhigh w=0.5u l=40u b=0
xcva vref_a 0 cap_cmim w=28u l=28u
xrli vref2 vref_li 0 rhigh w=0.5u l=40u b=0
xcli vref_li 0 cap_cmim w=28u l=28u
xrlq vref2 vref_lq 0 rhigh w=0.5u l=40u b=0
xclq vref_lq 0 cap_cmim w=28u l=28u

* drive, as the other integrator's follower gives it
* The two integrators take the signal on opposite inputs: the in-phase one on n, the z side of its pair,
* and the quadrature one on p, the mirror side. The cosine phase starts each integral at its mean, so
* that z needs no time to centre.
vsig sig 0 dc 0 sin(0 1 {fsig} 0 0 90)
ena vref_copy 0 vref 0 1
en n_src vref_copy sig 0 {-amp}
ep p_src vref_copy sig 0 {amp}
rn n_src n_i 2k
rp p_src p_q 2k

* integrators under test, z free at the drive frequency, its DC held through 10 Mohm where w sits at vref
xvi vref_i n_i z1 w1 itail_i ibf_i pd avdd 0 vdba
rz1 z1 z1dc 10meg
vz1 z1dc 0 dc 1.0
xvq p_q vref_q z2 w2 itail_q ibf_q pd avdd 0 vdba
rz2 z2 z2dc 10meg
vz2 z2dc 0 dc 1.0

* damping on each integrator, at the zero of its steering
vvc vcs 0 {vdd/3}
rvc vcs vctrl 1k
xdi w1 vref_di vctrl z1 idamp_i pd avdd 0 damp
xdq w2 vref_dq vctrl z2 idamp_q pd avdd 0 damp

* w loads: the other integrator's input, the AGC's detectors, each comparator with its low-pass copy, wire
xli w1 vref_lq zl1 wl1 itail_q2 ibf_q2 pd avdd 0 vdba
vzl1 zl1 0 dc 1.0
xlq vref_li w2 zl2 wl2 itail_i2 ibf_i2 pd avdd 0 vdba
vzl2 zl2 0 dc 1.0
xagc w1 w2 vref_a ibagc iref_r vagc pd avdd 0 agc
vagc vagc 0 {vdd/3}
xrlp1 w1 wlp1 0 rhigh w=0.5u l=100u b=0
xclp1 wlp1 0 cap_cmim w=40u l=40u
xci w1 wlp1 c0 c0b ibc_i pd avdd 0 comparator
xrlp2 w2 wlp2 0 rhigh w=0.5u l=100u b=0
xclp2 wlp2 0 cap_cmim w=40u l=40u
xcq w2 wlp2 c1 c1b ibc_q pd avdd 0 comparator
cc0 c0 0 10f
cc0b c0b 0 10f
cc1 c1 0 10f
cc1b c1b 0 10f
cw1 w1 0 0.3p
cw2 w2 0 0.3p

.control
set num_threads=1
setplot new
set store = $curplot

* DC: each z where its w sits at vref, with the drive at zero
alter en gain = 0
alter ep gain = 0
let z1dc = 1.0
let z2dc = 1.0
let iter = 0
while iter < 8
  alter vz1 dc = $&z1dc
  alter vz2 dc = $&z2dc
  alter vzl1 dc = $&z1dc
  alter vzl2 dc = $&z2dc
  op
  let cur = v(vref) - v(w1)
  set d1 = "$&cur"
  let cur = v(vref) - v(w2)
  set d2 = "$&cur"
  let cur = i(vit)
  set it = "$&cur"
  destroy $curplot
  setplot $store
  let z1dc = z1dc + $d1
  let z2dc = z2dc + $d2
  let iter = iter + 1
end
alter vz1 dc = $&z1dc
alter vz2 dc = $&z2dc
alter vzl1 dc = $&z1dc
alter vzl2 dc = $&z2dc
let itail = 1e6 * $it
echo "itail_ua = $&itail"

* large signal at the loop's amplitude: each w against its drive at fsig over the last four periods
* The loop closes where the product of the two ratios is one, with each pair's kick on its reference
* inside the ratio.
let drive = -amp
alter en gain = $&drive
alter ep gain = $&amp
let period = 1 / fsig
let tstop = 2e-6 + 8 * period
let tstart = tstop - 4 * period
let tstep = period / 200
set tstop_v = "$&tstop"
set tstart_v = "$&tstart"
set tstep_v = "$&tstep"
set fsig_v = "$&fsig"
tran $tstep_v $tstop_v $tstart_v $tstep_v
linearize
let npts = length(time) - 1
let tt = time[0,npts - 1]
let sn = sin(2 * pi * $fsig_v * tt)
let cs = cos(2 * pi * $fsig_v * tt)
let vin = v(n_i)[0,npts - 1] - mean(v(n_i)[0,npts - 1])
let vout = v(w1)[0,npts - 1] - mean(v(w1)[0,npts - 1])
let gain_i = sqrt((mean(vout * sn)^2 + mean(vout * cs)^2) / (mean(vin * sn)^2 + mean(vin * cs)^2))
let amp_i = sqrt(mean(vin * sn)^2 + mean(vin * cs)^2) * 2e3
let x = mean(vin * sn)
let y = mean(vin * cs)
let phase_in = atan(y / x) + pi * (x lt 0) * ((y ge 0) - (y lt 0))
let x = mean(vout * sn)
let y = mean(vout * cs)
let phase_out = atan(y / x) + pi * (x lt 0) * ((y ge 0) - (y lt 0))
let lead_i = (phase_out - phase_in) * 180 / pi
let vin = v(p_q)[0,npts - 1] - mean(v(p_q)[0,npts - 1])
let vout = v(w2)[0,npts - 1] - mean(v(w2)[0,npts - 1])
let gain_q = sqrt((mean(vout * sn)^2 + mean(vout * cs)^2) / (mean(vin * sn)^2 + mean(vin * cs)^2))
let amp_q = sqrt(mean(vin * sn)^2 + mean(vin * cs)^2) * 2e3
let x = mean(vin * sn)
let y = mean(vin * cs)
let phase_in = atan(y / x) + pi * (x lt 0) * ((y ge 0) - (y lt 0))
let x = mean(vout * sn)
let y = mean(vout * cs)
let phase_out = atan(y / x) + pi * (x lt 0) * ((y ge 0) - (y lt 0))
let lead_q = (phase_out - phase_in) * 180 / pi
let fosc = sqrt(gain_i * gain_q) * $fsig_v / 1e6
set gi_v = "$&gain_i"
set gq_v = "$&gain_q"
set ai_v = "$&amp_i"
set aq_v = "$&amp_q"
set fosc_v = "$&fosc"
set li_v = "$&lead_i"
set lq_v = "$&lead_q"
destroy $curplot
setplot $store
echo "h_gain_i = $gi_v"
echo "h_gain_q = $gq_v"
echo "drive_i_mv = $ai_v"
echo "drive_q_mv = $aq_v"
echo "lead_i_deg = $li_v"
echo "lead_q_deg = $lq_v"
echo "f_osc_mhz = $fosc_v"
.endc
.end
