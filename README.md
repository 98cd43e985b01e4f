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
through ngspice's d_cosim.

vref comes from a replica in the bias block. Each VDBA's reference gate takes its own RC-filtered
copy of it, so that one pair's gate kick does not reach the other integrator.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | | common ground |
| ia | current input | avdd | I_A, 10 uA, sunk from the pin |
| iref | current input | avdd | DAC reference, 5 uA, sunk from the pin |
| trim0 to trim7 | input | dvdd | DAC code, binary, static during operation |
| pd | input | dvdd | power-down when high |
| ph0 to ph3 | output | dvdd | phases at 0, 90, 180 and 270 degrees |
| clk_good | output | dvdd | high once the phases are valid |

## Results

All figures are schematic simulations (no block is drawn yet) in ngspice with the kit's models,
junction areas and estimated wire loads. The corner is typical (tt, 3.3 V, dvdd 1.2 V, 27 C) unless
the row says otherwise. The run is named by its bench; `signoff sim signoff/onset_quad.toml BENCH
--corner tt` repeats it.

RESULTS_TABLE

The pending list of the sign-off, signoff/pending, holds every row of the specification that is not
met yet, with its best figure, and every part not built yet.

## Using it

The project needs the `signoff` command, which is installed on the design machines and in CI. It
runs the benches at the three corners, holds every figure to the specification and ends with one
verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
on the pending list.

It also needs ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit
under $PDK_ROOT and Python 3 with NumPy and pytest. On a fresh machine these two commands are all
that is needed:

    make osc     # builds the sequencer and runs the whole circuit at the nominal code, typical corner
    make test    # the tests of the measurement package

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs (installs, builds, tests and
signs off every configuration).

## Layout of the repository

| folder | contents |
|---|---|
| circuits | one hand-written SPICE subcircuit per block, and the top level onset_quad |
| rtl | the wake-up sequencer in SystemVerilog |
| benches | ngspice decks, one per bench, and the harness that feeds the whole circuit |
| onsetquad | the measurement package (frequency, quadrature, THD, wake-up) and the trim command |
| signoff | the locked limits, the sign-off configuration and the pending list |
| tests | tests of the measurement package, their cases, and the planted faults |
| doc | design review findings and design failures |
| scripts | netlist writers for the synthesised sequencer (SPICE cells, XSPICE gates) and the README's results table |
