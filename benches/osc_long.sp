* osc_long: whole circuit from a power-down release, 60 us, figures over the last 6.5 us as in osc
.include $ROOT/benches/harness.sp
.include $ROOT/circuits/onset_quad.sp
.include $ROOT/build/rtl/sequencer_xspice.sp
.param code=115
.param tstop=60u
.csparam tstop={tstop}
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xh avdd dvdd ph0 ph1 ph2 ph3 clk_good pd harness code={code} release=1u

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(xh.xdut.w1) v(xh.xdut.w2) v(xh.xdut.vctrl) v(ph0) v(ph1) v(ph2) v(ph3) v(clk_good) i(vavdd) i(vdvdd)
save v(xh.xdut.wlp1) v(xh.xdut.wlp2)
tran 1n $&tstop 0 2n
set numdgt=12
wrdata osc.txt v(xh.xdut.w1) v(xh.xdut.w2) v(xh.xdut.vctrl) v(ph0) v(ph1) v(ph2) v(ph3) v(clk_good) i(vavdd) i(vdvdd)
wrdata lowpass_osc.txt v(xh.xdut.wlp1) v(xh.xdut.wlp2)
.endc
.end
