* Onset-Quad top level: four-phase gm-C quadrature clock
.subckt onset_quad avdd dvdd vss ia iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 pd
+ ph0 ph1 ph2 ph3 clk_good

* logic inputs to the analog domain
xlsu_pd pd pd_a pdb_a avdd dvdd vss ls_up
xlsu_t0 trim0 b0 bb0 avdd dvdd vss ls_up
xlsu_t1 trim1 b1 bb1 avdd dvdd vss ls_up
xlsu_t2 trim2 b2 bb2 avdd dvdd vss ls_up
xlsu_t3 trim3 b3 bb3 avdd dvdd vss ls_up
xlsu_t4 trim4 b4 bb4 avdd dvdd vss ls_up
xlsu_t5 trim5 b5 bb5 avdd dvdd vss ls_up
xlsu_t6 trim6 b6 bb6 avdd dvdd vss ls_up
xlsu_t7 trim7 b7 bb7 avdd dvdd vss ls_up

* bias chain
xdac iref b0 b1 b2 b3 b4 b5 b6 b7 ib iref_r pd_a avdd vss dac
xsq ib ia itail_i itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd_a avdd vss squarer
xbias ia_gate iref_rep vref ibc_i ibc_q ibagc pd_a avdd vss bias

* resonator
* Each pair's reference gate has its own filtered copy of vref. The pair's common source moves with
* half the signal and its gate capacitance kicks that back, and on a shared node the kick of one
* integrator reaches the other as negative damping.
xrvi vref vref_i vss rhigh w=0.5u l=40u b=0
xcvi vref_i vss cap_cmim w=28u l=28u
xrvq vref vref_q vss rhigh w=0.5u l=40u b=0
xcvq vref_q vss cap_cmim w=28u l=28u
xvi vref_i w2 z1 w1 itail_i ibf_i pd_a avdd vss vdba
xvq w1 vref_q z2 w2 itail_q ibf_q pd_a avdd vss vdba

* amplitude loop
* The damping pairs and the detector kick their reference gates as the VDBA pairs do, so each takes
* its own filtered copy of vref too.
xrvdi vref vref_di vss rhigh w=0.5u l=40u b=0
xcvdi vref_di vss cap_cmim w=28u l=28u
xrvdq vref vref_dq vss rhigh w=0.5u l=40u b=0
xcvdq vref_dq vss cap_cmim w=28u l=28u
xrva vref vref_a vss rhigh w=0.5u l=40u b=0
xcva vref_a vss cap_cmim w=28u l=28u
xdi w1 vref_di vctrl z1 idamp_i pd_a avdd vss damp
xdq w2 vref_dq vctrl z2 idamp_q pd_a avdd vss damp
xagc w1 w2 vref_a ibagc iref_r vctrl pd_a avdd vss agc

* comparator references: each w against its own low-pass copy
xrlp1 w1 wlp1 vss rhigh w=0.5u l=100u b=0
xclp1 wlp1 vss cap_cmim w=40u l=40u
xrlp2 w2 wlp2 vss rhigh w=0.5u l=100u b=0
xclp2 wlp2 vss cap_cmim w=40u l=40u

* phases
xci w1 wlp1 c0 c0b ibc_i pd_a avdd vss comparator
xcq w2 wlp2 c1 c1b ibc_q pd_a avdd vss comparator
* logic domain on its switched rail
xrail pd pd_a ph0 ph1 ph2 ph3 clk_good pd_seq dvdd dvdd_sw vss logic_rail
xldi c0 c0b ph_raw0 ph_raw2 avdd dvdd_sw vss ls_down
xldq c1 c1b ph_raw1 ph_raw3 avdd dvdd_sw vss ls_down
xseq ph_raw0 ph_raw1 ph_raw2 ph_raw3 pd_seq ph0 ph1 ph2 ph3 clk_good dvdd_sw vss sequencer

* wire estimates
cw_w1 w1 vss 0.3p
cw_w2 w2 vss 0.3p
cw_vref vref vss 0.2p
cw_vctrl vctrl vss 0.1p
.ends onset_quad
