* model_loop: the Verilog-A loop of DAC, squarer and two VDBAs with their damping and amplitude control
.param code=115
.param periods=40
.param fguess=2meg
.param tstep=2n
.param z_start=0.15
.csparam periods={periods}
.csparam fguess={fguess}
.csparam tstep={tstep}

* trim code at 1 V
vb0 b0 0 {floor(code/1)-2*floor(code/2)}
vb1 b1 0 {floor(code/2)-2*floor(code/4)}
vb2 b2 0 {floor(code/4)-2*floor(code/8)}
vb3 b3 0 {floor(code/8)-2*floor(code/16)}
vb4 b4 0 {floor(code/16)-2*floor(code/32)}
vb5 b5 0 {floor(code/32)-2*floor(code/64)}
vb6 b6 0 {floor(code/64)-2*floor(code/128)}
vb7 b7 0 {floor(code/128)-2*floor(code/256)}

* signals are taken about vref at 0 V
vref vref 0 0

* bias chain
ndac b0 b1 b2 b3 b4 b5 b6 b7 ib dac_fit
nsq ib itail_i itail_q squarer_fit

* resonator as in the top level: the in-phase integrator takes w2 on n, the quadrature one w1 on p
nvi vref w2 z1 w1 itail_i vdba_fit
nvq w1 vref z2 w2 itail_q vdba_fit

* amplitude loop
ndi w1 vref vctrl z1 damp_fit
ndq w2 vref vctrl z2 damp_fit
nagc w1 w2 vref vctrl agc_fit

* fitted parameters
.model dac_fit dac
.model squarer_fit squarer
.model vdba_fit vdba
.model damp_fit damp
.model agc_fit agc

* start on the set amplitude, w1 at its peak
.ic v(z1)={z_start} v(z2)=0

.control
pre_osdi $ROOT/build/models/dac.osdi
pre_osdi $ROOT/build/models/squarer.osdi
pre_osdi $ROOT/build/models/vdba.osdi
pre_osdi $ROOT/build/models/damp.osdi
pre_osdi $ROOT/build/models/agc.osdi
set num_threads=1
set numdgt=12
let tstop = periods / fguess
set tstop_v = "$&tstop"
tran $&tstep $tstop_v 0 $&tstep uic
wrdata model_loop.txt v(w1) v(w2) v(vctrl)
.endc
.end
