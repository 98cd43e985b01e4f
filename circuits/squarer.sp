* current squarer, dual translinear loop with zero-code replica
.subckt squarer ib ia itail_i itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd avdd vss

* power-down inverter, minimum size because it only drives switch gates
xinvp pdb pd avdd avdd sg13_hv_pmos w=2u l=0.5u
xinvn pdb pd vss vss sg13_hv_nmos w=1u l=0.5u

* I_A input stack
* Every loop device is 40u/10u (0.45 V overdrive at I_A) in its own well with the body on its source.
* This removes the body-effect error of "Linearly Tunable Voltage Differencing Buffered Amplifier", section 3.2.1.
xm1 ia_gate ia_gate avdd avdd sg13_hv_pmos w=40u l=10u ng=4
xm2 x x ia_gate ia_gate sg13_hv_pmos w=40u l=10u ng=4
xpass x pdb ia vss sg13_hv_nmos w=4u l=0.5u
* The NMOS pass drops a few mV at 10 uA and opens the pin in power-down.

* main loop, I4 - I3 = 2 I_B
xm4 b b avdd avdd sg13_hv_pmos w=40u l=10u ng=4
xm3 s x b b sg13_hv_pmos w=40u l=10u ng=4
xc4 s b avdd avdd sg13_hv_pmos w=40u l=10u ng=4

* zero-code replica loop
* It carries 2 I_A through the same devices and drain voltages as the main loop. Subtracting it cancels the
* loop's own offset, which at code 48 would otherwise be comparable with the wanted difference.
xr4 br br avdd avdd sg13_hv_pmos w=40u l=10u ng=4
xr3 sr x br br sg13_hv_pmos w=40u l=10u ng=4
xrc4 sr br avdd avdd sg13_hv_pmos w=40u l=10u ng=4

* I_B input, doubled into the loop
* A gain error in this copy scales I_B alike at every code and ends up in the fitted k.
xnib ib ib vss vss sg13_hv_nmos w=10u l=10u
xnb2 b ib vss vss sg13_hv_nmos w=20u l=10u ng=2

* cascode bias, a quarter copy of I_A into a long diode that sets the cascode sources near 0.35 V
xpc vc ia_gate avdd avdd sg13_hv_pmos w=10u l=10u
xnc vc vc vss vss sg13_hv_nmos w=2u l=15u

* replica sink, high-swing cascode at 2 I_A with 0.2 V of overdrive so that s may sit as low as 0.55 V
xnrc sr vc sr1 vss sg13_hv_nmos w=80u l=8u ng=8
xnr sr1 sr vss vss sg13_hv_nmos w=80u l=8u ng=8
xnoc s vc so1 vss sg13_hv_nmos w=80u l=8u ng=8
xno so1 sr vss vss sg13_hv_nmos w=80u l=8u ng=8

* difference and output copies, unit 2u/8u
* Node s carries I3 + I4 - 2 I_A = I_B^2 / (2 I_A). The tail and follower copies take 4 units, which the
* VDBA mirrors 1:3.5 into the tail (k = 7) and 1:4 into the follower, so that the mirror inputs burn a small
* part of the current. Each I_SQ copy takes 2.
xnout s s vss vss sg13_hv_nmos w=2u l=8u
xoti itail_i s vss vss sg13_hv_nmos w=8u l=8u ng=4
xotq itail_q s vss vss sg13_hv_nmos w=8u l=8u ng=4
xofi ibf_i s vss vss sg13_hv_nmos w=8u l=8u ng=4
xofq ibf_q s vss vss sg13_hv_nmos w=8u l=8u ng=4
xodi idamp_i s vss vss sg13_hv_nmos w=8u l=8u ng=4
xodq idamp_q s vss vss sg13_hv_nmos w=8u l=8u ng=4
xorp iref_rep s vss vss sg13_hv_nmos w=4u l=8u ng=2

* power-down pulls, small because they carry no current
xpua ia_gate pdb avdd avdd sg13_hv_pmos w=2u l=0.5u
xpux x pdb avdd avdd sg13_hv_pmos w=2u l=0.5u
xpub b pdb avdd avdd sg13_hv_pmos w=2u l=0.5u
xpubr br pdb avdd avdd sg13_hv_pmos w=2u l=0.5u
xpdia ia pd vss vss sg13_hv_nmos w=2u l=0.5u
xpdib ib pd vss vss sg13_hv_nmos w=2u l=0.5u
xpds s pd vss vss sg13_hv_nmos w=2u l=0.5u
xpdsr sr pd vss vss sg13_hv_nmos w=2u l=0.5u
xpdvc vc pd vss vss sg13_hv_nmos w=2u l=0.5u

* release preset of vc
* The cascode gates put about 4 pF on vc, which its 2.5 uA would take 2 us to charge. A cap filled to
* avdd in power-down is joined to vc at release and lands it a little above its level, from where
* the diode settles it fast. No static current flows either way.
xcpre pre vss cap_cmim w=36.5u l=36.5u
xspre pre pdb avdd avdd sg13_hv_pmos w=1u l=0.5u
xsjn vc pdb pre vss sg13_hv_nmos w=2u l=0.5u
xsjp vc pd pre avdd sg13_hv_pmos w=2u l=0.5u
.ends squarer
