* DAC bit currents into the squarer
vavdd avdd 0 {vdd}
vpd pd 0 0

* chip bias stand-ins, iref 5 uA and ia 10 uA
irefsrc avdd nref 5u
xnref nref nref 0 0 sg13_hv_nmos w=10u l=5u
xnrefo iref nref 0 0 sg13_hv_nmos w=10u l=5u
iasrc avdd na 10u
xna na na 0 0 sg13_hv_nmos w=10u l=5u
xnao ia na 0 0 sg13_hv_nmos w=10u l=5u

* bits
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0

xdac iref b0 b1 b2 b3 b4 b5 b6 b7 ibdac iref_r pd avdd 0 dac
viref_r iref_r 0 0.9
vib ibdac ibsq 0
xsq ibsq ia itail_i itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd avdd 0 squarer

* squarer loads, diodes as in the receiving blocks
xlti itail_i itail_i avdd avdd sg13_hv_pmos w=80u l=2u ng=4
xltq itail_q itail_q avdd avdd sg13_hv_pmos w=80u l=2u ng=4
xlfi ibf_i ibf_i avdd avdd sg13_hv_pmos w=24u l=2u
xlfq ibf_q ibf_q avdd avdd sg13_hv_pmos w=24u l=2u
xldi idamp_i idamp_i avdd avdd sg13_hv_pmos w=48u l=4u
xldq idamp_q idamp_q avdd avdd sg13_hv_pmos w=48u l=4u
xlr iref_rep iref_rep avdd avdd sg13_hv_pmos w=5u l=2u

.control
set num_threads=1
setplot new
set store = $curplot
let high = 3.3
let ibzero = 0

* code 0
op
let cur = v(avdd)
set val = "$&cur"
let cur = i(vib)
set ib = "$&cur"
destroy $curplot
setplot $store
let high = $val
let ibzero = $ib
let ua = 1e6 * ibzero
echo "ib_zero_ua = $&ua"

* one bit at a time
let k = 0
while k < 8
  alter vb{$&k} = $&high
  op
  let cur = i(vib)
  set ib = "$&cur"
  destroy $curplot
  setplot $store
  let ua = 1e6 * ($ib - ibzero)
  echo "ib_bit{$&k}_ua = $&ua"
  alter vb{$&k} = 0
  let k = k + 1
end

* full scale
let k = 0
while k < 8
  alter vb{$&k} = $&high
  let k = k + 1
end
op
let cur = i(vib)
set ib = "$&cur"
destroy $curplot
setplot $store
let ua = 1e6 * $ib
echo "ib_full_ua = $&ua"
.endc
.end
