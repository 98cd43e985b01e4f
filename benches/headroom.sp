* VDBA stack headroom with w at vref, codes 115 and 255
vavdd avdd 0 {vdd}
vpd pd 0 0

* chip bias stand-ins, iref 5 uA and ia 10 uA
irefsrc avdd nref 5u
xnref nref nref 0 0 sg13_hv_nmos w=10u l=5u
xnrefo iref nref 0 0 sg13_hv_nmos w=10u l=5u
iasrc avdd na 10u
xna na na 0 0 sg13_hv_nmos w=10u l=5u
xnao ia na 0 0 sg13_hv_nmos w=10u l=5u

* trim code, set from the control section
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0

* bias chain
xdac iref b0 b1 b2 b3 b4 b5 b6 b7 ib iref_r pd avdd 0 dac
viref_r iref_r 0 0.9
xsq ib ia itail_i itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd avdd 0 squarer
xbias ia_gate iref_rep vref ibc_i ibc_q ibagc pd avdd 0 bias

* loads of the bias outputs
xldi idamp_i idamp_i avdd avdd sg13_hv_pmos w=10u l=2u
xldq idamp_q idamp_q avdd avdd sg13_hv_pmos w=10u l=2u
xlci ibc_i ibc_i avdd avdd sg13_hv_pmos w=20u l=2u
xlcq ibc_q ibc_q avdd avdd sg13_hv_pmos w=20u l=2u
xlca ibagc ibagc avdd avdd sg13_hv_pmos w=20u l=2u

* both VDBAs as in the loop, each z held where its w equals vref
xvi vref w2 z1 w1 itail_i ibf_i pd avdd 0 vdba
xvq w1 vref z2 w2 itail_q ibf_q pd avdd 0 vdba
vz1 z1 0 dc 1.0
vz2 z2 0 dc 1.0
* wire estimates on w
cw1 w1 0 0.3p
cw2 w2 0 0.3p

* saturation voltages from replicas
.include $ROOT/benches/vdba_margin.sp
xmi avdd itail_i xvi.cs vref w2 xvi.dl 0 vdba_margin
xmq avdd itail_q xvq.cs w1 vref xvq.dl 0 vdba_margin

.control
set num_threads=1
setplot new
set store = $curplot
let high = 3.3
op
let cur = v(avdd)
set val = "$&cur"
destroy $curplot
setplot $store
let high = $val

foreach code 115 255
  let c = $code
  let k = 0
  while k < 8
    let bit = floor(c / 2^k) - 2 * floor(c / 2^(k + 1))
    let level = bit * high
    alter vb{$&k} = $&level
    let k = k + 1
  end

  * servo z1 and z2 so that w1 = w2 = vref
  let z1dc = 1.0
  let z2dc = 1.0
  let iter = 0
  while iter < 8
    alter vz1 dc = $&z1dc
    alter vz2 dc = $&z2dc
    op
    let cur = v(vref) - v(w1)
    set d1 = "$&cur"
    let cur = v(vref) - v(w2)
    set d2 = "$&cur"
    destroy $curplot
    setplot $store
    let z1dc = z1dc + $d1
    let z2dc = z2dc + $d2
    let iter = iter + 1
  end
  alter vz1 dc = $&z1dc
  alter vz2 dc = $&z2dc
  op

  * Vds - Vdsat of tail, pair and mirror output in both VDBAs
  let tail_i = v(avdd) - v(xvi.cs) - @n.xmi.xtail.nsg13_hv_pmos[vdss]
  let tail_q = v(avdd) - v(xvq.cs) - @n.xmq.xtail.nsg13_hv_pmos[vdss]
  let pair_i = min(v(xvi.cs) - v(xvi.dl) - @n.xmi.xmp.nsg13_hv_pmos[vdss], v(xvi.cs) - v(z1) - @n.xmi.xmn.nsg13_hv_pmos[vdss])
  let pair_q = min(v(xvq.cs) - v(xvq.dl) - @n.xmq.xmp.nsg13_hv_pmos[vdss], v(xvq.cs) - v(z2) - @n.xmq.xmn.nsg13_hv_pmos[vdss])
  let mirror_i = v(z1) - @n.xmi.xlz.nsg13_hv_nmos[vdss]
  let mirror_q = v(z2) - @n.xmq.xlz.nsg13_hv_nmos[vdss]
  let top = min(tail_i, tail_q)
  let bottom = min(mirror_i, mirror_q)
  let m = min(min(top, bottom), min(pair_i, pair_q))
  let mmv = 1000 * m
  let tmv = 1000 * top
  let bmv = 1000 * bottom
  let vr = v(vref)
  set mres = "$&mmv"
  set tres = "$&tmv"
  set bres = "$&bmv"
  set vres = "$&vr"
  destroy $curplot
  setplot $store
  echo "margin{$code}_mv = $mres"
  echo "tail{$code}_mv = $tres"
  echo "mirror{$code}_mv = $bres"
  echo "vref{$code}_v = $vres"
end
.endc
.end
