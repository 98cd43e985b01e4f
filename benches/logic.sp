* logic: the switched logic domain at transistor level through a power-down release
.include $ROOT/build/rtl/sequencer_cells.sp

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* pd high from time zero, released at 1 us, through 10 kohm with a 1 ns edge
vpd pd_src 0 pwl(0 {dvdd} 1u {dvdd} 1.001u 0)
rpd pd_src pd 10k
xlsu pd pd_a pdb_a avdd dvdd 0 ls_up
* the analog blocks' pd inputs on pd_a
cpd_a pd_a 0 0.3p

xrail pd pd_a ph0 ph1 ph2 ph3 clk_good pd_seq dvdd dvdd_sw 0 logic_rail

* comparator outputs at avdd level
* In power-down each comparator holds out low and outb high, so that every down-shifter comes up on the
* rail in a defined state. They start 0.5 us after the release in quadrature, with 3 ns edges through
* the comparators' output resistance, at 4.4 MHz, the top of the tuning range, where the gates have the
* least time and the count ends soonest. The trim runs this deck at 2 MHz for the cells' current.
.param period=227n
.param tstop={2.5u+32*period}
.csparam tstop={tstop}
vc0 c0s 0 pulse(0 {vdd} {1.5u} 3n 3n {period/2-3n} {period})
vc0b c0bs 0 pulse({vdd} 0 {1.5u} 3n 3n {period/2-3n} {period})
vc1 c1s 0 pulse(0 {vdd} {1.5u+period/4} 3n 3n {period/2-3n} {period})
vc1b c1bs 0 pulse({vdd} 0 {1.5u+period/4} 3n 3n {period/2-3n} {period})
rc0 c0s c0 2k
rc0b c0bs c0b 2k
rc1 c1s c1 2k
rc1b c1bs c1b 2k
xldi c0 c0b ph_raw0 ph_raw2 avdd dvdd_sw 0 ls_down
xldq c1 c1b ph_raw1 ph_raw3 avdd dvdd_sw 0 ls_down

* the sequencer's cells, their supply through an ammeter
vcells dvdd_sw cells 0
xseq ph_raw0 ph_raw1 ph_raw2 ph_raw3 pd_seq ph0 ph1 ph2 ph3 clk_good cells 0 sequencer

* the controller's clock inputs
cl0 ph0 0 15f
cl1 ph1 0 15f
cl2 ph2 0 15f
cl3 ph3 0 15f
clg clk_good 0 15f

* The standard cells' PSP models stop the run with "timestep too small" at the reset release and at
* phase edges unless the truncation error is held tighter than ngspice's default (trtol=7). trtol=1
* still stopped at the reset release with ss devices and bcs passives (a crossing outside the sign-off's
* corners); 0.3 ran through there and at tt, slow and fast.
.option method=gear reltol=1e-4 trtol=0.3
.control
set num_threads=1
save pd dvdd pd_seq dvdd_sw ph_raw0 ph0 ph1 ph2 ph3 clk_good i(vdvdd) i(vcells)
tran 1n $&tstop 0 2n
let half = 0.5 * v(dvdd)[0]
let upper = 0.9 * v(dvdd)[0]

* rail rise, from pd's falling edge to 90% of dvdd
meas tran t_release when v(pd)=$&half fall=1
meas tran t_rail when v(dvdd_sw)=$&upper rise=1
meas tran t_reset_end when v(pd_seq)=$&half fall=1
meas tran t_good when v(clk_good)=$&half rise=1
let rail_rise_ns = (t_rail - t_release) * 1e9
let reset_hold_ns = (t_reset_end - t_release) * 1e9
let t_good_us = (t_good - t_release) * 1e6
let reset_margin_ns = reset_hold_ns - rail_rise_ns
print rail_rise_ns reset_hold_ns reset_margin_ns t_good_us

* dvdd current in power-down, and of the cells and the whole domain once running
meas tran i_off avg i(vdvdd) from=0.5u to=0.95u
meas tran i_cells avg i(vcells) from=t_good to=$&tstop
meas tran i_run avg i(vdvdd) from=t_good to=$&tstop
let pd_dvdd_na = -i_off * 1e9
let cells_ua = i_cells * 1e6
let dvdd_ua = -i_run * 1e6
print pd_dvdd_na cells_ua dvdd_ua

* edges of ph_raw0 from the release to clk_good, and phase pulses before clk_good
* Rising crossings are counted on a 1 ns grid. The edge that raises clk_good crosses the grid just
* after clk_good does, so the edges are counted up to 10 ns past it. The levels go to variables first,
* because linearize starts a plot of its own.
set half_v = "$&half"
set release_v = "$&t_release"
set good_v = "$&t_good"
let good_late = t_good + 10e-9
set late_v = "$&good_late"
linearize pd ph_raw0 ph0 ph1 ph2 ph3 clk_good dvdd_sw
let n = length(time) - 1
let counted = (time[1,n] gt $release_v) * (time[1,n] lt $late_v)
let before = (time[1,n] gt $release_v) * (time[1,n] lt $good_v)
let raw = v(ph_raw0) gt $half_v
let edges_to_good = n * mean((raw[1,n] gt raw[0,n-1]) * counted)
let glitches = 0
foreach phase ph0 ph1 ph2 ph3
  let high = v({$phase}) gt $half_v
  let glitches = glitches + n * mean((high[1,n] gt high[0,n-1]) * before)
end
let glitches_before_good = glitches
print edges_to_good glitches_before_good
.endc

.end
