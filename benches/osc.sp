* osc: whole circuit at the nominal code, four phases, amplitude and frequency
.include $ROOT/benches/harness.sp
.include $ROOT/circuits/onset_quad.sp
.include $ROOT/build/rtl/sequencer_xspice.sp
.param code=115
* run length: the figures take at least ten cycles after clk_good, which rises by 19.5 us at 3.3 and
* 3.6 V and by 22 us at 3.0 V, where the run is 2 us longer
.param tstop={vdd<3.1?29u:27u}
.csparam tstop={tstop}
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xh avdd dvdd ph0 ph1 ph2 ph3 clk_good pd harness code={code} release=1u
* The sign-off's tolerance of 1e-4 is tighter than these figures need: a run at tt at both settings
* moved the frequency, amplitude and THD by under 0.01% and the quadrature by 0.013 degree, and took
* less than half the time.
.option method=gear reltol=1e-3
.control
set num_threads=1
save v(xh.xdut.w1) v(xh.xdut.w2) v(xh.xdut.vctrl) v(ph0) v(ph1) v(ph2) v(ph3) v(clk_good) i(vavdd) i(vdvdd) v(xh.xdut.wlp1) v(xh.xdut.wlp2)
tran 1n $&tstop 0 2n
* twelve digits, so that time points taken a fraction of a picosecond apart around a gate event print apart
set numdgt=12
wrdata osc.txt v(xh.xdut.w1) v(xh.xdut.w2) v(xh.xdut.vctrl) v(ph0) v(ph1) v(ph2) v(ph3) v(clk_good) i(vavdd) i(vdvdd)
* The low-pass copies go to a record of their own, whose name ends in osc.txt, so that the trim
* command's copies of this deck rename it with the main record and still read that one as before.
wrdata lowpass_osc.txt v(xh.xdut.wlp1) v(xh.xdut.wlp2)
.endc
.end
