* ls_down: avdd to dvdd differential shifter

.subckt ls_down in inb out outb avdd dvdd vss

* thick-oxide pull-downs take the avdd-level gates
* avdd is not used inside, it only keeps the port list common to the shifters.
xmn1 nb in vss vss sg13_hv_nmos w=1u l=0.45u          ; Vgs 3.3 V against a 1.2 V PMOS, wins easily
xmn2 na inb vss vss sg13_hv_nmos w=1u l=0.45u

* cross-coupled load on dvdd
xmp1 nb na dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u
xmp2 na nb dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u

* output inverters
* Sized for the uneven loads: ph_raw0 clocks the seven counter flip-flops (about 30 fF) and ph_raw2
* drives two gates (about 11 fF). At 3u the rising edges of out and outb differ by about 0.06 ns.
xmo_p out nb dvdd dvdd sg13_lv_pmos w=3u l=0.13u
xmo_n out nb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmob_p outb na dvdd dvdd sg13_lv_pmos w=3u l=0.13u
xmob_n outb na vss vss sg13_lv_nmos w=1.5u l=0.13u

* wire estimates
cw_na na vss 2f
cw_nb nb vss 2f
cw_out out vss 5f
cw_outb outb vss 5f

.ends
