* wake: power-down release to clk_good at the nominal code
.include $ROOT/benches/harness.sp
.include $ROOT/circuits/onset_quad.sp
.include $ROOT/build/rtl/sequencer_xspice.sp
.param code=115
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xh avdd dvdd ph0 ph1 ph2 ph3 clk_good pd harness code={code} release=1u
* reltol as in osc, whose run at tt at both settings moved its figures by under 0.01% (quadrature 0.013 degree)
.option method=gear reltol=1e-3
.control
set num_threads=1
save v(xh.xdut.w1) v(xh.xdut.w2) v(xh.xdut.vctrl) v(ph0) v(ph1) v(ph2) v(ph3) v(clk_good) i(vavdd) i(vdvdd)
tran 1n 32u 0 2n
* twelve digits, so that time points taken a fraction of a picosecond apart around a gate event print apart
set numdgt=12
wrdata wake.txt v(xh.xdut.w1) v(xh.xdut.w2) v(xh.xdut.vctrl) v(ph0) v(ph1) v(ph2) v(ph3) v(clk_good) i(vavdd) i(vdvdd)
.endc
.end
