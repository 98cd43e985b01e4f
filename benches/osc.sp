* osc: whole circuit at the nominal code, four phases, amplitude and frequency
.include $ROOT/benches/harness.sp
.include $ROOT/circuits/onset_quad.sp
.include $ROOT/build/rtl/sequencer_awake_xspice.sp
.param code=115
* record: 1.5 us of settling and the figures' window of 6.5 us
.param tstop=8u
.csparam tstop={tstop}
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xh avdd dvdd ph0 ph1 ph2 ph3 clk_good pd harness code={code} awake=1

* start near the settled oscillation, released and with the sequencer's gates open
* The AGC sets about 150 mV (140 to 162 mV over the corners), and vctrl's guess is the one that the
* model's loop search starts from; a guess 50 mV off moved amp_mv by 0.12 mV and quad_error_deg by
* 0.003 degree at tt.
.param amp_start=0.15
.param vctrl_offset=0
.param vctrl_start={vdd*(0.355+0.00016*code)}
.param tfirst=3.5u
.param tsecond=3.2u
.param level_cycles=2
.param tlead=1.8u
.include $ROOT/benches/settled.sp

* The sign-off's tolerance of 1e-4 is tighter than these figures need: a run at tt at both settings
* moved the frequency, amplitude and THD by under 0.01% and the quadrature by 0.013 degree, and took
* less than half the time.
.option method=gear reltol=1e-3
.control
* the record, from the levels that the two runs found
save v(xh.xdut.w1) v(xh.xdut.w2) v(xh.xdut.vctrl) v(ph0) v(ph1) v(ph2) v(ph3) v(clk_good) i(vavdd) i(vdvdd)
save v(xh.xdut.wlp1) v(xh.xdut.wlp2) v(xh.xdut.z1) v(xh.xdut.z2) v(xh.xdut.xagc.k) v(xh.xdut.xagc.ka)
save v(xh.xdut.vref) v(xh.xdut.xbias.pre) v(xh.xdut.vref_i) v(xh.xdut.vref_q) v(xh.xdut.vref_di) v(xh.xdut.vref_dq) v(xh.xdut.vref_a)
tran 1n $&tstop 0 2n
let miss = max(abs(v(xh.xdut.xagc.k)[0] - ic_k), abs(v(xh.xdut.xagc.ka)[0] - ic_k))
let miss = max(miss, abs(v(xh.xdut.xbias.pre)[0] - ic_pre))
foreach node z1 z2 wlp1 wlp2 vref vref_i vref_q vref_di vref_dq vref_a
  let miss = max(miss, abs(v(xh.xdut.$node)[0] - ic_$node))
end
if miss > 1e-4
  echo "error: a node of the record starts $&miss V from its preset"
  quit 1
end
* twelve digits, so that time points taken a fraction of a picosecond apart around a gate event print apart
set numdgt=12
wrdata osc.txt v(xh.xdut.w1) v(xh.xdut.w2) v(xh.xdut.vctrl) v(ph0) v(ph1) v(ph2) v(ph3) v(clk_good) i(vavdd) i(vdvdd)
* The low-pass copies go to a record of their own, whose name ends in osc.txt, so that the trim
* command's copies of this deck rename it with the main record and still read that one as before.
wrdata lowpass_osc.txt v(xh.xdut.wlp1) v(xh.xdut.wlp2)
.endc
.end
