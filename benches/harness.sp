* Onset-Quad bench harness: supplies, the chip's bias sinks, logic drivers and output loads
* The chip's bias block is modelled as NMOS mirrors whose references start at release, so the pins
* see a switched-off transistor during power-down and a real output impedance afterwards.
.subckt harness avdd_src dvdd_src ph0 ph1 ph2 ph3 clk_good pd
+ params: code=115 release=1u shunt=1t awake=0

* supplies with their source resistance
rs_avdd avdd_src avdd 1
rs_dvdd dvdd_src dvdd 1
cdec_avdd avdd 0 20p
cdec_dvdd dvdd 0 5p

* chip bias block: I_A and the DAC reference
* awake=1 starts the run released, for operating points.
iref_a 0 nref_a pwl(0 {awake*10u} {release} {awake*10u} {release+100n} 10u)
xmref_a nref_a nref_a 0 0 sg13_hv_nmos w=4u l=4u
xmout_a ia nref_a 0 0 sg13_hv_nmos w=4u l=4u
iref_r 0 nref_r pwl(0 {awake*5u} {release} {awake*5u} {release+100n} 5u)
xmref_r nref_r nref_r 0 0 sg13_hv_nmos w=4u l=4u
xmout_r iref nref_r 0 0 sg13_hv_nmos w=4u l=4u
rshunt_a ia 0 {shunt}
rshunt_r iref 0 {shunt}

* power-down and trim drivers, 1 kohm and 1 ns edges
* pd is high from time zero, as from the chip's power-on reset, so that the operating point is the
* power-down state; the sequencer's standard-cell flip-flops reset on the level.
vpd pd_src 0 pwl(0 {dvdd*(1-awake)} {release} {dvdd*(1-awake)} {release+1n} 0)
rpd pd_src pd 1k
vt0 t0s 0 {dvdd*(floor(code/1)-2*floor(code/2))}
vt1 t1s 0 {dvdd*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {dvdd*(floor(code/4)-2*floor(code/8))}
vt3 t3s 0 {dvdd*(floor(code/8)-2*floor(code/16))}
vt4 t4s 0 {dvdd*(floor(code/16)-2*floor(code/32))}
vt5 t5s 0 {dvdd*(floor(code/32)-2*floor(code/64))}
vt6 t6s 0 {dvdd*(floor(code/64)-2*floor(code/128))}
vt7 t7s 0 {dvdd*(floor(code/128)-2*floor(code/256))}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rt6 t6s t6 1k
rt7 t7s t7 1k

xdut avdd dvdd 0 ia iref t0 t1 t2 t3 t4 t5 t6 t7 pd ph0 ph1 ph2 ph3 clk_good onset_quad

* the controller's clock inputs, as wire and gate estimates
cl0 ph0 0 15f
cl1 ph1 0 15f
cl2 ph2 0 15f
cl3 ph3 0 15f
clg clk_good 0 15f

.ends harness
