* tune: the whole circuit at one code, run at codes 255 and 48 by the tune command
.include $ROOT/benches/harness.sp
.include $ROOT/circuits/onset_quad.sp
* The tune command runs each code in a run of its own, in parallel.
.include $ROOT/build/rtl/sequencer_awake_xspice.sp
.param code=255
* record: the settling of the start and the figures' window, set by the tune command for each code
.param tstop=40u
.csparam tstop={tstop}
.csparam tlate={tstop-10u}
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xh avdd dvdd ph0 ph1 ph2 ph3 clk_good pd harness code={code} awake=1

* start near the settled oscillation, with the first run's length and the amplitude set by the tune
* command
.param amp_start=0.15
.param vctrl_offset=0
.param vctrl_start={vdd*(0.355+0.00016*code)}
.param tfirst=3.5u
.param tsecond=3.2u
.param level_cycles=2
.param tlead=1.8u
.include $ROOT/benches/settled.sp

* clamp levels of vctrl: two spare agc blocks, one with no amplitude and one far above the set point,
* both powered from the start so that the operating point puts them on their clamps
vref_c vref_c 0 {vdd/2}
vbig_c vbig_c 0 {vdd/2+0.45}
iagc_c 0 nagc_c 5u
xmagc_c nagc_c nagc_c 0 0 sg13_hv_nmos w=4u l=4u
xmlo_c ib_lo nagc_c 0 0 sg13_hv_nmos w=2u l=4u
xmhi_c ib_hi nagc_c 0 0 sg13_hv_nmos w=2u l=4u
iir_lo 0 ir_lo 1.4815u
iir_hi 0 ir_hi 1.4815u
xclo vref_c vref_c vref_c ib_lo ir_lo clamp_lo 0 avdd 0 agc
xchi vbig_c vbig_c vref_c ib_hi ir_hi clamp_hi 0 avdd 0 agc

* saturation voltages of both VDBAs from replicas
.include $ROOT/benches/vdba_margin.sp
xmi xh.avdd xh.xdut.itail_i xh.xdut.xvi.cs xh.xdut.vref_i xh.xdut.w2 xh.xdut.xvi.dl 0 vdba_margin
xmq xh.avdd xh.xdut.itail_q xh.xdut.xvq.cs xh.xdut.w1 xh.xdut.vref_q xh.xdut.xvq.dl 0 vdba_margin

* reltol as in the whole-circuit decks osc and wake, which were run at both settings
.option method=gear reltol=1e-3
* The code-48 run sets a tighter truncation tolerance: with the default, a run at tt stopped at 9.6 us
* with "timestep too small".
.option trtol=7
.control
set num_threads=1
* headroom of the stack: Vds - Vdsat of tail, pair and mirror in both VDBAs
save v(xh.xdut.w1) v(xh.xdut.w2) v(xh.xdut.vctrl) v(clamp_lo) v(clamp_hi) v(xh.avdd)
save v(xh.xdut.z1) v(xh.xdut.z2) v(xh.xdut.xvi.cs) v(xh.xdut.xvq.cs) v(xh.xdut.xvi.dl) v(xh.xdut.xvq.dl)
foreach side i q
  save @n.xm{$side}.xtail.nsg13_hv_pmos[vdss] @n.xm{$side}.xmp.nsg13_hv_pmos[vdss]
  save @n.xm{$side}.xmn.nsg13_hv_pmos[vdss] @n.xm{$side}.xlz.nsg13_hv_nmos[vdss]
end
save v(xh.xdut.xagc.k) v(xh.xdut.xagc.ka) v(xh.xdut.wlp1) v(xh.xdut.wlp2)
save v(xh.xdut.vref) v(xh.xdut.xbias.pre) v(xh.xdut.vref_i) v(xh.xdut.vref_q) v(xh.xdut.vref_di) v(xh.xdut.vref_dq) v(xh.xdut.vref_a)
tran 2n $&tstop 0 2n
let miss = max(abs(v(xh.xdut.xagc.k)[0] - ic_k), abs(v(xh.xdut.xagc.ka)[0] - ic_k))
let miss = max(miss, abs(v(xh.xdut.xbias.pre)[0] - ic_pre))
foreach node z1 z2 wlp1 wlp2 vref vref_i vref_q vref_di vref_dq vref_a
  let miss = max(miss, abs(v(xh.xdut.$node)[0] - ic_$node))
end
if miss > 1e-4
  echo "error: a node of the record starts $&miss V from its preset"
  quit 1
end
* twelve digits, so that time points taken a fraction of a picosecond apart around a gate event print apart
set numdgt=12
wrdata tune.txt v(xh.xdut.w1) v(xh.xdut.w2) v(xh.xdut.vctrl)

* over the last 10 us, for the tail, the pair and the mirror (at code 255 the amplitude is still
* falling there, which the tune command describes)
let late = time ge tlate
let margin_tail = 10
let margin_pair = 10
let margin_mirror = 10
let cs = v(xh.xdut.xvi.cs)
let tail = (v(xh.avdd) - cs - @n.xmi.xtail.nsg13_hv_pmos[vdss]) * late + 10 * (1 - late)
let pair_p = (cs - v(xh.xdut.xvi.dl) - @n.xmi.xmp.nsg13_hv_pmos[vdss]) * late + 10 * (1 - late)
let pair_n = (cs - v(xh.xdut.z1) - @n.xmi.xmn.nsg13_hv_pmos[vdss]) * late + 10 * (1 - late)
let mirror = (v(xh.xdut.z1) - @n.xmi.xlz.nsg13_hv_nmos[vdss]) * late + 10 * (1 - late)
let margin_tail = min(margin_tail, minimum(tail))
let margin_pair = min(margin_pair, min(minimum(pair_p), minimum(pair_n)))
let margin_mirror = min(margin_mirror, minimum(mirror))

let cs = v(xh.xdut.xvq.cs)
let tail = (v(xh.avdd) - cs - @n.xmq.xtail.nsg13_hv_pmos[vdss]) * late + 10 * (1 - late)
let pair_p = (cs - v(xh.xdut.xvq.dl) - @n.xmq.xmp.nsg13_hv_pmos[vdss]) * late + 10 * (1 - late)
let pair_n = (cs - v(xh.xdut.z2) - @n.xmq.xmn.nsg13_hv_pmos[vdss]) * late + 10 * (1 - late)
let mirror = (v(xh.xdut.z2) - @n.xmq.xlz.nsg13_hv_nmos[vdss]) * late + 10 * (1 - late)
let margin_tail = min(margin_tail, minimum(tail))
let margin_pair = min(margin_pair, min(minimum(pair_p), minimum(pair_n)))
let margin_mirror = min(margin_mirror, minimum(mirror))
let margin = min(margin_tail, min(margin_pair, margin_mirror))
let margin_mv = margin * 1e3
let tail_mv = margin_tail * 1e3
let pair_mv = margin_pair * 1e3
let mirror_mv = margin_mirror * 1e3
echo "headroom_mv = $&margin_mv"
echo "headroom_tail_mv = $&tail_mv"
echo "headroom_pair_mv = $&pair_mv"
echo "headroom_mirror_mv = $&mirror_mv"

* vctrl's distance to the nearer clamp
meas tran clamp_low_v avg v(clamp_lo) from=$&tlate to=$&tstop
meas tran clamp_high_v avg v(clamp_hi) from=$&tlate to=$&tstop
meas tran vctrl_settled avg v(xh.xdut.vctrl) from=$&tlate to=$&tstop
let below = vctrl_settled - clamp_low_v
let above = clamp_high_v - vctrl_settled
let distance = below
if above < below
  let distance = above
end
let distance_mv = distance * 1e3
echo "clamp_distance_mv = $&distance_mv"
.endc
.end
