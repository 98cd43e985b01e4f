* osc: whole circuit at the nominal code, four phases, amplitude and frequency
.include $ROOT/benches/harness.sp
.include $ROOT/circuits/onset_quad.sp
.include $ROOT/build/rtl/sequencer_xspice.sp
.param code=115
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xh avdd dvdd ph0 ph1 ph2 ph3 clk_good pd harness code={code} release=1u
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xh.xdut.w1) v(xh.xdut.w2) v(xh.xdut.vctrl) v(ph0) v(ph1) v(ph2) v(ph3) v(clk_good) i(vavdd) i(vdvdd) v(xh.xdut.wlp1) v(xh.xdut.wlp2)
tran 1n 36u 0 2n
* twelve digits, so that time points taken a fraction of a picosecond apart around a gate event print apart
set numdgt=12
wrdata osc.txt v(xh.xdut.w1) v(xh.xdut.w2) v(xh.xdut.vctrl) v(ph0) v(ph1) v(ph2) v(ph3) v(clk_good) i(vavdd) i(vdvdd)
* The low-pass copies go to a record of their own, whose name ends in osc.txt, so that the trim
* command's copies of this deck rename it with the main record and still read that one as before.
wrdata lowpass_osc.txt v(xh.xdut.wlp1) v(xh.xdut.wlp2)
.endc
.end
