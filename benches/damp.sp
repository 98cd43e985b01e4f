damp block bench: g_d against vctrl, residual current, linearity, power-down

Vdd avdd 0 {vdd}
Vpd pdi 0 0
Rpd pdi pd 1k

* squarer copy of about 6.4 uA, sunk by an NMOS mirror
Iib 0 nb 6.4u
xMb nb nb 0 0 sg13_hv_nmos w=4u l=4u
xMs ib nb 0 0 sg13_hv_nmos w=4u l=4u

* resonator side
Vw wi 0 1.7
Rw wi w 1k
Vr vri 0 1.7
Rr vri vref 1k
Vc vci 0 1.07
Rc vci vctrl 1k
Vz z 0 0.7
Cw_w w 0 0.3p

xdut w vref vctrl z ib pd avdd 0 damp

.control
set num_threads=1

* g_d from w = vref +- 10 mV
alter vw dc=1.69
dc vc 0.6 1.6 0.01
alter vw dc=1.71
dc vc 0.6 1.6 0.01
alter vw dc=1.70
dc vc 0.6 1.6 0.01
let gd = -(dc2.i(vz) - dc1.i(vz)) / 0.02 * 1e6
let vctrl = dc3.v(vctrl)
let idc = dc3.i(vz) * 1e9
let gd_min_us = vecmin(gd)
let gd_max_us = vecmax(gd)
let vdd_v = v(avdd)[0]
set vdd_value = "$&vdd_v"
meas dc vctrl_zero_v find v(vctrl) when gd=0
meas dc idc_na find idc at=vctrl_zero_v
meas dc gd_0p85_us find gd at=0.85
meas dc gd_1p07_us find gd at=1.07
meas dc gd_1p30_us find gd at=1.30
print gd_min_us gd_max_us

* large signal at the clamp edges, +-150 mV against +-10 mV
alter vc dc=1.30
dc vw 1.55 1.85 0.15
let iz = i(vz)
let gd_large = -(iz[2] - iz[0]) / 0.3 * 1e6
let gd_small = dc3.gd_1p30_us
let gd_comp_pct = 100 * (1 - gd_large / gd_small)
print gd_comp_pct

* conductance at z with g_d near zero
alter vc dc=1.07
dc vz 0.6 0.9 0.3
let iz = i(vz)
let gz_ns = -(iz[1] - iz[0]) / 0.3 * 1e9
print gz_ns

* power-down, with the squarer's copy stopped and z tied low as the VDBA does
alter vpd dc=$vdd_value
alter iib dc=0
alter vz dc=0
op
let ipd_na = -i(vdd) * 1e9
let iz_pd_na = i(vz) * 1e9
print ipd_na iz_pd_na
.endc

.end
