agc_loop bench: amplitude loop gain, reduced model around the transistor agc and damp

* The envelope of the resonator is modelled as C_r dA/dt = -A0 G_v vctrl and the
* detector as i = K_det A. G_v comes from the damp block and K_det from the agc
* block in this run, and the agc's own output network stays in transistors.

.param amp=0.14 gp=3u kdet=1.6u cres=5.2p

Vdd avdd 0 {vdd}
Vr vri 0 1.7
Rr vri vref 1k

* G_v from one damping block
Iibd 0 nbd 6.4u
xMbd nbd nbd 0 0 sg13_hv_nmos w=4u l=4u
xMsd ibd nbd 0 0 sg13_hv_nmos w=4u l=4u
Vwd wdi 0 1.71
Rwd wdi wd 1k
Vcd vcd 0 1.07
Vzd zd 0 0.7
xdamp wd vref vcd zd ibd 0 avdd 0 damp

* K_det from an agc with vctrl held
Iibk 0 nbk 2.5u
xMbk nbk nbk 0 0 sg13_hv_nmos w=8u l=4u
xMsk ibk nbk 0 0 sg13_hv_nmos w=8u l=4u
Vw1 w1i 0 sin(1.7 {amp} 2meg 0 0 0)
Rw1 w1i w1 1k
Vw2 w2i 0 sin(1.7 {amp} 2meg 0 0 -90)
Rw2 w2i w2 1k
Vhold vh 0 1.07
xkdet w1 w2 vref ibk vh 0 avdd 0 agc

* loop, opened at vt
Iib 0 nb 2.5u
xMb nb nb 0 0 sg13_hv_nmos w=8u l=4u
xMs ib nb 0 0 sg13_hv_nmos w=8u l=4u
Vq qi 0 1.7
Rq1 qi q1 1k
Rq2 qi q2 1k
xdut q1 q2 vref ib vctrl 0 avdd 0 agc
* DC hold of vctrl at the operating point, open above a few hertz
Lhold vctrl vop 1e6
Vop vop 0 1.07
Vt vt 0 dc 0 ac 1
Gplant amp 0 vt 0 {gp}
Cres amp 0 {cres}
Rres amp 0 1e15
Gdet 0 vctrl amp 0 {kdet}

.control
set num_threads=1

* G_v at the damping zero
dc vcd 1.06 1.08 0.02
let idamp = i(vzd)
alter vwd dc=1.69
dc vcd 1.06 1.08 0.02
let gdv = -(dc1.idamp - i(vzd)) / 0.02
let gv_us_per_v = (gdv[1] - gdv[0]) / 0.02 * 1e6
print gv_us_per_v
set gv_value = "$&gv_us_per_v"

* K_det at 140 and 160 mV
alterparam amp=0.14
reset
tran 5n 6u 0 5n
meas tran ilo avg i(vhold) from=4u to=6u
set ilo_value = "$&ilo"
alterparam amp=0.16
reset
tran 5n 6u 0 5n
meas tran ihi avg i(vhold) from=4u to=6u
let kdet_na_per_mv = (ihi - $ilo_value) / 20 * 1e9
print kdet_na_per_mv

* loop gain
let gp_v = $gv_value * 1e-6 * 0.15
let kdet_v = kdet_na_per_mv * 1e-6
set gp_value = "$&gp_v"
set kdet_value = "$&kdet_v"
alterparam gp = $gp_value
alterparam kdet = $kdet_value
reset
ac dec 40 1k 100meg
let loop = -v(vctrl) / v(vt)
let loop_db = db(loop)
let back_deg = 180 / pi * cph(-loop)
meas ac xover when loop_db=0
meas ac pm_deg find back_deg at=xover
let xover_khz = xover / 1e3
print xover_khz pm_deg
.endc

.end
