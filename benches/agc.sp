agc block bench: set point against the replica, its drift with vctrl, ripple, clamps, release preset

.param amp=0.15 awake=0 rhold=1e15

* supplies, the agc alone on vdd so that its power-down current can be read
Vdd avdd 0 {vdd}
Vdd2 avdd2 0 {vdd}

* pd and the bias sink: released at 1 us, or on from time zero with awake=1
Vpd pdi 0 pwl(0 {vdd*(1-awake)} 1u {vdd*(1-awake)} 1.01u 0)
Rpd pdi pd 1k
Iib 0 nb pwl(0 {awake*2.5u} 1u {awake*2.5u} 1.5u 2.5u)
xMb nb nb 0 0 sg13_hv_nmos w=8u l=4u
xMs ib nb 0 0 sg13_hv_nmos w=8u l=4u
* the DAC's unscaled copy of iref for the set point, 32/108 of 5 uA
Iir 0 ir pwl(0 {awake*1.4815u} 1u {awake*1.4815u} 1.5u 1.4815u)

* vref at the bias block's level, through the top level's own filter, so that the detector's gate kick
* is seen as in the circuit
Vr vri 0 {0.487*vdd}
Rr vri vrs 1k
xRva vrs vref 0 rhigh w=0.5u l=40u b=0
xCva vref 0 cap_cmim w=28u l=28u

* quadrature sines about vref, w2 lagging
Vw1 w1i 0 dc {0.487*vdd} sin({0.487*vdd} {amp} 2meg 0 0 0)
Rw1 w1i w1 1k
Vw2 w2i 0 dc {0.487*vdd} sin({0.487*vdd} {amp} 2meg 0 0 -90)
Rw2 w2i w2 1k
Cw_w1 w1 0 0.3p
Cw_w2 w2 0 0.3p

xdut w1 w2 vref ib ir vctrl pd avdd 0 agc

* vctrl load, both damping blocks and the top level's wire
Idb 0 nd pwl(0 {awake*12.8u} 1u {awake*12.8u} 1.5u 12.8u)
xMdb nd nd 0 0 sg13_hv_nmos w=8u l=4u
xMd1 ibd1 nd 0 0 sg13_hv_nmos w=4u l=4u
xMd2 ibd2 nd 0 0 sg13_hv_nmos w=4u l=4u
Vz1 z1 0 0.7
Vz2 z2 0 0.7
xdi w1 vrs vctrl z1 ibd1 pd avdd2 0 damp
xdq w2 vrs vctrl z2 ibd2 pd avdd2 0 damp
Cw_vctrl vctrl 0 0.1p

* vctrl hold: 1 ohm for the set point, 10 Mohm for the ripple, open for the preset and the clamps
Rhold vctrl vh {rhold}
Vhold vh 0 1.1

.control
set num_threads=1

* power-down current and release preset
tran 5n 2u
meas tran ipd_raw find i(vdd) at=0.5u
meas tran vctrl_release_v find v(vctrl) at=2u
let ipd_na = abs(ipd_raw) * 1e9
print ipd_na vctrl_release_v

* vctrl is held at the damping's zero, 0.05 to 0.1 V below where the loop settles; set_drift_mv_per_v
* gives what that costs
alterparam awake=1
alterparam rhold=1
reset
op
let hold = v(xdi.vcref)
let vhold_v = hold
print vhold_v
set hold_value = "$&hold"
alter vhold dc = $hold_value

* set point: two bracketing amplitudes, then one step of the secant in amplitude squared
alterparam amp=0.13
reset
alter vhold dc = $hold_value
tran 5n 3u
meas tran ilo avg i(vhold) from=1u to=3u
set ilo_value = "$&ilo"
alterparam amp=0.17
reset
alter vhold dc = $hold_value
tran 5n 3u
meas tran ihi avg i(vhold) from=1u to=3u
set ihi_value = "$&ihi"
let aguess = 0.13^2 + (0.17^2 - 0.13^2) * ($ilo_value) / (($ilo_value) - ($ihi_value))
let amp_guess = sqrt(aguess)
set aguess_value = "$&aguess"
set guess_value = "$&amp_guess"
alterparam amp = $guess_value
reset
alter vhold dc = $hold_value
tran 5n 3u
meas tran imid avg i(vhold) from=1u to=3u
if imid * ($ilo_value) le 0
  let aset = 0.13^2 + (($aguess_value) - 0.13^2) * ($ilo_value) / (($ilo_value) - imid)
else
  let aset = ($aguess_value) + (0.17^2 - ($aguess_value)) * imid / (imid - ($ihi_value))
end
let amp_set_mv = sqrt(aset) * 1e3
let kdet_na_per_mv = (($ihi_value) - ($ilo_value)) / 40 * 1e9
print amp_set_mv kdet_na_per_mv
let aset_v = amp_set_mv * 1e-3
set aset_value = "$&aset_v"
set kdet_value = "$&kdet_na_per_mv"

* set point drift with vctrl, 0.1 V either side of the hold level
alterparam amp = $aset_value
reset
let vlow = ($hold_value) - 0.1
set vlow_value = "$&vlow"
alter vhold dc = $vlow_value
tran 5n 3u
meas tran idown avg i(vhold) from=1u to=3u
set idown_value = "$&idown"
reset
let vhigh = ($hold_value) + 0.1
set vhigh_value = "$&vhigh"
alter vhold dc = $vhigh_value
tran 5n 3u
meas tran iup avg i(vhold) from=1u to=3u
let set_drift_mv_per_v = -(iup - ($idown_value)) / 0.2 / (($kdet_value) * 1e-9)
print set_drift_mv_per_v

* ripple at the set point, with vctrl held through 10 Mohm, and the kick of the gates on vref
alterparam rhold=1e7
reset
alter vhold dc = $hold_value
tran 5n 3u
meas tran vmax max v(vctrl) from=2u to=3u
meas tran vmin min v(vctrl) from=2u to=3u
meas tran kmax max v(vref) from=2u to=3u
meas tran kmin min v(vref) from=2u to=3u
let ripple_mv = (vmax - vmin) * 1e3
let kick_mv = (kmax - kmin) / 2 * 1e3
print ripple_mv kick_mv

* clamps from DC: no amplitude, then both w far above vref
alterparam rhold=1e15
alterparam amp=0
reset
op
let clamp_low_v = v(vctrl)
print clamp_low_v
let whigh = v(vri) + 0.5
set whigh_value = "$&whigh"
alter vw1 dc = $whigh_value
alter vw2 dc = $whigh_value
op
let clamp_high_v = v(vctrl)
print clamp_high_v

.endc

.end
