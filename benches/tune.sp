* tune: the whole circuit at codes 255 and 48, two copies side by side
.include $ROOT/benches/harness.sp
.include $ROOT/circuits/onset_quad.sp
.include $ROOT/circuits/sequencer_cosim.sp
vavdd_top avdd_top 0 {vdd}
vdvdd_top dvdd_top 0 {dvdd}
xtop avdd_top dvdd_top tph0 tph1 tph2 tph3 tgood tpd harness code=255 release=1u
vavdd_bot avdd_bot 0 {vdd}
vdvdd_bot dvdd_bot 0 {dvdd}
xbot avdd_bot dvdd_bot bph0 bph1 bph2 bph3 bgood bpd harness code=48 release=1u

* clamp levels of vctrl: two spare agc blocks, one with no amplitude and one far above the set point
vref_c vref_c 0 {vdd/2}
vbig_c vbig_c 0 {vdd/2+0.45}
iagc_c 0 nagc_c 5u
xmagc_c nagc_c nagc_c 0 0 sg13_hv_nmos w=4u l=4u
xmlo_c ib_lo nagc_c 0 0 sg13_hv_nmos w=2u l=4u
xmhi_c ib_hi nagc_c 0 0 sg13_hv_nmos w=2u l=4u
xclo vref_c vref_c vref_c ib_lo clamp_lo 0 avdd_top 0 agc
xchi vbig_c vbig_c vref_c ib_hi clamp_hi 0 avdd_top 0 agc

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let clamp = v(clamp_lo)
set clamp_low = "$&clamp"
let clamp = v(clamp_hi)
set clamp_high = "$&clamp"
echo "clamp_low_v = $clamp_low"
echo "clamp_high_v = $clamp_high"

* headroom of the code 255 stack: Vds - Vdsat of tail, pair and mirror in both VDBAs
save v(xtop.xdut.w1) v(xtop.xdut.w2) v(xtop.xdut.vctrl) v(xbot.xdut.w1) v(xbot.xdut.w2) v(xbot.xdut.vctrl)
foreach dev xvi.xtail xvi.xmp xvi.xmn xvq.xtail xvq.xmp xvq.xmn
  save @n.xtop.xdut.{$dev}.nsg13_hv_pmos[vds] @n.xtop.xdut.{$dev}.nsg13_hv_pmos[vdss]
end
foreach dev xvi.xld xvi.xlz xvq.xld xvq.xlz
  save @n.xtop.xdut.{$dev}.nsg13_hv_nmos[vds] @n.xtop.xdut.{$dev}.nsg13_hv_nmos[vdss]
end
tran 2n 40u 0 2n
wrdata tune_top.txt v(xtop.xdut.w1) v(xtop.xdut.w2) v(xtop.xdut.vctrl)
wrdata tune_bottom.txt v(xbot.xdut.w1) v(xbot.xdut.w2) v(xbot.xdut.vctrl)

* over the last 10 us, once the amplitude has settled
let late = time ge 30u
let margin = 10
foreach dev xvi.xtail xvi.xmp xvi.xmn xvq.xtail xvq.xmp xvq.xmn
  let edge = minimum((@n.xtop.xdut.{$dev}.nsg13_hv_pmos[vds] - @n.xtop.xdut.{$dev}.nsg13_hv_pmos[vdss]) * late + 10 * (1 - late))
  if edge < margin
    let margin = edge
  end
end
foreach dev xvi.xld xvi.xlz xvq.xld xvq.xlz
  let edge = minimum((@n.xtop.xdut.{$dev}.nsg13_hv_nmos[vds] - @n.xtop.xdut.{$dev}.nsg13_hv_nmos[vdss]) * late + 10 * (1 - late))
  if edge < margin
    let margin = edge
  end
end
let margin_mv = margin * 1e3
echo "headroom_top_mv = $&margin_mv"

* vctrl's distance to the nearer clamp at each code
meas tran vctrl_top avg v(xtop.xdut.vctrl) from=30u to=40u
meas tran vctrl_bottom avg v(xbot.xdut.vctrl) from=30u to=40u
foreach code top bottom
  let below = vctrl_{$code} - $clamp_low
  let above = $clamp_high - vctrl_{$code}
  let distance = below
  if above < below
    let distance = above
  end
  let distance_mv = distance * 1e3
  echo "clamp_distance_{$code}_mv = $&distance_mv"
end
.endc
.end
