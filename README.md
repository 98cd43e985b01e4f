# Onset-Quad

Onset-Quad is a four-phase 2.00 MHz clock macro for a multiphase buck controller on IHP SG13G2
(sg13_hv devices and cap_cmim at 3.0 to 3.6 V, a 1.2 V logic supply, -40 to 125 C). Its core is a
gm-C quadrature oscillator of two voltage differencing buffered amplifiers (VDBA). Their tail
current comes from a current squarer, so that the transconductance, and with it the frequency, is
linear in the current of an 8-bit DAC:

    I_tail = k I_B^2 / I_A        g_m = sqrt(2 k K / I_A) I_B        f = g_m / (2 pi C)

Every trim step therefore has the same size in hertz. An amplitude loop holds the sines at 150 mV
peak, two comparators with hysteresis turn them into phases at 0, 90, 180 and 270 degrees, and a
small SystemVerilog sequencer releases the phases and raises clk_good once the oscillation has
settled.

## Block diagram

    iref --> [dac] --I_B--> [squarer] <-- ia
                                | tail, follower and damping copies
              +-----------------+------------------+
              v                                    v
    vref_i -> p [vdba i] z1 -> w1 ----+----> p [vdba q] z2 -> w2 --+
    w2 -----> n    C1                 |  vref_q -> n   C2           |
              [damp i] <-- vctrl --> [damp q]                       |
                              ^                                     |
                            [agc] <-- w1, w2                        |
    w2 back to n of vdba i <----------------------------------------+

    w1 vs its low-pass copy -> [comparator] -> [ls_down] -> ph_raw0, ph_raw2 --+
    w2 vs its low-pass copy -> [comparator] -> [ls_down] -> ph_raw1, ph_raw3 --+--> [sequencer] -> ph[3:0], clk_good
    pd, trim[7:0] -> [ls_up] x9 -> analog domain

The sequencer is synthesised with Yosys to the kit's standard cells. The whole-circuit benches run
that netlist as XSPICE digital gates (one or two a cell), the power-down bench runs the cells at
transistor level so that their leakage counts, and the sequencer's own bench runs the RTL in Icarus
through ngspice's d_cosim. A self-checking SystemVerilog testbench and a reset test run the RTL in
Icarus alone, and the stock OpenROAD flow routes it (flow/).

The frequency against all 256 codes, and its drift over temperature, come from a Verilog-A model of
the DAC, the squarer and the VDBAs (models/), fitted at each corner from block benches of the
transistors each time it runs (doc/model.rst). The trim takes its code from that model and runs the
whole circuit at that code and its two neighbours.

vref comes from a replica in the bias block. Each VDBA's reference gate, each damping block and the
AGC take their own RC-filtered copy of it, so that one pair's gate kick does not reach another
block's reference, and a capacitor charged in power-down lands vref near its level at release.

The logic domain (the sequencer and the down-shifters' dvdd side) sits on a rail switched by a
thick-oxide PMOS header, which is off in power-down, so that the standard cells' leakage does not
count against the power-down current. The sequencer's reset is held about 200 ns past the rail's
rise, and ph[3:0] and clk_good are pulled low while the rail is off.

The two VDBAs and the squarer are drawn in Magic (layout/), each with its own sign-off
configuration of kind analog, and the whole-circuit benches simulate their extracted netlists.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | | common ground |
| ia | current input | avdd | I_A, 10 uA, sunk from the pin |
| iref | current input | avdd | DAC reference, 5 uA, sunk from the pin |
| trim0 to trim7 | input | dvdd | DAC code, binary, static during operation |
| pd | input | dvdd | power-down when high; must be high while avdd and dvdd rise |
| ph0 to ph3 | output | dvdd | phases at 0, 90, 180 and 270 degrees |
| clk_good | output | dvdd | high once the phases are valid |

## Results

All figures come from one full sign-off run (`signoff run signoff/onset_quad.toml`), the one that
`.ci/run` made in a fresh clone of commit 52ad3fd on 2026-12-26 (verdict SIGNOFF PASS: every row is
met but the stretch row thd_typical, which gates nothing and stands on the pending list). The two
VDBAs and the squarer are simulated from their layouts, extracted by Magic with capacitance only and
their parallel fingers merged; every other block from its schematic, with the kit's junction areas
and estimated wire loads. The netlist column says which: "extracted core" for a bench that holds the
drawn cells, "schematic" for one that holds none of them, "model, fitted on the extracted core" for
the Verilog-A model's figures, "RTL" for the sequencer's testbench in Icarus and "routed layout" for
the sequencer after the OpenROAD flow. The corners are tt (3.3 V, dvdd 1.2 V, 27 C), slow (ss, wcs
passives, 3.0 V, dvdd 1.08 V, -40 C) and fast (ff, bcs passives, 3.6 V, dvdd 1.32 V, 125 C); a blank
cell is a corner at which the row is not judged, words in brackets are the run's own (a temperature
of the row's own, a supply or a statistic over mismatch samples), and the figure column names the
bench and the figure it prints. thd_typical and drift are stretch rows, which gate nothing.
`signoff sim signoff/onset_quad.toml BENCH --corner tt` repeats one bench at one corner. The same
.ci/run took 2077 s of wall time and 15131 s of CPU time on 8 cores, over the 30 minutes that CI aims
at (design failure notes, "Sign-off over 40 minutes on a slower run"), and its four planted faults
(two in circuits, one in the squarer's layout, one in the sequencer's RTL) were each caught.

| row | limit | tt | slow | fast | figure | netlist |
|---|---|---|---|---|---|---|
| freq_trimmed | 1.98 to 2.02 MHz | 1.999 | 2.008 | 2.003 | trim.freq_mhz | extracted core |
| model_agreement | at most 3.0 % | 0.2774 | 0.3502 | 0.2274 | trim.model_error_pct | extracted core |
| thd | at most 2.0 % | 0.714 | 0.913 | 0.5471 | trim.thd_pct | extracted core |
| thd_typical | at most 0.5 % | 0.714 |  |  | trim.thd_pct | extracted core |
| power | at most 1.5 mW | 1.056 |  |  | trim.power_mw | extracted core |
| monotonic | at least 1 | 1 | 1 | 1 | model.monotonic | model, fitted on the extracted core |
| step | at most 1.5 % | 1.036 | 1.041 | 1.005 | model.step_max_pct | model, fitted on the extracted core |
| monotonic_mismatch | at least 1 | 1 to 1 (sample 20) |  |  | model.monotonic | model, fitted on the extracted core |
| step_mismatch | at most 1.5 % | 0.9884 to 1.26 (sample 20) |  |  | model.step_max_pct | model, fitted on the extracted core |
| drift | at most 25 % | 16.23 | 16.45 | 16.71 | model.drift_pct | model, fitted on the extracted core |
| quadrature | at most 4.0 deg | 0.4703 | 0.6074 | 0.5023 | osc.quad_error_deg | extracted core |
| quadrature_mismatch | at most 4.0 deg | -0.394 to 2.333 (3sigma of 20 samples) |  |  | osc.quad_error_deg | extracted core |
| amplitude | 120 to 180 mV | 153.3 | 162.1 | 141.8 | osc.amp_mv | extracted core |
| tune_top | at least 4.0 MHz | 4.356 |  |  | tune.f_top_mhz | extracted core |
| tune_bottom | at most 1.0 MHz | 0.6281 |  |  | tune.f_bottom_mhz | extracted core |
| wake_time | at most 25 us | 17.64 | 20.38 | 18.25 | wake.t_good_us | extracted core |
| wake_frequency | at most 1.0 % | 0.07238 | 0.04563 | 0.03767 | wake.freq_error_pct | extracted core |
| agc_settling | at most 20 us | 9.274 | 6.198 | 12.84 | wake.amp_settle_us | extracted core |
| agc_stability | at least 45 deg | 70.9 | 68.53 | 65.34 | agc_loop.pm_deg | extracted core |
| pd_current | at most 1.0 uA | 0.04139 (temp=125) | 0.01795 (temp=125) | 0.1514 (temp=125) | pd.i_total_ua | extracted core |
| logic_bench | at most 0 | 0 |  |  | rtl.failures | RTL |
| logic_checks | at least 1 | 3.628e+04 |  |  | rtl.checks | RTL |
| logic_setup_slack | at least 0 ns | 0.264 |  |  | flow.setup_slack_ns | routed layout |
| logic_hold_slack | at least 0 ns | 0.098 |  |  | flow.hold_slack_ns | routed layout |
| logic_violations | at most 0 | 0 |  |  | flow.violations | routed layout |
| tune_top_corners | at least 4.0 MHz | 4.356 | 4.351 | 4.198 | tune.f_top_mhz | extracted core |
| tune_bottom_corners | at most 1.0 MHz | 0.6281 | 0.6081 | 0.6129 | tune.f_bottom_mhz | extracted core |
| headroom_top | at least 0 mV | 229.1 | 64.22 | 413.2 | tune.headroom_top_mv | extracted core |
| logic_wake_count | 32 to 32 | 32 | 32 | 32 | logic.edges_to_good | schematic |
| logic_wake_glitches | at most 0 | 0 | 0 | 0 | logic.glitches_before_good | schematic |
| logic_reset_hold | at least 20 ns | 137.4 | 220.2 | 78.01 | logic.reset_margin_ns | schematic |
| amplitude_samples | 120 to 180 mV | 145.8 to 158.6 (sample 20) |  |  | osc.amp_mv | extracted core |
| comparator_hysteresis | 2.0 to 20.0 mV | 5.608 | 3.053 | 12.63 | comparator.cmp_hyst_mv | schematic |
| comparator_skew | at most 1.0 ns | 0.12 | 0.14 | 0.09 | comparator.cmp_skew_ns | schematic |
| squarer_law | at most 10.0 % | 5.365 | 4.801 | 7.89 | squarer.sq_err_max_pct | extracted core |
| agc_set_point | 135 to 165 mV | 150.3 | 160.1 | 140 | agc.amp_set_mv | schematic |
| agc_set_point_supply | 135 to 165 mV | 150.2 to 150.5 (vdd=3.6) | 160.1 to 160.5 (vdd=3.6) | 139.7 to 140 (vdd=3.6) | agc.amp_set_mv | schematic |
| agc_set_point_samples | 135 to 165 mV | 145.7 to 158.1 (sample 20) |  |  | agc.amp_set_mv | schematic |

Written by scripts/results_table.py from .ci/run in a fresh clone of commit 52ad3fd.

The pending list of the sign-off, signoff/pending, holds every row of the specification that is not
met yet, with its best figure. The datasheet (doc/datasheet.md) gives the same figures as minimum,
typical and maximum, with the trim procedure and the area.

## Using it

The project needs the `signoff` command, which is installed on the design machines and in CI. It
runs the benches at the three corners, holds every figure to the specification and ends with one
verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
on the pending list.

It also needs ngspice 45 with d_cosim, OpenVAF, Icarus Verilog, Yosys with read_slang, Magic,
OpenROAD with the stock OpenROAD flow scripts in $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT and
Python 3 with NumPy, Matplotlib, pytest and the klayout module. On a fresh machine
these two commands are all that is needed:

    make osc     # builds the sequencer, the drawn cells and the models and runs the whole circuit at the nominal code, typical corner
    make test    # the tests of the measurement, model, RTL-bench and flow packages, the layout rule script and the tables

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs (installs, builds, tests, the
own layout rule check, and the sign-off of every configuration, with its wall and CPU time). Longer
runs are make targets whose results are kept in doc/: `make crossings` runs the block benches and the
wake-up of the whole circuit at the corner crossings (doc/crossings.rst), `make quadrature-split`
splits the quadrature error over mismatch samples (doc/quadrature.rst), and the model's own sweeps
are described in doc/model.rst. The figures that a buck controller's designer looks up after the
frequency are make targets too: `make drift` runs a 27 C trim on transistors at -40, 27 and 125 C
(doc/drift.rst), `make supply` the resonator at 3.0, 3.3 and 3.6 V with the split of its supply
sensitivity (doc/supply.rst), and `make jitter` the estimate of the period jitter of ph0
(doc/jitter.rst). `make osc-long` compares the settled start of `osc` with a 60 us run from
power-down. `make flow` routes the sequencer through the stock OpenROAD flow into
build/flow and prints its slack, violations and areas, and `make flow-png` redraws its picture.
After a sign-off run, `make plots RUN="..."` redraws the datasheet's curves from its records and
`make area` prints the area table.

The datasheet is doc/datasheet.md.

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one hand-written SPICE subcircuit per block, and the top level onset_quad |
| layout | one Magic Tcl script per drawn cell (squarer, VDBA) and the drawing procedures they share |
| rtl | the wake-up sequencer in SystemVerilog |
| models | the Verilog-A model of the DAC, squarer, VDBA, damping and AGC |
| flow | the sequencer's configuration, constraints and hooks for the stock OpenROAD flow |
| benches | ngspice decks, one per bench, the harness that feeds the whole circuit, and the sequencer's SystemVerilog testbench and reset test |
| onsetquad | the measurement package (frequency, quadrature, THD, wake-up), the model fit, and the commands of the trim, tuning, model, RTL and flow benches |
| signoff | the locked limits, the sign-off configurations (models, and one of kind analog per drawn cell), the corner-crossing configuration and the pending list |
| tests | tests of the measurement package and of the layout rule script, their cases, and the planted faults |
| doc | design review findings, design failures, the corner crossings, the quadrature split and the layout pictures |
| scripts | netlist writers for the synthesised sequencer, the finger merge of the extracted netlists, the own layout rule check, the layout pictures, and the tables of results and crossings |
