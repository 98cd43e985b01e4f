* pd: power-down current, with the chip's sink as a switched-off transistor and as a 5 Mohm shunt
.include $ROOT/benches/harness.sp
.include $ROOT/circuits/onset_quad.sp
.include $ROOT/build/rtl/sequencer_cells.sp
vavdd_off avdd_off 0 {vdd}
vdvdd_off dvdd_off 0 {dvdd}
xoff avdd_off dvdd_off p0 p1 p2 p3 pg pd_off harness code=115 release=1
vavdd_sh avdd_sh 0 {vdd}
vdvdd_sh dvdd_sh 0 {dvdd}
xsh avdd_sh dvdd_sh q0 q1 q2 q3 qg pd_sh harness code=115 release=1 shunt=5meg
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 10u 0 10n
meas tran i_off_avdd avg i(vavdd_off) from=5u to=10u
meas tran i_off_dvdd avg i(vdvdd_off) from=5u to=10u
meas tran i_sh_avdd avg i(vavdd_sh) from=5u to=10u
meas tran i_sh_dvdd avg i(vdvdd_sh) from=5u to=10u
let i_off = -(i_off_avdd + i_off_dvdd)*1e6
let i_shunt = -(i_sh_avdd + i_sh_dvdd)*1e6
let i_total = i_off
let i_avdd = -i_off_avdd*1e6
let i_dvdd = -i_off_dvdd*1e6
if i_shunt > i_off
  let i_total = i_shunt
  let i_avdd = -i_sh_avdd*1e6
  let i_dvdd = -i_sh_dvdd*1e6
end
echo "i_off_ua = $&i_off"
echo "i_shunt_ua = $&i_shunt"
echo "i_avdd_ua = $&i_avdd"
echo "i_dvdd_ua = $&i_dvdd"
echo "i_total_ua = $&i_total"
.endc
.end
