* squarer transfer over the DAC codes
vavdd avdd 0 {vdd}
vpd pd 0 0

* chip bias stand-ins, iref 5 uA and ia 10 uA
irefsrc avdd nref 5u
xnref nref nref 0 0 sg13_hv_nmos w=10u l=5u
xnrefo iref nref 0 0 sg13_hv_nmos w=10u l=5u
iasrc avdd na 10u
xna na na 0 0 sg13_hv_nmos w=10u l=5u
xnao iam na 0 0 sg13_hv_nmos w=10u l=5u
via ia iam 0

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

* tail load as in the VDBA, measured at its source
vtail avdd tails 0
xlti itail_i itail_i tails tails sg13_hv_pmos w=80u l=2u ng=4

* other loads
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
let ib = vector(256)
let itail = vector(256)
let ia = vector(256)
let high = 3.3
echo "code ib_ua itail_ua" > sq_table.txt

op
let cur = v(avdd)
set val = "$&cur"
destroy $curplot
setplot $store
let high = $val

* codes 0 to 255
let c = 0
while c < 256
  let k = 0
  while k < 8
    let bit = floor(c / 2^k) - 2 * floor(c / 2^(k + 1))
    let level = bit * high
    alter vb{$&k} = $&level
    let k = k + 1
  end
  op
  let cur = i(vib)
  set v1 = "$&cur"
  let cur = i(vtail)
  set v2 = "$&cur"
  let cur = i(via)
  set v3 = "$&cur"
  destroy $curplot
  setplot $store
  let ib[c] = $v1
  let itail[c] = $v2
  let ia[c] = $v3
  let ibu = 1e6 * ib[c]
  let itu = 1e6 * itail[c]
  echo "$&c $&ibu $&itu" >> sq_table.txt
  let c = c + 1
end

* least-squares k over codes 48 to 255
let x = ib[48,255]^2 / ia[48,255]
let y = itail[48,255]
let kfit = mean(x * y) / mean(x * x)
let err = 100 * abs(y - kfit * x) / (kfit * x)
let errmax = vecmax(err)
let err48 = err[0]
let err115 = err[115 - 48]
echo "sq_k = $&kfit"
echo "sq_err_max_pct = $&errmax"
echo "sq_err48_pct = $&err48"
echo "sq_err115_pct = $&err115"
.endc
.end
