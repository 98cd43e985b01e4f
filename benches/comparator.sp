Comparator: rise-to-rise skew through the down-shifter, hysteresis and supply current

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

* w node: 150 mV at 2 MHz about vref (near half of avdd), jumping from 0 V at release
* The 5 kohm stands for the source follower and 0.3 pF for the wire at w.
.param vw={0.5*vdd}
vwdc wdc 0 pwl(0 0 1u 0 1.2u {vw})
vwac wsrc wdc sin(0 0.15 2meg 1.2u)
rw wsrc w 5k
cw w 0 0.3p

* low-pass copy for inn, as in the top level
xrlp w inn vss rhigh w=0.5u l=100u b=0
xclp inn vss cap_cmim w=40u l=40u

* ph_raw0 and ph_raw2 with the sequencer's input pins as loads
* d1 carries seven flip-flop clocks and two gates (25 fF), d1b two gates (6 fF), each with 5 fF of wire.
xdut1 w inn out1 outb1 ib1 pd avdd1 vss comparator
xld1 out1 outb1 d1 d1b avdd1 dvdd vss ls_down
cd1 d1 0 30f
cd1b d1b 0 11f

* hysteresis: a slow triangle against a fixed threshold
vhp hpsrc 0 pwl(0 {vw-12m} 2u {vw-12m} 10u {vw+12m} 18u {vw-12m})
rhp hpsrc hp 5k
vhn hnsrc 0 {vw}
rhn hnsrc hn 5k
chn hn 0 1p
xdut2 hp hn out2 outb2 ib2 pd avdd2 vss comparator
xld2 out2 outb2 d2 d2b avdd2 dvdd vss ls_down
cd2 d2 0 30f
cd2b d2b 0 11f

.control
set num_threads=1
save wsrc wdc w inn d1 d1b hp hn out2 i(vavdd1) avdd1 dvdd
tran 0.2n 18u 0 0.5n
let half = 0.5 * v(avdd1)[0]
let dhalf = 0.5 * v(dvdd)[0]
let sine = v(wsrc) - v(wdc)
let diff2 = v(hp) - v(hn)

* ph_raw0 after the sine's rising zero, ph_raw2 after its falling zero, two settled cycles each
meas tran t_up1 when sine=0 rise=1 td=16u
meas tran t_ph0_1 when v(d1)=$&dhalf rise=1 td=$&t_up1
meas tran t_down1 when sine=0 fall=1 td=16u
meas tran t_ph2_1 when v(d1b)=$&dhalf rise=1 td=$&t_down1
meas tran t_up2 when sine=0 rise=1 td=16.9u
meas tran t_ph0_2 when v(d1)=$&dhalf rise=1 td=$&t_up2
meas tran t_down2 when sine=0 fall=1 td=16.9u
meas tran t_ph2_2 when v(d1b)=$&dhalf rise=1 td=$&t_down2
let cmp_delay_rise_ns = 0.5e9 * (t_ph0_1 - t_up1 + t_ph0_2 - t_up2)
let cmp_delay_fall_ns = 0.5e9 * (t_ph2_1 - t_down1 + t_ph2_2 - t_down2)
let cmp_skew_ns = abs(cmp_delay_rise_ns - cmp_delay_fall_ns)
print cmp_delay_rise_ns cmp_delay_fall_ns cmp_skew_ns

* hysteresis
meas tran t_trip_up when v(out2)=$&half rise=1 td=2u
meas tran t_trip_down when v(out2)=$&half fall=1 td=2u
meas tran v_trip_up find diff2 at=t_trip_up
meas tran v_trip_down find diff2 at=t_trip_down
let cmp_hyst_mv = (v_trip_up - v_trip_down) * 1e3
let cmp_trip_mid_mv = 0.5 * (v_trip_up + v_trip_down) * 1e3
print cmp_hyst_mv cmp_trip_mid_mv

* supply current, active and in pd
meas tran i_active avg i(vavdd1) from=16u to=18u
meas tran i_off avg i(vavdd1) from=0.5u to=0.95u
let cmp_iq_ua = -i_active * 1e6
let cmp_pd_na = -i_off * 1e9
print cmp_iq_ua cmp_pd_na

* low-pass after release
meas tran inn_min min v(inn) from=17u to=18u
meas tran inn_max max v(inn) from=17u to=18u
meas tran w_dc find v(wdc) at=17u
let settle_level = w_dc - 0.01
meas tran t_inn when v(inn)=$&settle_level rise=1
let inn_ripple_mv = 0.5 * (inn_max - inn_min) * 1e3
let inn_settle_us = t_inn * 1e6 - 1.2
print inn_ripple_mv inn_settle_us
.endc

.end
