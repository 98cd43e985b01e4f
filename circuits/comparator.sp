* comparator: resistor-loaded preamplifier, Allstot hysteresis stage, matched output stages

.subckt comparator inp inn out outb ib pd avdd vss

* local pd inverter
xmpdinv_p pdb pd avdd avdd sg13_hv_pmos w=1u l=0.5u
xmpdinv_n pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* bias input, 2.5 uA sunk at ib
* The diode closes through a pass device so that in pd the gate can go to avdd while the pin goes to vss.
xmbias ib bp avdd avdd sg13_hv_pmos w=6.5u l=2u         ; one finger, each tail below takes two
xmpass ib pd bp avdd sg13_hv_pmos w=1u l=0.5u
xmbias_off bp pdb avdd avdd sg13_hv_pmos w=1u l=0.5u
xmpin_off ib pd vss vss sg13_hv_nmos w=1u l=0.5u

* preamplifier, 5 uA tail
* The pair's well sits on avdd rather than on the tail. The tail follows inp through each low
* half-cycle, and a well on it would couple that half-wave into the low-pass copy at inn, which
* moves the falling crossing against the rising one.
xmtail1 tail1 bp avdd avdd sg13_hv_pmos w=13u l=2u ng=2
xm1 pa inp tail1 avdd sg13_hv_pmos w=40u l=2u ng=4     ; large area for offset, Vov about 0.1 V
xm2 pb inn tail1 avdd sg13_hv_pmos w=40u l=2u ng=4
xr1 pa vss vss rhigh w=1u l=222u                       ; 360 kohm, gain about 18, output near 0.9 V
xr2 pb vss vss rhigh w=1u l=222u                       ; 1 um wide, which halves the mismatch of 0.5 um

* kick balance, an NMOS pair on the same inputs with its drains on avdd
* Its tail follows inp through each high half-cycle, so inn takes the same overlap kick in both
* halves and the kick no longer moves one crossing against the other. Twice the PMOS width balances
* the two kicks at tt. Its offset does not reach the outputs.
xmkb kd bp avdd avdd sg13_hv_pmos w=1.3u l=2u          ; 0.5 uA
xmkd kd kd vss vss sg13_hv_nmos w=2u l=4u
xmks tailk kd vss vss sg13_hv_nmos w=2u l=4u
xmk1 avdd inp tailk vss sg13_hv_nmos w=80u l=2u ng=8
xmk2 avdd inn tailk vss sg13_hv_nmos w=80u l=2u ng=8

* hysteresis stage, 5 uA tail
* The cross-coupled devices are 1.4 times the diodes, which latches with about 40 mV of hysteresis
* here. The preamplifier divides that by its gain, which is highest at the slow corner.
xmtail2 tail2 bp avdd avdd sg13_hv_pmos w=13u l=2u ng=2
xm3 a pb tail2 tail2 sg13_hv_pmos w=4u l=1u
xm4 b pa tail2 tail2 sg13_hv_pmos w=4u l=1u
xm5a a a vss vss sg13_hv_nmos w=1u l=2u
xm5b b b vss vss sg13_hv_nmos w=1u l=2u
xm6a a b vss vss sg13_hv_nmos w=1.4u l=2u
xm6b b a vss vss sg13_hv_nmos w=1.4u l=2u

* output stage for out, x falls when inp rises
xm7 px a vss vss sg13_hv_nmos w=0.5u l=2u              ; half the diode, about 2.5 uA when switched
xm9 px px avdd avdd sg13_hv_pmos w=1u l=1u
xm10 x px avdd avdd sg13_hv_pmos w=1u l=1u
xm8 x b vss vss sg13_hv_nmos w=0.5u l=2u

* matched output stage for outb
xm7b py b vss vss sg13_hv_nmos w=0.5u l=2u
xm9b py py avdd avdd sg13_hv_pmos w=1u l=1u
xm10b y py avdd avdd sg13_hv_pmos w=1u l=1u
xm8b y a vss vss sg13_hv_nmos w=0.5u l=2u

* output inverters
xminv_p out x avdd avdd sg13_hv_pmos w=2u l=0.5u
xminv_n out x vss vss sg13_hv_nmos w=1u l=0.5u
xminvb_p outb y avdd avdd sg13_hv_pmos w=2u l=0.5u
xminvb_n outb y vss vss sg13_hv_nmos w=1u l=0.5u

* power-down clamps, out low and outb high
* The complementary state lets each down-shifter come up on the switched rail with its latch already
* decided, instead of half way between the rails.
xmoff_t1 tail1 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xmoff_t2 tail2 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xmoff_k tailk pdb avdd avdd sg13_hv_pmos w=0.5u l=0.5u   ; to avdd, so the kick pair stays off whatever inn holds
xmoff_a a pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xmoff_b b pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xmoff_px px pdb avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xmoff_py py pdb avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xmoff_x x pdb avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xmoff_y y pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* wire estimates
cw_pa pa vss 5f
cw_pb pb vss 5f
cw_tailk tailk vss 5f
cw_a a vss 3f
cw_b b vss 3f
cw_x x vss 3f
cw_y y vss 3f
cw_out out vss 5f
cw_outb outb vss 5f

.ends
