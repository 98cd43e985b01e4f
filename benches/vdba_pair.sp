* vdba_pair: large-signal transfer of one integrator's pair, z held at its level in the loop
.param code=115

vavdd avdd 0 {vdd}
vpd pd 0 0

* chip bias sinks
iref_a 0 nref_a 10u
xmref_a nref_a nref_a 0 0 sg13_hv_nmos w=4u l=4u
xmout_a ia nref_a 0 0 sg13_hv_nmos w=4u l=4u
iref_r 0 nref_r 5u
xmref_r nref_r nref_r 0 0 sg13_hv_nmos w=4u l=4u
xmout_r iref nref_r 0 0 sg13_hv_nmos w=4u l=4u

* trim code at avdd level
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vb7 b7 0 {vdd*(floor(code/128)-2*floor(code/256))}

* bias chain
xdac iref b0 b1 b2 b3 b4 b5 b6 b7 ib iref_r pd avdd 0 dac
viref_r iref_r 0 0.9
xsq ib ia itail_i itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd avdd 0 squarer
xbias ia_gate iref_rep vref ibc_i ibc_q ibagc pd avdd 0 bias
xlq itail_q itail_q avdd avdd sg13_hv_pmos w=80u l=2u ng=4
xlfq ibf_q ibf_q avdd avdd sg13_hv_pmos w=24u l=2u
xldi idamp_i idamp_i avdd avdd sg13_hv_pmos w=48u l=4u
xldq idamp_q idamp_q avdd avdd sg13_hv_pmos w=48u l=4u
xlci ibc_i ibc_i avdd avdd sg13_hv_pmos w=6.5u l=2u
xlcq ibc_q ibc_q avdd avdd sg13_hv_pmos w=6.5u l=2u
xlca ibagc ibagc avdd avdd sg13_hv_pmos w=12u l=4u

* pair under test, its input swept about vref
* ez holds z where w sits at vref, as the loop does, and carries the pair's output current.
xrvi vref vref_i 0 rhigh w=0.5u l=40u b=0
xcvi vref_i 0 cap_cmim w=28u l=28u
vd n vref_i 0
xvi vref_i n z w itail_i ibf_i pd avdd 0 vdba
ez z 0 vref_i w 1000
cw w 0 0.3p

.control
set num_threads=1
set numdgt=12
set wr_singlescale

* outwards from balance, where the operating point converges at every code
dc vd 0 0.25 0.005
wrdata vdba_pair.txt i(ez)
set appendwrite
dc vd 0 -0.25 -0.005
wrdata vdba_pair.txt i(ez)
.endc
.end
