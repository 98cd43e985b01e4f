* resonator reference vref and constant bias sinks
.subckt bias ia_gate iref_rep vref ibc_i ibc_q ibagc pd avdd vss

* power-down inverter, minimum size because it only drives switch gates
xinvp pdb pd avdd avdd sg13_hv_pmos w=2u l=0.5u
xinvn pdb pd vss vss sg13_hv_nmos w=1u l=0.5u

* upper window edge, avdd less one pair V_SG
* The pair device carries 4 I_SQ in 30u/4u, so 7.5u/4u at I_SQ sits at the same current density.
xhi iref_rep iref_rep avdd avdd sg13_hv_pmos w=7.5u l=4u

* lower window edge, one follower V_SG above vss
* The follower carries 8 I_SQ in 48u/1u, so one 12u finger at 2 I_SQ matches it.
xmir lo iref_rep avdd avdd sg13_hv_pmos w=15u l=4u ng=2
xflo vss vss lo lo sg13_hv_pmos w=12u l=1u

* vref a little above the midpoint
* The divider is split 168u over 202u because the mirror output limits first at code 255.
* Its 1.2 uA is small against the replica currents above code 115.
xsw top pd iref_rep avdd sg13_hv_pmos w=2u l=0.5u
* The series switch opens the divider in power-down, when iref_rep is pulled to avdd and vref to vss.
xrup top vref vss rhigh w=0.5u l=168u
xrdn vref lo vss rhigh w=0.5u l=202u
xcref vref vss cap_cmim w=18u l=18u
* About 0.5 pF against 250k, and the two filtered copies in the top level, settle within 1 us of release.

* constant sinks, a quarter of I_A each, the PMOS one finger of the squarer input device
xpia nd ia_gate avdd avdd sg13_hv_pmos w=10u l=10u
xnd nd nd vss vss sg13_hv_nmos w=10u l=5u
xnci ibc_i nd vss vss sg13_hv_nmos w=10u l=5u
xncq ibc_q nd vss vss sg13_hv_nmos w=10u l=5u
xnca ibagc nd vss vss sg13_hv_nmos w=10u l=5u

* power-down pulls, small because they carry no current
xpur iref_rep pdb avdd avdd sg13_hv_pmos w=2u l=0.5u
xpdv vref pd vss vss sg13_hv_nmos w=2u l=0.5u
xpdn nd pd vss vss sg13_hv_nmos w=2u l=0.5u

* wire estimates
cw_vref vref vss 50f
.ends bias
