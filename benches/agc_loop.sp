agc_loop bench: amplitude loop gain around the transistor resonator, damping blocks and agc

.param code=115 vop=1.1 abreak=0 atest=0 plant=0 kdet=0 amp=0.15 cdz=1e-18

Vdd avdd 0 {vdd}
Vpd pd 0 0

* chip bias sinks for I_A and the DAC reference, as in the harness
Iref_a 0 nref_a 10u
xMref_a nref_a nref_a 0 0 sg13_hv_nmos w=4u l=4u
xMout_a ia nref_a 0 0 sg13_hv_nmos w=4u l=4u
Iref_r 0 nref_r 5u
xMref_r nref_r nref_r 0 0 sg13_hv_nmos w=4u l=4u
xMout_r iref nref_r 0 0 sg13_hv_nmos w=4u l=4u

* trim code at the level shifters' output level
Vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vb6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vb7 b7 0 {vdd*(floor(code/128)-2*floor(code/256))}

* bias chain
xdac iref b0 b1 b2 b3 b4 b5 b6 b7 ib iref_r pd avdd 0 dac
xsq ib ia itail_i itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd avdd 0 squarer
xbias ia_gate iref_rep vref ibc_i ibc_q ibagc pd avdd 0 bias

* filtered copies of vref, as in the top level
xRvi vref vref_i 0 rhigh w=0.5u l=40u b=0
xCvi vref_i 0 cap_cmim w=28u l=28u
xRvq vref vref_q 0 rhigh w=0.5u l=40u b=0
xCvq vref_q 0 cap_cmim w=28u l=28u
xRvdi vref vref_di 0 rhigh w=0.5u l=40u b=0
xCvdi vref_di 0 cap_cmim w=28u l=28u
xRvdq vref vref_dq 0 rhigh w=0.5u l=40u b=0
xCvdq vref_dq 0 cap_cmim w=28u l=28u
xRva vref vref_a 0 rhigh w=0.5u l=40u b=0
xCva vref_a 0 cap_cmim w=28u l=28u

* resonator, opened between w2 and the n input of vdba i
* The series source sits between a follower and a pair's gate, so v(w2) / v(w2b) is the return ratio G.
xvi vref_i w2b z1 w1 itail_i ibf_i pd avdd 0 vdba
Vbreak w2b w2 dc 0 ac {abreak}
xvq w1 vref_q z2 w2 itail_q ibf_q pd avdd 0 vdba
Cdz z1 0 {cdz}

* amplitude loop blocks
xdi w1 vref_di vctrl z1 idamp_i pd avdd 0 damp
xdq w2 vref_dq vctrl z2 idamp_q pd avdd 0 damp
xagc w1 w2 vref_a ibagc iref_r vctrl pd avdd 0 agc

* comparators with their low-pass references, as the rest of the load on w
xRlp1 w1 wlp1 0 rhigh w=0.5u l=100u b=0
xClp1 wlp1 0 cap_cmim w=40u l=40u
xRlp2 w2 wlp2 0 rhigh w=0.5u l=100u b=0
xClp2 wlp2 0 cap_cmim w=40u l=40u
xci w1 wlp1 c0 c0b ibc_i pd avdd 0 comparator
xcq w2 wlp2 c1 c1b ibc_q pd avdd 0 comparator

* top-level wire estimates
Cw_w1 w1 0 0.3p
Cw_w2 w2 0 0.3p
Cw_vref vref 0 0.2p
Cw_vctrl vctrl 0 0.1p

* vctrl held at vop for DC only
Lhold vctrl vop 1e6
Vop vop 0 {vop}

* envelope and detector, driven from vt in place of vctrl
Vt vt 0 dc 0 ac {atest}
Gplant 0 env vt 0 {plant}
Cenv env 0 1
Renv env 0 1e15
Gdet 0 vctrl env 0 {kdet}

* detector for the set amplitude, its sines from sources about a copy of vref, vctrl held at vop
Ik 0 nk 2.5u
xMkb nk nk 0 0 sg13_hv_nmos w=8u l=4u
xMks ibk nk 0 0 sg13_hv_nmos w=8u l=4u
Ikr 0 irk 1.4815u
Ek vrefk 0 vref 0 1
Rk vrefk vrs 1k
xRvk vrs vref_k 0 rhigh w=0.5u l=40u b=0
xCvk vref_k 0 cap_cmim w=28u l=28u
Vw1 w1i vrefk sin(0 {amp} 2meg 0 0 0)
Rw1 w1i wk1 1k
Vw2 w2i vrefk sin(0 {amp} 2meg 0 0 -90)
Rw2 w2i wk2 1k
Cw_wk1 wk1 0 0.3p
Cw_wk2 wk2 0 0.3p
Vkh vkh 0 {vop}
xkdet wk1 wk2 vref_k ibk irk vkh pd avdd 0 agc

.control
set num_threads=1

* operating point: vref, and the damping's zero as the first guess of vctrl
op
let vref_v = v(vref)
let guess = v(xdi.vcref)
print vref_v
set v0_value = "$&guess"

* vctrl where the resonator's return ratio has zero phase at unit gain
set va_value = $v0_value
let vb = guess + 0.05
set vb_value = "$&vb"
alterparam abreak=1
alterparam vop = $va_value
reset
ac lin 101 1.4meg 2.6meg
let g = v(w2) / v(w2b)
let gmag = mag(g)
let gph = 180 / pi * cph(g)
meas ac fa when gmag=1
meas ac pa find gph at=fa
set pa_value = "$&pa"
repeat 8
  set vtest_value = $vb_value
  alterparam vop = $vtest_value
  reset
  ac lin 101 1.4meg 2.6meg
  let g = v(w2) / v(w2b)
  let gmag = mag(g)
  let gph = 180 / pi * cph(g)
  meas ac fb when gmag=1
  meas ac pb find gph at=fb
  set pb_value = "$&pb"
  set fb_value = "$&fb"
  if abs(pb) < 0.002
    break
  end
  let vnext = ($vb_value) - pb * (($vb_value) - ($va_value)) / (pb - ($pa_value))
  set va_value = $vb_value
  set pa_value = $pb_value
  set vb_value = "$&vnext"
end
let vctrl_v = $vtest_value
let f0_mhz = ($fb_value) / 1e6
let g_phase_deg = $pb_value
print vctrl_v f0_mhz g_phase_deg
set vstar_value = $vtest_value

* dG/dw and dG/dvctrl at the oscillation
* A step of vctrl moves the pole by -(dG/dvctrl) / (dG/ds), whose real part is the envelope's growth rate.
let fm = ($fb_value) - 5e3
let fp = ($fb_value) + 5e3
set fm_value = "$&fm"
set fp_value = "$&fp"
alterparam vop = $vstar_value
reset
ac lin 3 $fm_value $fp_value
let g = v(w2) / v(w2b)
let dgdw = (g[2] - g[0]) / (2 * pi * 1e4)
let g0 = g[1]
let dgdw_re = real(dgdw)
let dgdw_im = imag(dgdw)
let g0_re = real(g0)
let g0_im = imag(g0)
set dwr_value = "$&dgdw_re"
set dwi_value = "$&dgdw_im"
set g0r_value = "$&g0_re"
set g0i_value = "$&g0_im"
let vplus = ($vstar_value) + 0.01
set vplus_value = "$&vplus"
alterparam vop = $vplus_value
reset
ac lin 1 $fb_value $fb_value
let g1 = v(w2) / v(w2b)
let dgdv = (g1 - (($g0r_value) + j(($g0i_value)))) / 0.01
let dgdw = ($dwr_value) + j(($dwi_value))
let sigma_per_v = imag(dgdv / dgdw)
print sigma_per_v
set sigma_value = "$&sigma_per_v"

* capacitance at z, from the shift of the oscillation frequency with 0.1 pF more on z1
alterparam vop = $vstar_value
alterparam cdz = 0.1p
reset
ac lin 101 1.4meg 2.6meg
let g = v(w2) / v(w2b)
let gmag = mag(g)
meas ac fc when gmag=1
let c_z_pf = -($fb_value) * 0.1 / (2 * (fc - ($fb_value)))
print c_z_pf

* set amplitude and detector gain at that vctrl
alterparam cdz = 1e-18
alterparam abreak = 0
alterparam amp = 0.14
reset
tran 5n 3u
meas tran ilo avg i(vkh) from=1u to=3u
set ilo_value = "$&ilo"
alterparam amp = 0.17
reset
tran 5n 3u
meas tran ihi avg i(vkh) from=1u to=3u
let aset = 0.14^2 + (0.17^2 - 0.14^2) * ($ilo_value) / (($ilo_value) - ihi)
let amp_set_mv = sqrt(aset) * 1e3
let kdet_na_per_mv = (ihi - ($ilo_value)) / 30 * 1e9
print amp_set_mv kdet_na_per_mv
let plant_v = amp_set_mv * 1e-3 * ($sigma_value)
let kdet_v = kdet_na_per_mv * 1e-6
set plant_value = "$&plant_v"
set kdet_value = "$&kdet_v"

* loop gain, opened at the envelope's input
alterparam plant = $plant_value
alterparam kdet = $kdet_value
alterparam atest = 1
reset
ac dec 40 1k 100meg
let back = -v(vctrl) / v(vt)
let back_db = db(back)
let back_deg = 180 / pi * cph(back)
meas ac xover when back_db=0
meas ac phase_deg find back_deg at=xover
let xover_khz = xover / 1e3
let pm_deg = 180 + phase_deg
print xover_khz pm_deg

* zero and ripple pole of the network on vctrl, from its admittance: the shunt capacitance at 20 MHz,
* then the series resistor and capacitor at 100 kHz
let y = ($kdet_value) * v(env) / v(vctrl)
let y_re = real(y)
let y_im = imag(y)
meas ac yhi find y_im at=20meg
let cp_v = yhi / (2 * pi * 20e6)
meas ac ymid_re find y_re at=100k
meas ac ymid_im find y_im at=100k
let zb = 1 / (ymid_re + j(ymid_im - 2 * pi * 1e5 * cp_v))
let rz_v = real(zb)
let ct_v = -1 / (2 * pi * 1e5 * imag(zb))
let zero_khz = 1 / (2 * pi * rz_v * ct_v) / 1e3
let pole_khz = (ct_v + cp_v) / (2 * pi * rz_v * ct_v * cp_v) / 1e3
let cp_pf = cp_v * 1e12
print zero_khz pole_khz cp_pf
.endc

.end
