* squarer alone against k I_B^2 / I_A over codes 48 to 255
vavdd avdd 0 {vdd}
vpd pd 0 0

* I_A, 10 uA sunk from the ia pin as the chip's bias block does
iasrc avdd na 10u
xna na na 0 0 sg13_hv_nmos w=10u l=5u
xnao iam na 0 0 sg13_hv_nmos w=10u l=5u
via ia iam 0

* I_B, sourced into ib by a PMOS mirror of long devices, as the DAC's cells do
ibsrc nb 0 5u
xpb nb nb avdd avdd sg13_hv_pmos w=8u l=30u ng=16
xpbo ibm nb avdd avdd sg13_hv_pmos w=8u l=30u ng=16
vib ibm ib 0

xsq ib ia itail_i itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd avdd 0 squarer

* next stages' input devices, the tail measured at its source
vtail avdd tails 0
xlti itail_i itail_i tails tails sg13_hv_pmos w=80u l=2u ng=4
xltq itail_q itail_q avdd avdd sg13_hv_pmos w=80u l=2u ng=4
xlfi ibf_i ibf_i avdd avdd sg13_hv_pmos w=24u l=2u
xlfq ibf_q ibf_q avdd avdd sg13_hv_pmos w=24u l=2u
xldi idamp_i idamp_i avdd avdd sg13_hv_pmos w=48u l=4u
xldq idamp_q idamp_q avdd avdd sg13_hv_pmos w=48u l=4u
xlr iref_rep iref_rep avdd avdd sg13_hv_pmos w=5u l=2u
xlia nd ia_gate avdd avdd sg13_hv_pmos w=10u l=10u
xlnd nd nd 0 0 sg13_hv_nmos w=5u l=5u

.control
set num_threads=1

* one DAC step is 5 uA / 108
dc ibsrc 2.22222u 11.8056u 46.2963n

let ib = i(vib)
let ia = i(via)
let itail = i(vtail)
set wr_singlescale
set numdgt=12
wrdata squarer_law.txt ib ia itail
let n = length(ib)
if n < 200
  echo "sweep stopped after $&n points"
  quit 1
end

* least-squares k over the sweep
let x = ib^2 / ia
let kfit = mean(x * itail) / mean(x * x)
let err = 100 * abs(itail - kfit * x) / (kfit * x)
let errmax = vecmax(err)
let err48 = err[0]
let err115 = err[115 - 48]
echo "sq_k = $&kfit"
echo "sq_err_max_pct = $&errmax"
echo "sq_err48_pct = $&err48"
echo "sq_err115_pct = $&err115"

* codes 1 to 48, for the model's low end, where the squarer's own offset decides the tail
dc ibsrc 46.2963n 2.22222u 46.2963n
let ib = i(vib)
let ia = i(via)
let itail = i(vtail)
wrdata low_squarer_law.txt ib ia itail
let n = length(ib)
if n < 40
  echo "low sweep stopped after $&n points"
  quit 1
end
.endc
.end
