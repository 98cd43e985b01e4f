* VDBA describing-function transconductance at 2 MHz
.param code=115
.param fsig=2meg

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

* bias chain
xdac iref b0 b1 b2 b3 b4 b5 b6 b7 ib pd avdd 0 dac
xsq ib ia itail_sq itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd avdd 0 squarer
xbias ia_gate iref_rep vref ibc_i ibc_q ibagc pd avdd 0 bias
vit itail_i itail_sq 0

* loads of the bias outputs
xldi idamp_i idamp_i avdd avdd sg13_hv_pmos w=10u l=2u
xldq idamp_q idamp_q avdd avdd sg13_hv_pmos w=10u l=2u
xlci ibc_i ibc_i avdd avdd sg13_hv_pmos w=20u l=2u
xlcq ibc_q ibc_q avdd avdd sg13_hv_pmos w=20u l=2u
xlca ibagc ibagc avdd avdd sg13_hv_pmos w=20u l=2u

* single-ended drive as in the loop: p on its filtered copy of vref, n moved by the signal
* The describing function is taken against the drive, so the pair's kick onto p counts as it does in the loop.
vsig sig 0 dc 0 sin(0 1 {fsig})
xrp vref p 0 rhigh w=0.5u l=40u b=0
xcp p 0 cap_cmim w=28u l=28u
ena na2 0 vref 0 1
en nsrc na2 sig 0 -0.15
rn nsrc n 1k

* device under test, z held by a source
xdut p n z w itail_i ibf_i pd avdd 0 vdba
vz z 0 dc 1.0 ac 0

* w load: the other VDBA's pair, its z held at the same level
xload w vref zl wl itail_q ibf_q pd avdd 0 vdba
vzl zl 0 dc 1.0
* wire estimate on w
cww w 0 0.3p
* gate estimate for the damping, AGC and comparator inputs and the low-pass resistor
cwg w 0 0.3p

.control
set num_threads=1
setplot new
set store = $curplot
let zdc = 1.0

* find the z level that puts w at vref
let iter = 0
while iter < 6
  alter vz dc = $&zdc
  alter vzl dc = $&zdc
  op
  let cur = v(vref) - v(w)
  set dv = "$&cur"
  let cur = i(vit)
  set it = "$&cur"
  destroy $curplot
  setplot $store
  let zdc = zdc + $dv
  let iter = iter + 1
end
let itail = 1e6 * $it
echo "itail_ua = $&itail"

* large signal, 150 mV peak, 8 periods settled then 4 measured
tran 1n 6u 4u 1n
linearize
let npts = length(time) - 1
let tt = time[0,npts - 1]
let vd = v(vref)[0,npts - 1] - v(n)[0,npts - 1]
let iz = -i(vz)[0,npts - 1]
let sn = sin(2 * pi * 2e6 * tt)
let cs = cos(2 * pi * 2e6 * tt)
let vdf = sqrt(mean(vd * sn)^2 + mean(vd * cs)^2)
let izf = sqrt(mean(iz * sn)^2 + mean(iz * cs)^2)
let gm = 1e6 * izf / vdf
set gmdf = "$&gm"
destroy $curplot
setplot $store
echo "gm_df_us = $gmdf"

* small signal, 10 mV peak
alter en gain = -0.01
tran 1n 6u 4u 1n
linearize
let npts = length(time) - 1
let tt = time[0,npts - 1]
let vd = v(vref)[0,npts - 1] - v(n)[0,npts - 1]
let iz = -i(vz)[0,npts - 1]
let sn = sin(2 * pi * 2e6 * tt)
let cs = cos(2 * pi * 2e6 * tt)
let vdf = sqrt(mean(vd * sn)^2 + mean(vd * cs)^2)
let izf = sqrt(mean(iz * sn)^2 + mean(iz * cs)^2)
let gm = 1e6 * izf / vdf
set gmss = "$&gm"
destroy $curplot
setplot $store
echo "gm_ss_us = $gmss"

* capacitance at z and follower response, inputs at DC
alter en gain = 0
alter vz ac = 1
ac lin 1 2meg 2meg
let cz = 1e12 * imag(-i(vz)) / (2 * pi * 2e6)
let afg = mag(v(w))
let afp = 180 / pi * cph(v(w))
echo "cz_pf = $&cz"
echo "af_gain = $&afg"
echo "af_phase_deg = $&afp"
.endc
.end
