* damp: two-signed damping transconductor from (w - vref) into z

.subckt damp w vref vctrl z ib pd avdd vss

* local pd inverter
xMpdp pdb pd avdd avdd sg13_hv_pmos w=1u l=0.5u         ; logic only, no static current
xMpdn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* bias input and tail
xMib ib ib avdd avdd sg13_hv_pmos w=48u l=4u            ; receives the squarer's copy of 2 I_SQ, Vov about 0.2 V
xMtail cs ib avdd avdd sg13_hv_pmos w=48u l=4u          ; 1:1 copy, the pair's tail

* input pair
xMw n1 w cs cs sg13_hv_pmos w=8u l=5u                   ; Vov about 0.38 V, close to the VDBA pair so the headroom tracks it
xMr n2 vref cs cs sg13_hv_pmos w=8u l=5u

* steering quad
* vcref-gated devices take the damping sign, so higher vctrl gives more damping
xMq1c x vctrl n1 n1 sg13_hv_pmos w=6u l=2u              ; Vov about 0.2 V at balance, short for speed
xMq1r y vcref n1 n1 sg13_hv_pmos w=6u l=2u
xMq2c y vctrl n2 n2 sg13_hv_pmos w=6u l=2u
xMq2r x vcref n2 n2 sg13_hv_pmos w=6u l=2u

* steering reference
* A third of avdd from a divider, so the damping's zero stays in the middle of the AGC's clamp window
* at every code. An IR drop on a copy of ib moved it from 0.73 V at code 48 to 2.3 V at code 255.
xSvt vt pd avdd avdd sg13_hv_pmos w=2u l=0.5u            ; opens the divider in power-down
xRvt vt vcref vss rhigh w=0.5u l=800u                    ; about 2.2 Mohm, 1 uA at 3.3 V
xRvb vcref vss vss rhigh w=0.5u l=400u                   ; same strip, so the ratio holds over corners

* x is sunk from z
xMxd x x vss vss sg13_hv_nmos w=3u l=2u                ; Vgs near 0.75 V, close to z, to match Vds
xMxo z x vss vss sg13_hv_nmos w=3u l=2u

* y is sourced into z
xMyd y y vss vss sg13_hv_nmos w=3u l=2u
xMym yc y vss vss sg13_hv_nmos w=3u l=2u
xMpd p p avdd avdd sg13_hv_pmos w=5u l=2u              ; Vov about 0.3 V
xMpo zc p avdd avdd sg13_hv_pmos w=5u l=2u

* Cascodes on vref hold both copies near their diodes' Vds, so the residual
* current into z stays in the nA range with short devices.
xMymc p vref yc vss sg13_hv_nmos w=3u l=2u
xMpoc z vref zc zc sg13_hv_pmos w=5u l=2u

* power-down
xSib ib pdb avdd avdd sg13_hv_pmos w=1u l=0.5u
xSp p pdb avdd avdd sg13_hv_pmos w=1u l=0.5u
* The cascode sources are pulled away from their gates' side so that vref,
* still up in power-down, cannot turn the cascodes on.
xSyc yc pdb avdd avdd sg13_hv_pmos w=1u l=0.5u
xSzc zc pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xScs cs pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSn1 n1 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSn2 n2 pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSx x pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xSy y pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* wire estimates
Cw_cs cs vss 5f
Cw_z z vss 5f
Cw_vcref vcref vss 5f

.ends damp
