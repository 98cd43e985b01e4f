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
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xtop.xdut.w1) v(xtop.xdut.w2) v(xtop.xdut.vctrl) v(xbot.xdut.w1) v(xbot.xdut.w2) v(xbot.xdut.vctrl)
tran 1n 40u 0 1n
wrdata tune_top.txt v(xtop.xdut.w1) v(xtop.xdut.w2) v(xtop.xdut.vctrl)
wrdata tune_bottom.txt v(xbot.xdut.w1) v(xbot.xdut.w2) v(xbot.xdut.vctrl)
.endc
.end
