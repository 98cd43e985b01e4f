* voltage differencing buffered amplifier, PMOS pair into grounded cmim, PMOS follower
.subckt vdba p n z w itail ibf pd avdd vss

* power-down inverter, minimum size because it only drives switch gates
xinvp pdb pd avdd avdd sg13_hv_pmos w=2u l=0.5u
xinvn pdb pd vss vss sg13_hv_nmos w=1u l=0.5u

* tail, 1:3.5 from the squarer sink
* 280u/2u gives 0.13 V of Vdsat at 22 uA and 0.19 V at code 255, where the stack's window is tightest.
xtd itail itail avdd avdd sg13_hv_pmos w=80u l=2u ng=4
xtail cs itail avdd avdd sg13_hv_pmos w=280u l=2u ng=14

* input pair, one well on the common source
* 17.5u/2u gives 0.32 V of overdrive (2 I_D / g_m) at 11 uA a side, which is g_m = 70 uS at the 2 MHz
* code. The overdrive sits at the low end of its range because the pair's V_SG is the largest item of
* the stack at code 255. The pair is kept small because its gate capacitance kicks the common source
* back into the reference input, and its offset is removed at the comparators.
xmp dl p cs cs sg13_hv_pmos w=17.5u l=2u
xmn z n cs cs sg13_hv_pmos w=17.5u l=2u

* mirror load, 40u/2u for 0.14 V of Vdsat, 0.20 V at code 255 and the slow corner
* Short, so that its pole on dl stays above 100 MHz. Its offset is removed at the comparators.
xld dl dl vss vss sg13_hv_nmos w=40u l=2u ng=4
xlz z dl vss vss sg13_hv_nmos w=40u l=2u ng=4

* integrating capacitor, 5.3 pF so that 5.4 pF in all meets g_m = 67.6 uS at 2.00 MHz
xcz z vss cap_cmim w=59.4u l=59.4u

* follower bias, 1:4 from the squarer sink, 96u/2u for 0.2 V of overdrive
xfd ibf ibf avdd avdd sg13_hv_pmos w=24u l=2u
xfs w ibf avdd avdd sg13_hv_pmos w=96u l=2u ng=4

* source follower in its own well
* 288u/1u gives g_m of 0.43 mS at 25 uA and keeps V_SG, which sets z below vref, to 0.90 V at code 255
* and the slow corner. Each degree of lag here costs about 1.2 uS of damping.
xfol vss z w w sg13_hv_pmos w=288u l=1u ng=24

* power-down pulls, small because they carry no current
xput itail pdb avdd avdd sg13_hv_pmos w=2u l=0.5u
xpuf ibf pdb avdd avdd sg13_hv_pmos w=2u l=0.5u
xpdz z pd vss vss sg13_hv_nmos w=2u l=0.5u
xpdw w pd vss vss sg13_hv_nmos w=2u l=0.5u
.ends vdba
