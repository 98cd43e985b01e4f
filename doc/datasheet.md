# Onset-Quad datasheet

Onset-Quad is a four-phase clock macro for a multiphase buck controller on IHP SG13G2. It gives four
phases at 0, 90, 180 and 270 degrees at a nominal 2.00 MHz, trimmed by an 8-bit code, and a
clk_good flag that rises once the phases are valid. The frequency is linear in the trim code's DAC
current, so every trim step has the same size in hertz (about 17 kHz, 0.85% at 2 MHz), and it tunes
from below 1 MHz to above 4 MHz.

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
| pd | input | dvdd | power-down when high |
| ph0 to ph3 | output | dvdd | phases at 0, 90, 180 and 270 degrees |
| clk_good | output | dvdd | high once the phases are valid |

The chip's bias block must stop the ia and iref sinks while pd is high. In power-down the macro pulls
the gate of each input mirror to avdd and ties each pin to vss through an NMOS switch, so no current
flows whatever the sink looks like.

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

ELECTRICAL_TABLE

Min and max are taken over the three corners (over the 20 mismatch samples for a condition that
names them), typ is the tt corner. The source column says which netlist made the figure: "extracted
core" for a whole-circuit or block bench that holds the two VDBAs and the squarer as extracted from
their layouts (capacitance only), with every other block from its schematic with the kit's junction
areas and estimated wire loads; "schematic" for a bench that holds none of the drawn cells; "model"
for the Verilog-A model fitted at that corner from the block benches; "routed layout" for the
sequencer's static timing after the OpenROAD flow.

## Curves

Frequency against code from the Verilog-A model at the three corners, with the whole circuit's own
points (the trim's three codes and the two ends of the tuning range):

![frequency against code](plot_frequency.png)

The two sines at w and the four phases at the nominal code, tt:

![phases](plot_phases.png)

Harmonics of w1 at the nominal code, tt:

![spectrum of w1](plot_spectrum.png)

Wake-up from power-down at the three corners: the amplitude of w1 cycle by cycle, the frequency
error of each cycle against the settled frequency, and clk_good (dotted lines):

![wake-up](plot_wake.png)

## Power-down and wake-up

With pd high every bias current is off, the logic rail is switched off by a thick-oxide header, and
ph[3:0] and clk_good are pulled low. The integrator capacitor z1 is held at a defined offset and the
AGC's control voltage at its clamp of most damping, with no static current. On the falling edge of
pd the bias settles in about 2 us and the oscillation starts from the held state with a known phase
and two to five times its final amplitude, which the AGC brings down without undershoot. The
sequencer counts 32 rising edges of ph_raw0 and then raises clk_good. Each phase gate is a latch
that opens only while its own raw phase is low, so the first pulse on every phase is whole and no
phase pulses before clk_good. Raising pd at any time resets the sequencer at once and forces the
outputs low, and the next release counts from zero.

## Trim procedure

The code is chosen once, at 27 C, on the tester:

1. Release pd with a trial code and wait for clk_good (25 us at most).
2. Measure the frequency of ph0 and search the code by bisection, MSB first: set the bit, keep it
   if the frequency is still at or below 2.00 MHz, and go on to the next bit. Eight measurements
   give the highest code at or below 2.00 MHz.
3. Measure that code's two neighbours and keep whichever of the three codes is nearest 2.00 MHz.

Because the frequency is linear in the code, each step is about 0.85% near 2 MHz, so the kept code
is within about 0.45% of 2.00 MHz at 27 C. The drift of that code over temperature is given above.

As a worked example, the procedure was run on the Verilog-A model fitted at 27 C with the process and
supply of each sign-off corner (tt at 3.3 V, ss at 3.0 V, ff at 3.6 V), as a tester would meet them:

TRIM_TABLE

At the slow corner's process and supply the code comes out higher (134) and at the fast corner's
lower (105), and the same codes then drift with temperature as the characteristics above give.

## Area

AREA_TABLE

## Not yet met

PENDING
