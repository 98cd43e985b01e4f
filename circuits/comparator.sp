* comparator: PMOS pair with an Allstot hysteresis load and two matched output stages

.subckt comparator inp inn out outb ib pd avdd vss

* local pd inverter
xmpdinv_p pdb pd avdd avdd sg13_hv_pmos w=1u l=0.5u
xmpdinv_n pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* bias input, 10 uA sunk at ib
* The diode closes through a pass device so that in pd the gate can go to avdd while the pin goes to vss.
xmbias ib bp avdd avdd sg13_hv_pmos w=13u l=2u ng=2     ; Vov about 0.25 V at 10 uA, same unit as the tail
xmpass ib pd bp avdd sg13_hv_pmos w=1u l=0.5u
xmbias_off bp pdb avdd avdd sg13_hv_pmos w=1u l=0.5u
xmpin_off ib pd vss vss sg13_hv_nmos w=1u l=0.5u

* tail, 10 uA
xmtail tail bp avdd avdd sg13_hv_pmos w=13u l=2u ng=2

* input pair in its own n-well
xm1 a inp tail tail sg13_hv_pmos w=40u l=2u ng=4       ; large area for offset, Vov about 0.14 V
xm2 b inn tail tail sg13_hv_pmos w=40u l=2u ng=4

* hysteresis load
* The cross-coupled devices are 0.975 of the diodes, which sets the trip points near +-1.7 mV.
xm3a a a vss vss sg13_hv_nmos w=4u l=6u                ; Vov about 0.28 V at balance
xm3b b b vss vss sg13_hv_nmos w=4u l=6u
xm5a a b vss vss sg13_hv_nmos w=3.9u l=6u
xm5b b a vss vss sg13_hv_nmos w=3.9u l=6u

* output stage for out, x falls when inp rises
xm7 px a vss vss sg13_hv_nmos w=1.2u l=6u              ; 0.3 of the diode, about 3 uA when switched
xm9 px px avdd avdd sg13_hv_pmos w=2u l=1u
xm10 x px avdd avdd sg13_hv_pmos w=2u l=1u
xm8 x b vss vss sg13_hv_nmos w=1.2u l=6u

* matched output stage for outb
xm7b py b vss vss sg13_hv_nmos w=1.2u l=6u
xm9b py py avdd avdd sg13_hv_pmos w=2u l=1u
xm10b y py avdd avdd sg13_hv_pmos w=2u l=1u
xm8b y a vss vss sg13_hv_nmos w=1.2u l=6u

* output inverters
xminv_p out x avdd avdd sg13_hv_pmos w=2u l=0.5u
xminv_n out x vss vss sg13_hv_nmos w=1u l=0.5u
xminvb_p outb y avdd avdd sg13_hv_pmos w=2u l=0.5u
xminvb_n outb y vss vss sg13_hv_nmos w=1u l=0.5u

* power-down clamps, outputs low
xmoff_tail tail pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xmoff_a a pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xmoff_b b pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xmoff_px px pdb avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xmoff_py py pdb avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xmoff_x x pdb avdd avdd sg13_hv_pmos w=0.5u l=0.5u
xmoff_y y pdb avdd avdd sg13_hv_pmos w=0.5u l=0.5u

* wire estimates
cw_a a vss 5f
cw_b b vss 5f
cw_x x vss 3f
cw_y y vss 3f
cw_out out vss 5f
cw_outb outb vss 5f

.ends
