* resonator reference vref and constant bias sinks
.subckt bias ia_gate iref_rep vref ibc_i ibc_q ibagc pd avdd vss

* power-down inverter, minimum size because it only drives switch gates
xinvp pdb pd avdd avdd sg13_hv_pmos w=2u l=0.5u
xinvn pdb pd vss vss sg13_hv_nmos w=1u l=0.5u

* upper window edge, avdd less one pair V_SG
* Each pair device carries 3.5 I_SQ in 17.5u/2u, so 5u/2u at I_SQ sits at the same current density.
xhi iref_rep iref_rep avdd avdd sg13_hv_pmos w=5u l=2u

* lower window edge, one follower V_SG above vss
* The follower carries 8 I_SQ in 288u/1u, so six of its 12u fingers at 2 I_SQ match it.
xmir lo iref_rep avdd avdd sg13_hv_pmos w=10u l=2u ng=2
xflo vss vss lo lo sg13_hv_pmos w=72u l=1u ng=6

* vref above the midpoint
* The divider is split 150u over 220u, so that at code 255 and the slow corner the tail keeps twice the
* common source's swing and the mirror output keeps 70 mV over the swing at z. Its 1.2 uA adds about
* 8% to the replica currents at code 255 and more at low codes, where the window is wide.
xsw top pd iref_rep avdd sg13_hv_pmos w=2u l=0.5u
* The series switch opens the divider in power-down, when iref_rep is pulled to avdd and vref to vss.
xrup top vref vss rhigh w=0.5u l=150u
xrdn vref lo vss rhigh w=0.5u l=220u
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
