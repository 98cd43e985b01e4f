* voltage differencing buffered amplifier, PMOS pair into grounded cmim, PMOS follower
.subckt vdba p n z w itail ibf pd avdd vss

* power-down inverter, minimum size because it only drives switch gates
xinvp pdb pd avdd avdd sg13_hv_pmos w=2u l=0.5u
xinvn pdb pd vss vss sg13_hv_nmos w=1u l=0.5u

* tail, 1:1 from the squarer sink
* 240u/2u gives 0.12 V of overdrive at 25 uA, 0.27 V at code 255.
xtd itail itail avdd avdd sg13_hv_pmos w=240u l=2u ng=12
xtail cs itail avdd avdd sg13_hv_pmos w=240u l=2u ng=12

* input pair, one well on the common source
* 30u/4u gives 0.38 V of overdrive at 12.5 uA a side, which is g_m = 65 uS at the 2 MHz code.
xmp dl p cs cs sg13_hv_pmos w=30u l=4u ng=2
xmn z n cs cs sg13_hv_pmos w=30u l=4u ng=2

* mirror load, 40u/4u for 0.15 V of overdrive
xld dl dl vss vss sg13_hv_nmos w=40u l=4u ng=4
xlz z dl vss vss sg13_hv_nmos w=40u l=4u ng=4

* integrating capacitor, 5.3 pF so that 5.4 pF in all meets g_m = 67.6 uS at 2.00 MHz
xcz z vss cap_cmim w=59.4u l=59.4u

* follower bias, 1:1 from the squarer sink, 96u/2u for 0.2 V of overdrive
xfd ibf ibf avdd avdd sg13_hv_pmos w=96u l=2u ng=4
xfs w ibf avdd avdd sg13_hv_pmos w=96u l=2u ng=4

* source follower in its own well
* L = 1u keeps the gate small. With 0.2 V of overdrive at 25 uA the pole sits near 60 MHz with the w load.
xfol vss z w w sg13_hv_pmos w=48u l=1u ng=4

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
