* agc: amplitude detector, integrator with zero and clamp, driving vctrl

.subckt agc w1 w2 vref ib vctrl pd avdd vss

* local pd inverter
xMpdp pdb pd avdd avdd sg13_hv_pmos w=1u l=0.5u         ; logic only, no static current
xMpdn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* bias input and detector tails
xMib ib ib avdd avdd sg13_hv_pmos w=12u l=4u            ; receives ibagc of 2.5 uA, Vov about 0.25 V
xMt1 cs1 ib avdd avdd sg13_hv_pmos w=6u l=4u            ; half of ib for each unbalanced pair
xMt2 cs2 ib avdd avdd sg13_hv_pmos w=6u l=4u
xMt3 cs3 ib avdd avdd sg13_hv_pmos w=6u l=4u
xMt4 cs4 ib avdd avdd sg13_hv_pmos w=6u l=4u

* detector for w1
* Each cell is two pairs with 6:1 width ratios in opposite senses. Their crossed
* outputs give x - y as an even function of (w - vref), close to a square law
* at 150 mV, so the sum of the quadrature cells has almost no ripple.
xM1a x w1 cs1 cs1 sg13_hv_pmos w=12u l=2u               ; 6 units, kept small because w carries their gates
xM1b y vref cs1 cs1 sg13_hv_pmos w=2u l=2u              ; 1 unit, Vov sets the curvature
xM1c y w1 cs2 cs2 sg13_hv_pmos w=2u l=2u
xM1d x vref cs2 cs2 sg13_hv_pmos w=12u l=2u

* detector for w2
xM2a x w2 cs3 cs3 sg13_hv_pmos w=12u l=2u
xM2b y vref cs3 cs3 sg13_hv_pmos w=2u l=2u
xM2c y w2 cs4 cs4 sg13_hv_pmos w=2u l=2u
xM2d x vref cs4 cs4 sg13_hv_pmos w=12u l=2u

* detector loads
xMxd x x vss vss sg13_hv_nmos w=8u l=4u                 ; about 4 uA, Vov about 0.2 V
xMyd y y vss vss sg13_hv_nmos w=8u l=4u                 ; same size as x for symmetric pair loads

* output currents, quarter scale
xMxo vctrl x vss vss sg13_hv_nmos w=2u l=4u
xMym q y vss vss sg13_hv_nmos w=2u l=4u
xMqd q q avdd avdd sg13_hv_pmos w=2u l=4u
xMqo vctrl q avdd avdd sg13_hv_pmos w=2u l=4u

* amplitude reference
* Sets the amplitude where the quarter-scale x - y equals this current.
xMref vctrl ib avdd avdd sg13_hv_pmos w=3.41u l=4u

* integrator with zero and ripple pole
xRz vctrl k vss rhigh w=0.5u l=210u                     ; about 620 kohm, zero near half the crossover
xCa ka vss cap_cmim w=30.5u l=30.5u                     ; Ca over all three caps sets the release preset, 1.15 V at 3.3 V
xCb k vss cap_cmim w=36.7u l=36.7u                      ; 3.4 pF with Ca, small enough to slew 30 mV/us at zero amplitude
xCp vctrl vss cap_cmim w=20u l=20u                      ; ripple pole near four times the crossover

* Ca is charged to avdd and Cb emptied in power-down. At release they are joined,
* so the shared charge lands vctrl a little on the damping side of its settled level, with no static current.
xSka ka pdb avdd avdd sg13_hv_pmos w=1u l=0.5u
xSk k pd vss vss sg13_hv_nmos w=1u l=0.5u
xSjn ka pdb k vss sg13_hv_nmos w=4u l=0.5u
xSjp ka pd k avdd sg13_hv_pmos w=4u l=0.5u

* clamp window
* The damping's zero sits at a third of avdd, so the window is cut from avdd by a divider of the same
* rhigh strip, and each clamp device has a replica of the same size at the same current, which takes
* its threshold out of the clamp level. A window from threshold drops moved with the corner, closed to
* 0.95 to 1.0 V at the fast corner and left the zero outside it.
xSd td pd avdd avdd sg13_hv_pmos w=2u l=0.5u            ; opens the divider in power-down
xRd1 td th vss rhigh w=0.5u l=364u                      ; 1.65 Mohm in all, 2 uA at 3.3 V
xRd2 th tl vss rhigh w=0.5u l=99u                       ; high tap near 0.42 avdd
xRd3 tl vss vss rhigh w=0.5u l=144u                     ; low tap near 0.24 avdd

* replica currents, 0.1 uA each, small against the divider so that the taps stay put
xMrs ns ib avdd avdd sg13_hv_pmos w=0.5u l=4u           ; 1:24 of ib
xMrn ns ns vss vss sg13_hv_nmos w=1u l=4u
xMrh gh ns vss vss sg13_hv_nmos w=1u l=4u               ; sinks the high replica
xMrl gl ib avdd avdd sg13_hv_pmos w=0.5u l=4u           ; feeds the low replica

* high clamp, most damping: conducts 0.1 uA at vctrl = th, more above
xMhd gh gh th th sg13_hv_pmos w=16u l=4u                ; replica of xMch
xMch vss gh vctrl vctrl sg13_hv_pmos w=16u l=4u

* low clamp, most negative damping: conducts 0.1 uA at vctrl = tl, more below
xMld gl gl tl vss sg13_hv_nmos w=16u l=4u               ; replica of xMcl
xMcl avdd gl vctrl vss sg13_hv_nmos w=16u l=4u

* power-down
xSib ib pdb avdd avdd sg13_hv_pmos w=1u l=0.5u
xSq q pdb avdd avdd sg13_hv_pmos w=1u l=0.5u
xScs1 cs1 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xScs2 cs2 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xScs3 cs3 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xScs4 cs4 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSx x pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSy y pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSgh gh pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSns ns pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSgl gl pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* wire estimates
Cw_x x vss 10f
Cw_y y vss 10f
Cw_vctrl vctrl vss 20f

.ends agc
