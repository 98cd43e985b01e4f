* 8-bit binary-weighted PMOS current DAC
.subckt dac iref b0 b1 b2 b3 b4 b5 b6 b7 ib iref_r pd avdd vss

* power-down inverter, minimum size because it only drives switch gates
xinvp pdb pd avdd avdd sg13_hv_pmos w=2u l=0.5u
xinvn pdb pd vss vss sg13_hv_nmos w=1u l=0.5u

* reference input, 108 units carry 5 uA
* The 0.5u/30u unit finger runs at 0.47 V of overdrive, and its 15 um2 of gate keeps the unit sigma near 1%.
xref g g avdd avdd sg13_hv_pmos w=54u l=30u ng=108
xpass g pd iref avdd sg13_hv_pmos w=4u l=0.5u
* The pass device is a PMOS because g sits only 1.1 V below avdd.

* bit sources, 2^k unit fingers each
xs0 d0 g avdd avdd sg13_hv_pmos w=0.5u l=30u ng=1
xs1 d1 g avdd avdd sg13_hv_pmos w=1u l=30u ng=2
xs2 d2 g avdd avdd sg13_hv_pmos w=2u l=30u ng=4
xs3 d3 g avdd avdd sg13_hv_pmos w=4u l=30u ng=8
xs4 d4 g avdd avdd sg13_hv_pmos w=8u l=30u ng=16
xs5 d5 g avdd avdd sg13_hv_pmos w=16u l=30u ng=32
xs6 d6 g avdd avdd sg13_hv_pmos w=32u l=30u ng=64
xs7 d7 g avdd avdd sg13_hv_pmos w=64u l=30u ng=128

* unscaled copy of the reference for the AGC's set point
* 32 unit fingers give 32/108 of iref, 1.48 uA, with no bit switch in its path, so V_R = I_r R follows
* iref alone and not the code. It adds 9% to the gate area on g.
xsr iref_r g avdd avdd sg13_hv_pmos w=16u l=30u ng=32

* bit switches, sized to drop under 20 mV at each bit current
* An unselected source sits in triode at zero current, so it adds nothing to ib.
xw0 d0 b0 ib vss sg13_hv_nmos w=1u l=0.5u
xw1 d1 b1 ib vss sg13_hv_nmos w=1u l=0.5u
xw2 d2 b2 ib vss sg13_hv_nmos w=1u l=0.5u
xw3 d3 b3 ib vss sg13_hv_nmos w=1u l=0.5u
xw4 d4 b4 ib vss sg13_hv_nmos w=1u l=0.5u
xw5 d5 b5 ib vss sg13_hv_nmos w=2u l=0.5u
xw6 d6 b6 ib vss sg13_hv_nmos w=2u l=0.5u
xw7 d7 b7 ib vss sg13_hv_nmos w=4u l=0.5u

* release preset of g
* The unit gates put about 10 pF on g, which iref alone would take 2.5 us to pull down to its level.
* A cap emptied in power-down is joined to g at release, and the shared charge lands g a little below
* its level, from where the diode settles it fast. It stays joined, with no static current either way.
xcpre pre vss cap_cmim w=66u l=66u                      ; grown with the gate area that xsr adds
xspre pre pd vss vss sg13_hv_nmos w=1u l=0.5u
xsjn g pdb pre vss sg13_hv_nmos w=2u l=0.5u
xsjp g pd pre avdd sg13_hv_pmos w=2u l=0.5u

* power-down pulls, small because they carry no current
xpug g pdb avdd avdd sg13_hv_pmos w=2u l=0.5u
xpdi iref pd vss vss sg13_hv_nmos w=2u l=0.5u

* wire estimates
cw_g g vss 50f
cw_ib ib vss 30f
.ends dac
