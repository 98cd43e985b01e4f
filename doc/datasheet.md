# Onset-Quad datasheet

Onset-Quad is a four-phase clock macro for a multiphase buck controller on IHP SG13G2. It gives four
phases at 0, 90, 180 and 270 degrees at a nominal 2.00 MHz, trimmed by an 8-bit code, and a
clk_good flag that rises once the phases are valid. The frequency is close to linear in the trim
code's DAC current from about code 80 up, so the trim steps near the nominal code have about the same
size in hertz (about 18 kHz, 0.9% at 2 MHz), and it tunes from below 1 MHz to above 4 MHz. Below code
80 the input pair's compression at the fixed amplitude bends the curve down.

The core is a gm-C quadrature oscillator of two voltage differencing buffered amplifiers (VDBA). A
current squarer sets their tail current to k I_B^2 / I_A, so that the pair's transconductance
sqrt(2 k K / I_A) I_B, and with it f = g_m / (2 pi C), follows the DAC current I_B. An amplitude
loop holds the sines at 150 mV peak, two comparators with hysteresis turn them into the phases, and
a sequencer on a switched 1.2 V rail counts 32 edges after power-down before it raises clk_good and
opens the phase gates.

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

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | | common ground, one substrate net |
| ia | current input | avdd | I_A, 10 uA, sunk from the pin by the chip's bias block |
| iref | current input | avdd | DAC reference, 5 uA, sunk from the pin |
| trim0 to trim7 | input | dvdd | DAC code, binary, trim0 is the LSB, static while running |
| pd | input | dvdd | power-down when high; must be high while avdd and dvdd rise |
| ph0 to ph3 | output | dvdd | phases at 0, 90, 180 and 270 degrees |
| clk_good | output | dvdd | high once the phases are valid |

The chip's bias block must stop the ia and iref sinks while pd is high, and bring them back to their
currents within 100 ns of pd's fall. The wake-up figures hold for such sinks, and a slower start
adds to them. In power-down the macro pulls the gate of each input mirror to avdd and ties each pin
to vss through an NMOS switch, so no current flows whatever the sink looks like.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| avdd | 3.0 | 3.3 | 3.6 | V |
| dvdd | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 125 | C |
| I_A (ia) | | 10 | | uA |
| DAC reference (iref) | | 5 | | uA |
| load on each of ph[3:0] and clk_good | | | 20 | fF |

The sign-off corners are tt (3.3 V, dvdd 1.2 V, 27 C), slow (ss devices, wcs resistors, capacitors
and HBTs, 3.0 V, dvdd 1.08 V, -40 C) and fast (ff devices, bcs passives, 3.6 V, dvdd 1.32 V, 125 C).

## Electrical characteristics

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| Frequency at the trimmed code | best of the model's code and its two neighbours, trimmed at each corner | 1.9992 | 1.9992 | 2.0081 | MHz | extracted core |
| Frequency at code 255 |  | 4.198 | 4.356 | 4.356 | MHz | extracted core |
| Frequency at code 48 |  | 0.608 | 0.628 | 0.628 | MHz | extracted core |
| Monotonic over the 256 codes | 1 = yes | 1 | 1 | 1 |  | model, fitted on the extracted core |
| Largest step within 1.8 to 2.2 MHz |  | 1.01 | 1.04 | 1.04 | % | model, fitted on the extracted core |
| Largest step within 1.8 to 2.2 MHz | 20 mismatch samples | 0.99 |  | 1.26 | % | model, fitted on the extracted core |
| Drift of a 27 C trim | -40 to 125 C | 16.2 | 16.2 | 16.7 | % | model, fitted on the extracted core |
| Verilog-A model against the whole circuit | frequency at the model's code | 0.23 | 0.28 | 0.35 | % | extracted core |
| Quadrature error | code 115 | 0.47 | 0.47 | 0.61 | deg | extracted core |
| Quadrature error | mean + 3 sigma, 20 samples |  |  | 2.33 | deg | extracted core |
| Amplitude at w, peak | code 115 | 141.8 | 153.3 | 162.1 | mV | extracted core |
| Amplitude at w, peak | 20 samples | 145.8 |  | 158.6 | mV | extracted core |
| AGC set point, block alone | vctrl at the damping's zero | 140.0 | 150.3 | 160.1 | mV | schematic |
| AGC set point, block alone | 3.0 and 3.6 V | 139.7 |  | 160.5 | mV | schematic |
| AGC set point, block alone | 20 samples | 145.7 |  | 158.1 | mV | schematic |
| THD at w | trimmed code | 0.55 | 0.71 | 0.91 | % | extracted core |
| Active power | 3.3 V, trimmed code, with ia and iref |  | 1.056 |  | mW | extracted core |
| Power-down current | 125 C, avdd and dvdd, code 115 (the current depends on the code) | 0.018 | 0.041 | 0.151 | uA | extracted core |
| pd release to clk_good | code 115 | 17.6 | 17.6 | 20.4 | us | extracted core |
| Frequency error after clk_good | against settled | 0.04 | 0.07 | 0.07 | % | extracted core |
| Amplitude settling to 10% | from pd release | 6.2 | 9.3 | 12.8 | us | extracted core |
| Amplitude loop phase margin |  | 65.3 | 70.9 | 70.9 | deg | extracted core |
| Comparator hysteresis |  | 3.1 | 5.6 | 12.6 | mV | schematic |
| ph0 to ph2 rise skew |  | 0.09 | 0.12 | 0.14 | ns | schematic |
| Edges of ph_raw0 to clk_good | logic at transistor level | 32 | 32 | 32 |  | schematic |
| Reset hold after the logic rail |  | 78 | 137 | 220 | ns | schematic |
| Sequencer setup slack | routed, slow and fast, 5% derate |  | 0.26 |  | ns | routed layout |
| Sequencer hold slack | routed, slow and fast, 5% derate |  | 0.10 |  | ns | routed layout |

Written by scripts/datasheet_table.py from .ci/run in a fresh clone of commit 52ad3fd.

Min and max are taken over the three corners (over the 20 mismatch samples for a condition that
names them), typ is the tt corner. The source column says which netlist made the figure: "extracted
core" for a whole-circuit or block bench that holds the two VDBAs and the squarer as extracted from
their layouts (capacitance only), with every other block from its schematic with the kit's junction
areas and estimated wire loads; "schematic" for a bench that holds none of the drawn cells; "model,
fitted on the extracted core" for the Verilog-A model, fitted at that corner from block benches that
hold the drawn cells; "routed layout" for the sequencer's static timing after the OpenROAD flow. The
typ column of the sequencer's slack is the worse of its slow and fast corners. Every figure of the
table comes from the one run named under it.

## Curves

Frequency against code from the Verilog-A model at the three corners, with the whole circuit's own
points (the trim's three codes and the two ends of the tuning range):

![frequency against code](plot_frequency.png)

Against the transistors of the resonator bench (the two VDBAs in their loop with damping, AGC and
loads), the model stands within 1% over codes 48 to 255 at every corner (`make model-check`,
recorded in doc/model.rst), and within 0.45% of the whole circuit at the trimmed code.

The two sines at w and the four phases at the nominal code, tt:

![phases](plot_phases.png)

Harmonics of w1 at the nominal code, tt:

![spectrum of w1](plot_spectrum.png)

Wake-up from power-down at the three corners: the amplitude of w1 cycle by cycle, the frequency
error of each cycle against the settled frequency, and clk_good (dotted lines):

![wake-up](plot_wake.png)

## Temperature, supply, amplitude over codes and jitter

These figures are runs outside the sign-off, each named with its commit. None of them is a row of
the specification.

**Frequency over temperature.** A code trimmed at 27 C drifts with the pair's mobility, since I_A
comes from the ia pin. `make drift` at commit c008466 trims code 119 with the model at tt and runs
the resonator bench (the two VDBAs in their loop with damping, AGC and loads, extracted core) at that
code:

| temperature | -40 C | 27 C | 125 C | drift of the 27 C trim |
|---|---|---|---|---|
| resonator on transistors, MHz | 2.2788 | 1.9986 | 1.6748 | 16.20% |
| Verilog-A model, MHz | 2.2876 | 2.0049 | 1.6795 | 16.23% |

The model's drift row gives 16.2 to 16.7% over the three corners in the sign-off (table above).

**Amplitude over codes.** The AGC sets V_R = I_r R_V from an unscaled copy of iref across rppd, so the
amplitude follows rppd's corner (about -10% at the bcs passives and +10% at the wcs ones) and not the
supply. Peak amplitude of w1 and w2 about their mean, the further from 150 mV, extracted core:

| code | tt | slow | fast | run |
|---|---|---|---|---|
| 48 | 154.5 mV | 164.7 mV | 143.0 mV | `tune` |
| 119 | 153.2 mV | 162.2 mV | 141.8 mV | `osc --at code=119` |
| 255 | 153.2 mV | 161.4 mV | 145.0 mV | `tune` |

The tune figures come from the run of .ci/run at commit 52ad3fd, and the code-119 figures from
`signoff sim signoff/onset_quad.toml osc --corner tt,slow,fast --samples 0 --at code=119` at commit
32a4f97 (the same circuit). The AGC block alone sets 150.3 mV at tt, 160.1 mV at the slow corner and 140.0 mV at the fast
one, and 150.2 and 150.5 mV at 3.0 and 3.6 V at tt.

**Supply sensitivity.** `make supply` at commit 5a6d479 (the same circuit) runs the resonator bench at
tt at the trimmed code 119 at 3.0, 3.3 and 3.6 V (extracted core): 1.97922, 1.99862 and 2.01930 MHz,
with the amplitude at 154.4, 154.9 and 155.8 mV. The largest change is +3.45% per volt, against a
budget of 0.5% per volt, and is not met. Runs with one cause held split it into vref's tie to avdd
(+1.30% per volt), the DAC and squarer's supply (+1.08%) and the VDBAs' own supply (+0.95%); three
attempts at those parts are recorded in doc/supply.rst and the design failure notes. Before V_R
moved off avdd, the compression at the supply-following amplitude offset part of the rise, and the
resonator gave +2.0% per volt at code 115.

**Period jitter of ph0.** ngspice makes no device noise in a transient, so this is an estimate:
`make jitter` at commit 32a4f97 takes each block's current noise density at z and w and each
comparator's input noise from .noise at the 2 MHz code's operating point, drives the resonator and
comparators at tt with seeded trrandom sources of those densities, and compares each period of c0
with a noiseless twin over 42 periods. Flicker noise is left out. The estimate is 305 ps rms
(schematic of the other blocks with the extracted core), against a budget of 100 ps: the currents at
z give 172 ps, those at w (most of it the follower's bias copy) 157 ps and the comparators 82 ps
(doc/jitter.rst). At 2 MHz that is 0.06% of the period.

## Power-down and wake-up

pd must be high while avdd and dvdd rise (for example from the chip's power-on reset), because it is
the sequencer's only reset. With pd high every bias current is off, the logic rail is switched off
by a thick-oxide header, and ph[3:0] and clk_good are pulled low. The integrator capacitor z1 is
held at a defined offset and the AGC's control voltage at its clamp of most damping, with no static
current. On the falling edge of pd the bias settles in about 2 us and the oscillation starts from
the held state with a known phase and two to five times its final amplitude, which the AGC brings
down without undershoot. The sequencer counts 32 rising edges of ph_raw0 and then raises clk_good.
Each phase gate is a latch that opens only while its own raw phase is low, so the first pulse on
every phase is whole and no phase pulses before clk_good. Raising pd at any time resets the
sequencer at once and forces the outputs low, and the next release counts from zero.

## Trim procedure

The code is chosen once, at 27 C, on the tester:

1. Each measurement sets a trial code on trim[7:0] while pd is high, releases pd, waits for
   clk_good (25 us at most) and measures the frequency of ph0 over many cycles.
2. The code is searched by bisection, MSB first: set the bit, keep it if the frequency is still at
   or below 2.00 MHz, and go on to the next bit. Eight measurements give the highest code at or
   below 2.00 MHz.
3. That code's two neighbours are measured too, and whichever of the three codes is nearest 2.00 MHz
   is kept.

Because the frequency is linear in the code, each step is about 0.9% near 2 MHz, so the kept code
is within about 0.5% of 2.00 MHz at 27 C. The drift of that code over temperature is given above.

As a worked example, the procedure was run on the Verilog-A model fitted at 27 C with the process and
supply of each sign-off corner (tt at 3.3 V, ss at 3.0 V, ff at 3.6 V), as a tester would meet them:

| corner | bisection, code: MHz (kept in bold) | found | neighbours, MHz | kept code | MHz |
|---|---|---|---|---|---|
| tt | 128: 2.171, **64: 0.948**, **96: 1.571**, **112: 1.874**, 120: 2.023, **116: 1.949**, **118: 1.986**, 119: 2.005 | 118 | 117: 1.968, 119: 2.005 | 119 | 2.005 |
| slow | **128: 1.898**, 192: 2.890, 160: 2.404, 144: 2.154, 136: 2.027, **132: 1.963**, **134: 1.995**, 135: 2.011 | 134 | 133: 1.979, 135: 2.011 | 134 | 1.995 |
| fast | 128: 2.508, **64: 1.107**, **96: 1.821**, 112: 2.168, **104: 1.995**, 108: 2.082, 106: 2.039, 105: 2.017 | 104 | 103: 1.974, 105: 2.017 | 104 | 1.995 |

Written by scripts/trim_example.py from the model bench of .ci/run in a fresh clone of commit 52ad3fd.

At the slow corner's process and supply the code comes out higher (134) and at the fast corner's
lower (105), and the same codes then drift with temperature as the characteristics above give.

## Area

The two VDBAs and the squarer are drawn in Magic and the sequencer is routed by the stock OpenROAD
flow. The other blocks are not drawn yet, so their area is an estimate: each transistor's gate area
times the ratio of cell area to gate area of the drawn cells (5.0), plus each capacitor's and
resistor's own area times 1.2. The table is printed by `make area` (scripts/area_estimate.py) with
the sequencer's routed die area from `make flow`.

| block | copies | area of one (um2) | source |
|---|---|---|---|
| squarer | 1 | 35818 | drawn |
| vdba | 2 | 10915 | drawn |
| dac | 1 | 35142 | estimate |
| bias | 1 | 7903 | estimate |
| damp | 2 | 3625 | estimate |
| agc | 1 | 27259 | estimate |
| comparator | 2 | 3538 | estimate |
| ls_down | 2 | 11 | estimate |
| ls_up | 9 | 44 | estimate |
| logic_rail | 1 | 1922 | estimate |
| top-level filters | 1 | 8784 | estimate |
| sequencer | 1 | 3736 | routed |

cell to gate area ratio of the drawn cells: 5.04
total of the blocks: 157140 um2 (0.1571 mm2), without the wiring between them

The drawn cells' areas are their bounding boxes. The routed sequencer's core is 2199 um2, of which
its standard cells take 1034 um2, inside a die of 3736 um2 that holds its power ring. The wiring
between the blocks, the pins and the guard rings of the top level are not estimated, so the macro
will come out larger than the total above.

## Not yet met

The sign-off's pending list (signoff/pending) holds the stretch row for THD at the typical corner
and the two budgets below. THD at the typical corner is 0.71% against 0.5%, with three recorded
attempts (design failure notes, "THD at the typical corner above the 0.5% of the stretch row"). The second harmonic is made in the VDBA pairs as z
swings, most in the one whose signal is on the mirror side, and in the reference gates' kick on their
filtered vref copies. It gates nothing, and the binding limit of 2% holds at every corner.

Two budgets of the plan that no row of the specification holds are not met. The period
jitter estimate is 305 ps rms against 100 ps, and the supply sensitivity is +3.45% per volt against
0.5% per volt (the sections above, and the design failure notes). At two of the corner crossings
outside the sign-off, the AGC's set point leaves the project's 135 to 165 mV window (133.5 mV with bcs
passives in the cold, 169.5 mV with wcs passives in the heat), while the whole circuit's amplitude
stays inside 120 to 180 mV (doc/crossings.rst).

Not part of the sign-off: the blocks other than the VDBAs, the squarer and the sequencer are not
drawn, and the macro has no top-level layout.
