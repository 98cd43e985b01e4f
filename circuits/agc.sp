* agc: quadrature detector against a replica at V_R, integrator with zero and ripple pole, clamp

.subckt agc w1 w2 vref ib iref_r vctrl pd avdd vss

* local pd inverter
xMpdp pdb pd avdd avdd sg13_hv_pmos w=1u l=0.5u         ; logic only, no static current
xMpdn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* bias input and detector tails
xMib ib ib avdd avdd sg13_hv_pmos w=24u l=12u           ; receives ibagc of 2.5 uA
xMt1 cs1 ib avdd avdd sg13_hv_pmos w=6u l=12u           ; 0.625 uA, a quarter of ib, long for matching
xMt2 cs2 ib avdd avdd sg13_hv_pmos w=6u l=12u
xMt3 cs3 ib avdd avdd sg13_hv_pmos w=6u l=12u
xMt4 cs4 ib avdd avdd sg13_hv_pmos w=6u l=12u
xMt5 cs5 ib avdd avdd sg13_hv_pmos w=6u l=12u
xMt6 cs6 ib avdd avdd sg13_hv_pmos w=6u l=12u
xMt7 cs7 ib avdd avdd sg13_hv_pmos w=6u l=12u
xMt8 cs8 ib avdd avdd sg13_hv_pmos w=6u l=12u

* detector cells
* Each cell is two pairs with 10:1 width ratios in opposite senses. The narrow drains (y) carry an even
* function of the input, close to a square law at 150 mV, so the two quadrature cells sum to an almost
* flat current. Only y is compared: it carries half the signal but an eleventh of each tail, which makes
* the tails' and the mirror's mismatch small against the signal. The wide drains (x) are dumped.
* The common sources follow w and kick vref through the gates on it, by 6.5 mV at 2 MHz through the top
* level's filter, which the cells read as about 2.5% less amplitude. A decoupling capacitor here cut the
* kick to a third but slowed vref after release, and cost 0.4 us of wake-up at the slow corner.
xM1a xd w1 cs1 cs1 sg13_hv_pmos w=30u l=3u
xM1b ym vref cs1 cs1 sg13_hv_pmos w=3u l=3u
xM1c ym w1 cs2 cs2 sg13_hv_pmos w=3u l=3u
xM1d xd vref cs2 cs2 sg13_hv_pmos w=30u l=3u

xM2a xd w2 cs3 cs3 sg13_hv_pmos w=30u l=3u
xM2b ym vref cs3 cs3 sg13_hv_pmos w=3u l=3u
xM2c ym w2 cs4 cs4 sg13_hv_pmos w=3u l=3u
xM2d xd vref cs4 cs4 sg13_hv_pmos w=30u l=3u

* replica cells, one at V_R above vref and one at zero input (vref itself)
* Two quadrature cells at amplitude A give close to the same y as one cell at a DC input A and one at
* zero, whatever the curvature, so the set amplitude follows V_R alone.
xM3a xd vrh cs5 cs5 sg13_hv_pmos w=30u l=3u
xM3b yr vref cs5 cs5 sg13_hv_pmos w=3u l=3u
xM3c yr vrh cs6 cs6 sg13_hv_pmos w=3u l=3u
xM3d xd vref cs6 cs6 sg13_hv_pmos w=30u l=3u

xM4a xd vref cs7 cs7 sg13_hv_pmos w=30u l=3u
xM4b yr vref cs7 cs7 sg13_hv_pmos w=3u l=3u
xM4c yr vref cs8 cs8 sg13_hv_pmos w=3u l=3u
xM4d xd vref cs8 cs8 sg13_hv_pmos w=30u l=3u

* V_R from an unmodulated copy of iref
* I_r, 32/108 of iref from the DAC's reference diode, runs down one string: sourced into vrh, through
* R_V to vref, through R_C to vcp, and sunk there. vref's filter carries only the mismatch of the source
* and the sink, so V_R = I_r R_V follows iref alone, not avdd or the code. R_V is rppd alone: its +170 ppm/K
* holds V_R within 2% over -40 to 125 C, its +-10% between the bcs and wcs passives sets the corner
* spread (140 to 160 mV from the fast to the slow corner), and a little rhigh for a flatter coefficient
* would widen that spread by its own +-25%.
xMid iref_r iref_r vss vss sg13_hv_nmos w=4u l=20u      ; receives I_r, 1.48 uA; 80 um2 for matching
xMik vcp iref_r vss vss sg13_hv_nmos w=4u l=20u         ; sinks I_r at the foot of the string
xMim pr iref_r vss vss sg13_hv_nmos w=4u l=20u          ; I_r into the PMOS diode
xMip pr pr avdd avdd sg13_hv_pmos w=8u l=20u
xMis vrh pr avdd avdd sg13_hv_pmos w=8u l=20u           ; sources I_r at the head of the string
xRv vrh vref vss rppd w=0.5u l=200u                     ; 103 kohm, V_R = 151 mV at tt
xRc vref vcp vss rppd w=0.5u l=657u                     ; 338 kohm, vcp 0.5 V below vref
* vcp biases the cascodes 0.5 V below vref, as the third of avdd did at 3.3 V: each cell's drain then
* sits about 0.35 V below its common source. At 0.28 V below vref the quadrature cells' drains came
* within 0.12 V of their sources and the set point rose to 178 mV at tt.

* cascodes
* Every drain of the cells sits at vcp plus one V_SG, so the pairs split alike in the quadrature and the
* replica cells, and vctrl's level does not reach them.
xMcm vctrl vcp ym ym sg13_hv_pmos w=2u l=4u             ; y of the quadrature cells, into vctrl
xMcr ri vcp yr yr sg13_hv_pmos w=2u l=4u                ; y of the replica cells, into the mirror
xMcx vss vcp xd xd sg13_hv_pmos w=40u l=4u              ; x, twenty times the current at the same V_SG

* replica mirror, low-voltage cascode
* 3u/48u at 0.23 uA runs at about 0.3 V of overdrive, so the pair's threshold mismatch costs about 0.5%
* of the replica's current, 0.5 mV of amplitude.
xMn1 na ri vss vss sg13_hv_nmos w=3u l=48u
xMn1c ri vcn na vss sg13_hv_nmos w=4u l=4u
xMn2 nb ri vss vss sg13_hv_nmos w=3u l=48u
xMn2c vctrl vcn nb vss sg13_hv_nmos w=4u l=4u
xMpb vcn ib avdd avdd sg13_hv_pmos w=3u l=12u           ; 0.31 uA
xMnb vcn vcn vss vss sg13_hv_nmos w=1u l=50u            ; about 0.55 V above the mirror's own V_GS

* integrator with zero and ripple pole
* The zero resistor is rppd, whose value moves by about 20% between the slow and fast corners where
* rhigh's moves by a factor of 2.4. The crossover itself moves by about 2.2 (the detector's gain falls
* with temperature), so the ripple pole is left to the damping gates and the wire on vctrl alone, about
* 0.27 pF against 12.6 pF, and the zero sits below a third of the crossover at the fast corner while the
* pole stays above four times it at the slow corner.
xRz vctrl k vss rppd w=0.5u l=865u                      ; about 440 kohm
xCa ka vss cap_cmim w=53.2u l=53.2u                     ; 4.25 pF, sets the release preset with Cb and the load
xCb k vss cap_cmim w=74.6u l=74.6u                      ; 8.35 pF, 12.6 pF in all with Ca

* Ca is charged to avdd and Cb emptied in power-down. At release they are joined, and the shared charge
* lands vctrl at a third of avdd, a little on the growing side of where the loop settles (0.35 to 0.38
* avdd), with no static current. While vref and the resonator's DC level rise, the detector reads w's
* offset from vref as amplitude, and a preset on the damping side held the amplitude near 90 mV until
* 5 us, so that the comparators' first edge came 1.4 us later at tt.
xSka ka pdb avdd avdd sg13_hv_pmos w=1u l=0.5u
xSk k pd vss vss sg13_hv_nmos w=1u l=0.5u
xSjn ka pdb k vss sg13_hv_nmos w=4u l=0.5u
xSjp ka pd k avdd sg13_hv_pmos w=4u l=0.5u

* clamp window
* The damping's zero sits at a third of avdd, so the window is cut from avdd by a divider of the same
* rhigh strip, and each clamp device has a replica of the same size at the same current, which takes
* its threshold out of the clamp level. A window from threshold drops moved with the corner, closed to
* 0.95 to 1.0 V at the fast corner and left the zero outside it.
* The loop settles at up to 0.38 avdd at the nominal code and higher at code 255, where the high clamp,
* at 0.42 avdd, leaked about 25 nA from vctrl and lifted the set point. The high tap sits at 0.46 avdd
* and its replica runs at 25 nA.
xSd td pd avdd avdd sg13_hv_pmos w=2u l=0.5u            ; opens the divider in power-down
xRd1 td th vss rhigh w=0.5u l=328u                      ; 1.65 Mohm in all, 2 uA at 3.3 V
xRd2 th tl vss rhigh w=0.5u l=135u                      ; high tap near 0.46 avdd
xRd3 tl vss vss rhigh w=0.5u l=144u                     ; low tap near 0.24 avdd

* replica currents, small against the divider so that the taps stay put
xMrs ns ib avdd avdd sg13_hv_pmos w=1u l=48u            ; 25 nA, 1:100 of ib
xMrn ns ns vss vss sg13_hv_nmos w=1u l=4u
xMrh gh ns vss vss sg13_hv_nmos w=1u l=4u               ; sinks the high replica
xMrl gl ib avdd avdd sg13_hv_pmos w=1u l=12u            ; 0.1 uA, feeds the low replica

* high clamp, most damping: conducts 25 nA at vctrl = th, more above
xMhd gh gh th th sg13_hv_pmos w=16u l=4u                ; replica of xMch
xMch vss gh vctrl vctrl sg13_hv_pmos w=16u l=4u

* low clamp, most negative damping: conducts 0.1 uA at vctrl = tl, more below
xMld gl gl tl vss sg13_hv_nmos w=16u l=4u               ; replica of xMcl
xMcl avdd gl vctrl vss sg13_hv_nmos w=16u l=4u

* power-down
xSib ib pdb avdd avdd sg13_hv_pmos w=1u l=0.5u
xSir iref_r pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSpr pr pdb avdd avdd sg13_hv_pmos w=1u l=0.5u
xScs1 cs1 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xScs2 cs2 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xScs3 cs3 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xScs4 cs4 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xScs5 cs5 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xScs6 cs6 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xScs7 cs7 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xScs8 cs8 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSym ym pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSyr yr pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSxd xd pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSri ri pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSna na pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSnb nb pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSvcn vcn pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSgh gh pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSns ns pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSgl gl pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* wire estimates
Cw_ym ym vss 10f
Cw_yr yr vss 10f
Cw_xd xd vss 20f
Cw_vctrl vctrl vss 20f
Cw_vrh vrh vss 10f
Cw_vcp vcp vss 10f

.ends agc
