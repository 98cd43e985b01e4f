Comparator: delay both ways, hysteresis, skew and supply current

* supplies, dut1 and dut2 on their own avdd sources
vavdd1 avdd1 0 {vdd}
vavdd2 avdd2 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvss vss 0 0

* power-down released at 1 us
vpd srcpd 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpd srcpd pd 1k

* 2.5 uA bias sinks, modelled as the bias block's NMOS mirror
vbench bench 0 {vdd}
ibref1 bench nref1 2.5u
xmref1 nref1 nref1 vss vss sg13_hv_nmos w=4u l=4u
xmsink1 ib1 nref1 vss vss sg13_hv_nmos w=4u l=4u
ibref2 bench nref2 2.5u
xmref2 nref2 nref2 vss vss sg13_hv_nmos w=4u l=4u
xmsink2 ib2 nref2 vss vss sg13_hv_nmos w=4u l=4u

* w node: 150 mV at 2 MHz, jumping from 0 V to 1.7 V at release
* The 5 kohm stands for the source follower and 0.3 pF for the wire at w.
vwdc wdc 0 pwl(0 0 1u 0 1.2u 1.7)
vwac wsrc wdc sin(0 0.15 2meg 1.2u)
rw wsrc w 5k
cw w 0 0.3p

* low-pass copy for inn, 500 kohm and 2 pF
xrlp w inn vss rhigh w=0.5u l=154u
xclp inn vss cap_cmim w=36.5u l=36.5u

xdut1 w inn out1 outb1 ib1 pd avdd1 vss comparator
xld1 out1 outb1 d1 d1b avdd1 dvdd vss ls_down
cd1 d1 0 10f
cd1b d1b 0 10f

* hysteresis: a slow triangle against a fixed threshold
vhp hpsrc 0 pwl(0 1.69 2u 1.69 7u 1.71 12u 1.69)
rhp hpsrc hp 5k
vhn hnsrc 0 1.7
rhn hnsrc hn 5k
chn hn 0 1p
xdut2 hp hn out2 outb2 ib2 pd avdd2 vss comparator
xld2 out2 outb2 d2 d2b avdd2 dvdd vss ls_down
cd2 d2 0 10f
cd2b d2b 0 10f

.control
set num_threads=1
save w inn out1 outb1 hp hn out2 i(vavdd1) avdd1
tran 0.2n 14u 0 0.5n
let half = 0.5 * v(avdd1)[0]
let diff1 = v(w) - v(inn)
let diff2 = v(hp) - v(hn)

* delays in the settled part
meas tran t_up when diff1=0 rise=1 td=12u
meas tran t_out_rise when v(out1)=$&half rise=1 td=12u
meas tran t_down when diff1=0 fall=1 td=$&t_up
meas tran t_out_fall when v(out1)=$&half fall=1 td=$&t_down
meas tran t_outb_rise when v(outb1)=$&half rise=1 td=$&t_down
let cmp_delay_rise_ns = (t_out_rise - t_up) * 1e9
let cmp_delay_fall_ns = (t_out_fall - t_down) * 1e9
let cmp_delay_outb_ns = (t_outb_rise - t_down) * 1e9
let cmp_skew_ns = abs(cmp_delay_rise_ns - cmp_delay_fall_ns)
print cmp_delay_rise_ns cmp_delay_fall_ns cmp_delay_outb_ns cmp_skew_ns

* hysteresis
meas tran t_trip_up when v(out2)=$&half rise=1 td=2u
meas tran t_trip_down when v(out2)=$&half fall=1 td=2u
meas tran v_trip_up find diff2 at=t_trip_up
meas tran v_trip_down find diff2 at=t_trip_down
let cmp_hyst_mv = (v_trip_up - v_trip_down) * 1e3
let cmp_trip_mid_mv = 0.5 * (v_trip_up + v_trip_down) * 1e3
print cmp_hyst_mv cmp_trip_mid_mv

* supply current, active and in pd
meas tran i_active avg i(vavdd1) from=12u to=14u
meas tran i_off avg i(vavdd1) from=0.5u to=0.95u
let cmp_iq_ua = -i_active * 1e6
let cmp_pd_na = -i_off * 1e9
print cmp_iq_ua cmp_pd_na

* low-pass after release
meas tran inn_min min v(inn) from=13u to=14u
meas tran inn_max max v(inn) from=13u to=14u
meas tran t_inn when v(inn)=1.69 rise=1
let inn_ripple_mv = 0.5 * (inn_max - inn_min) * 1e3
let inn_settle_us = t_inn * 1e6 - 1.2
print inn_ripple_mv inn_settle_us
.endc

.end
