* vdba_margin: saturation voltages of a VDBA's tail, pair and mirror, from replicas at the same bias
* A drawn VDBA is simulated from its extracted netlist, whose devices carry other names, so the
* benches read Vdsat from replica devices here. Each replica copies its device's gate and source
* voltages through a controlled source and sits deep in saturation, which gives the device's own Vdsat.
.subckt vdba_margin avdd itail cs p n dl vss

* tail
etail_s tail_s vss avdd vss 1
etail_g tail_g vss itail vss 1
xtail tail_d tail_g tail_s tail_s sg13_hv_pmos w=280u l=2u ng=14
vtail_d tail_d vss 0

* pair, body on the common source
ecs_s pair_s vss cs vss 1
ep_g p_g vss p vss 1
en_g n_g vss n vss 1
epair_d pair_d vss vol='v(cs) - 2'
xmp pair_d p_g pair_s pair_s sg13_hv_pmos w=17.5u l=2u
xmn pair_d n_g pair_s pair_s sg13_hv_pmos w=17.5u l=2u

* mirror output
edl_g dl_g vss dl vss 1
xlz mirror_d dl_g vss vss sg13_hv_nmos w=40u l=2u ng=4
vmirror_d mirror_d vss 2
.ends vdba_margin
