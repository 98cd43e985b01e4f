* voltage differencing buffered amplifier, PMOS pair into grounded cmim, PMOS follower
.subckt vdba p n z w itail ibf pd avdd vss

* power-down inverter, minimum size because it only drives switch gates
xinvp pdb pd avdd avdd sg13_hv_pmos w=2u l=0.5u
xinvn pdb pd vss vss sg13_hv_nmos w=1u l=0.5u

* tail, 1:4 from the squarer sink
* 240u/2u gives 0.12 V of overdrive at 25 uA, 0.27 V at code 255.
xtd itail itail avdd avdd sg13_hv_pmos w=60u l=2u ng=3
xtail cs itail avdd avdd sg13_hv_pmos w=240u l=2u ng=12

* input pair, one well on the common source
* 15u/2u gives 0.38 V of overdrive at 12.5 uA a side, which is g_m = 65 uS at the 2 MHz code. The pair is
* kept small because its gate capacitance kicks the common source back into the reference input, and its
* offset is removed at the comparators.
xmp dl p cs cs sg13_hv_pmos w=15u l=2u
xmn z n cs cs sg13_hv_pmos w=15u l=2u

* mirror load, 20u/2u for 0.15 V of overdrive
* Short, so that its pole on dl sits near 200 MHz. Its offset is removed at the comparators.
xld dl dl vss vss sg13_hv_nmos w=20u l=2u ng=2
xlz z dl vss vss sg13_hv_nmos w=20u l=2u ng=2

* integrating capacitor, 5.3 pF so that 5.4 pF in all meets g_m = 67.6 uS at 2.00 MHz
xcz z vss cap_cmim w=59.4u l=59.4u

* follower bias, 1:4 from the squarer sink, 96u/2u for 0.2 V of overdrive
xfd ibf ibf avdd avdd sg13_hv_pmos w=24u l=2u
xfs w ibf avdd avdd sg13_hv_pmos w=96u l=2u ng=4

* source follower in its own well
* 144u/1u runs near 0.12 V of overdrive at 25 uA, so its g_m of about 0.4 mS puts the pole near 70 MHz
* with the w load. Each degree of lag here costs about 1.2 uS of damping.
xfol vss z w w sg13_hv_pmos w=144u l=1u ng=12

* power-down pulls, small because they carry no current
xput itail pdb avdd avdd sg13_hv_pmos w=2u l=0.5u
xpuf ibf pdb avdd avdd sg13_hv_pmos w=2u l=0.5u
xpdz z pd vss vss sg13_hv_nmos w=2u l=0.5u
xpdw w pd vss vss sg13_hv_nmos w=2u l=0.5u

* wire estimates
cw_z z vss 30f
cw_cs cs vss 20f
cw_dl dl vss 10f
.ends vdba
