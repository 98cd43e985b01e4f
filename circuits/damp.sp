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
xMvc vcref ib avdd avdd sg13_hv_pmos w=6u l=4u          ; eighth of ib, the same current as before the pair was doubled
xRvc vcref vcs vss rhigh w=0.5u l=100u                  ; lifts vcref to the middle of the AGC clamp window
xMvd vss vss vcs vcs sg13_hv_pmos w=3u l=2u             ; same density as the quad, so vcref tracks its Vth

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
xSvc vcref pd vss vss sg13_hv_nmos w=0.5u l=0.5u

* wire estimates
Cw_cs cs vss 5f
Cw_z z vss 5f

.ends damp
