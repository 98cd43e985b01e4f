Level shifters: ls_up and ls_down delays and static current

* supplies, each shifter on its own pair
vavdd_u avdd_u 0 {vdd}
vdvdd_u dvdd_u 0 {dvdd}
vavdd_d avdd_d 0 {vdd}
vdvdd_d dvdd_d 0 {dvdd}
vvss vss 0 0

* ls_up: 2 MHz at dvdd level through 1 kohm, 2 ns edges
vup srcup 0 pulse(0 {dvdd} 100n 2n 2n 248n 500n)
rup srcup upin 1k
cup upin 0 5f
xup upin upout upoutb avdd_u dvdd_u vss ls_up
* gate load of the DAC switches and pd inputs
cupout upout 0 20f
cupoutb upoutb 0 20f

* ls_down: complementary avdd-level edges as from the comparator, 5 ns edges
vdn srcdn 0 pulse(0 {vdd} 100n 5n 5n 245n 500n)
vdnb srcdnb 0 pulse({vdd} 0 100n 5n 5n 245n 500n)
rdn srcdn dnin 1k
rdnb srcdnb dninb 1k
xdn dnin dninb dnout dnoutb avdd_d dvdd_d vss ls_down
* sequencer inputs as at ph_raw0 (seven flip-flop clocks and two gates) and ph_raw2 (two gates)
cdnout dnout 0 30f
cdnoutb dnoutb 0 11f

.control
set num_threads=1
save upin upout upoutb dnin dninb dnout dnoutb avdd_u dvdd_u i(vavdd_u) i(vdvdd_u) i(vavdd_d) i(vdvdd_d)
tran 0.1n 2.1u 0 0.2n
let half_a = 0.5 * v(avdd_u)[0]
let half_d = 0.5 * v(dvdd_u)[0]

* ls_up delay, the slower of the two edges
meas tran tu_in_r when v(upin)=$&half_d rise=2
meas tran tu_out_r when v(upout)=$&half_a rise=2
meas tran tu_in_f when v(upin)=$&half_d fall=2
meas tran tu_out_f when v(upout)=$&half_a fall=2
let lsu_delay_rise_ns = (tu_out_r - tu_in_r) * 1e9
let lsu_delay_fall_ns = (tu_out_f - tu_in_f) * 1e9
let lsu_delay_ns = max(lsu_delay_rise_ns, lsu_delay_fall_ns)
print lsu_delay_rise_ns lsu_delay_fall_ns lsu_delay_ns

* ls_down delay and skew
* Rising edges of out and outb carry the phases, so their match is the skew that counts.
meas tran td_in_r when v(dnin)=$&half_a rise=2
meas tran td_out_r when v(dnout)=$&half_d rise=2
meas tran td_inb_r when v(dninb)=$&half_a rise=2
meas tran td_outb_r when v(dnoutb)=$&half_d rise=2
meas tran td_in_f when v(dnin)=$&half_a fall=2
meas tran td_out_f when v(dnout)=$&half_d fall=2
let lsd_delay_rise_ns = (td_out_r - td_in_r) * 1e9
let lsd_delay_outb_ns = (td_outb_r - td_inb_r) * 1e9
let lsd_delay_fall_ns = (td_out_f - td_in_f) * 1e9
let lsd_delay_ns = max(lsd_delay_rise_ns, lsd_delay_fall_ns)
let lsd_skew_ns = abs(lsd_delay_rise_ns - lsd_delay_outb_ns)
let lsd_rise_fall_ns = abs(lsd_delay_rise_ns - lsd_delay_fall_ns)
print lsd_delay_rise_ns lsd_delay_outb_ns lsd_delay_fall_ns lsd_delay_ns lsd_skew_ns lsd_rise_fall_ns

* static current, inputs steady high and then steady low
meas tran iu_high avg i(vavdd_u) from=1.25u to=1.35u
meas tran iu_low avg i(vavdd_u) from=1.5u to=1.6u
meas tran iud_high avg i(vdvdd_u) from=1.25u to=1.35u
meas tran iud_low avg i(vdvdd_u) from=1.5u to=1.6u
meas tran id_high avg i(vavdd_d) from=1.25u to=1.35u
meas tran id_low avg i(vavdd_d) from=1.5u to=1.6u
meas tran idd_high avg i(vdvdd_d) from=1.25u to=1.35u
meas tran idd_low avg i(vdvdd_d) from=1.5u to=1.6u
let lsu_static_na = -0.5 * (iu_high + iu_low + iud_high + iud_low) * 1e9
let lsd_static_na = -0.5 * (id_high + id_low + idd_high + idd_low) * 1e9
let ls_static_na = max(lsu_static_na, lsd_static_na)
print lsu_static_na lsd_static_na ls_static_na
.endc

.end
