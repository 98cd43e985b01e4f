agc block bench: vctrl against amplitude, set point, ripple, clamps, release preset

.param amp=0.15

* supplies, the agc under test alone on vdd so its power-down current can be read
Vdd avdd 0 {vdd}
Vdd2 avdd2 0 {vdd}

* pd released at 1 us, bias currents start with it
Vpd pdi 0 pulse({vdd} 0 1u 10n 10n 1 2)
Rpd pdi pd 1k
Iib 0 nb pwl(0 0 1u 0 1.5u 2.5u)
xMb nb nb 0 0 sg13_hv_nmos w=8u l=4u
xMs ib nb 0 0 sg13_hv_nmos w=8u l=4u

* quadrature sines about vref, w2 lagging
Vr vri 0 1.7
Rr vri vref 1k
Vw1 w1i 0 dc 1.7 sin(1.7 {amp} 2meg 0 0 0)
Rw1 w1i w1 1k
Vw2 w2i 0 dc 1.7 sin(1.7 {amp} 2meg 0 0 -90)
Rw2 w2i w2 1k
Cw_w1 w1 0 0.3p
Cw_w2 w2 0 0.3p

xdut w1 w2 vref ib vctrl pd avdd 0 agc

* vctrl load, both damping blocks
Idb 0 nd pwl(0 0 1u 0 1.5u 12.8u)
xMdb nd nd 0 0 sg13_hv_nmos w=8u l=4u
xMd1 ibd1 nd 0 0 sg13_hv_nmos w=4u l=4u
xMd2 ibd2 nd 0 0 sg13_hv_nmos w=4u l=4u
Vz1 z1 0 0.7
Vz2 z2 0 0.7
xdi w1 vref vctrl z1 ibd1 pd avdd2 0 damp
xdq w2 vref vctrl z2 ibd2 pd avdd2 0 damp

* second agc with vctrl held at the damping zero, for the set point
Ih 0 nh 2.5u
xMhb nh nh 0 0 sg13_hv_nmos w=8u l=4u
xMhs ibh nh 0 0 sg13_hv_nmos w=8u l=4u
Vhold vh 0 1.07
xhold w1 w2 vref ibh vh 0 avdd2 0 agc

.control
set num_threads=1

* one run per amplitude, from pd release
alterparam amp=0.10
reset
tran 5n 81u 0 5n
meas tran ipd_raw find i(vdd) at=0.5u
meas tran vctrl_release_v find v(vctrl) at=2u
meas tran vctrl_100_v avg v(vctrl) from=80u to=80.5u
meas tran ih_100 avg i(vhold) from=78u to=80u
let ipd_na = abs(ipd_raw) * 1e9
print ipd_na vctrl_release_v

alterparam amp=0.15
reset
tran 5n 81u 0 5n
meas tran vctrl_150_v avg v(vctrl) from=80u to=80.5u
meas tran vmax max v(vctrl) from=80u to=80.5u
meas tran vmin min v(vctrl) from=80u to=80.5u
meas tran ih_150 avg i(vhold) from=78u to=80u
let ripple_mv = (vmax - vmin) * 1e3
print ripple_mv

alterparam amp=0.20
reset
tran 5n 81u 0 5n
meas tran vctrl_200_v avg v(vctrl) from=80u to=80.5u
meas tran ih_200 avg i(vhold) from=78u to=80u

* set point, linear in amplitude squared between the bracketing runs
let i1 = tran1.ih_100
let i2 = tran2.ih_150
let i3 = tran3.ih_200
let a1 = 0.01
let a2 = 0.0225
let a3 = 0.04
if i1 * i2 le 0
  let asq = a1 + (a2 - a1) * i1 / (i1 - i2)
else
  let asq = a2 + (a3 - a2) * i2 / (i2 - i3)
end
let amp_set_mv = sqrt(asq) * 1e3
let iset_slope_na_per_mv = (i3 - i1) / 100 * 1e9
print amp_set_mv iset_slope_na_per_mv

* clamps from DC, pd low: no amplitude, then both w far above vref
alter vpd dc=0
alter iib dc=2.5u
alter idb dc=12.8u
alter vw1 dc=1.7
alter vw2 dc=1.7
op
let clamp_low_v = v(vctrl)
print clamp_low_v
alter vw1 dc=2.15
alter vw2 dc=2.15
op
let clamp_high_v = v(vctrl)
print clamp_high_v

.endc

.end
