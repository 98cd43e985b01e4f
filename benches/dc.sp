* dc: operating point of the whole circuit at the nominal code, offsets of w1 and w2 from vref
.include $ROOT/benches/harness.sp
.include $ROOT/circuits/onset_quad.sp
.include $ROOT/build/rtl/sequencer_cells.sp
.param code=115
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

xh avdd dvdd ph0 ph1 ph2 ph3 clk_good pd harness code={code} awake=1
.option method=gear reltol=1e-4
.control
set num_threads=1
op
let w1_offset = (v(xh.xdut.w1) - v(xh.xdut.vref)) * 1e3
let w2_offset = (v(xh.xdut.w2) - v(xh.xdut.vref)) * 1e3
let vref = v(xh.xdut.vref)
echo "w1_offset_mv = $&w1_offset"
echo "w2_offset_mv = $&w2_offset"
echo "vref_v = $&vref"
.endc
.end
