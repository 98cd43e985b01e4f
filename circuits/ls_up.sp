* ls_up: dvdd to avdd latch shifter

.subckt ls_up in out outb avdd dvdd vss

* input inverter on dvdd
xmi_p inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xmi_n inb in vss vss sg13_lv_nmos w=0.5u l=0.13u

* pull-downs see only 1.08 V of gate drive at the low end of dvdd
xmn1 nb in vss vss sg13_hv_nmos w=4u l=0.45u          ; strong enough to flip the weak load at 1.08 V
xmn2 na inb vss vss sg13_hv_nmos w=4u l=0.45u

* weak cross-coupled load on avdd
xmp1 nb na avdd avdd sg13_hv_pmos w=0.5u l=2u         ; long and narrow so the pull-downs win at 3.6 V
xmp2 na nb avdd avdd sg13_hv_pmos w=0.5u l=2u

* output inverters
xmo_p out nb avdd avdd sg13_hv_pmos w=2u l=0.5u
xmo_n out nb vss vss sg13_hv_nmos w=1u l=0.5u
xmob_p outb na avdd avdd sg13_hv_pmos w=2u l=0.5u
xmob_n outb na vss vss sg13_hv_nmos w=1u l=0.5u

* wire estimates
cw_na na vss 2f
cw_nb nb vss 2f
cw_out out vss 5f
cw_outb outb vss 5f

.ends
