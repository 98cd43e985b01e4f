Period jitter
=============

Each period of ph0 runs from one rising crossing of w1 over its low-pass copy to the next. Noise
moves it in two ways. Current noise at z and w moves the resonator's phase, and the phase stays
moved, because the oscillator has no reference to pull it back. Noise at a comparator's input moves
one edge at a time. ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the figure here is an estimate, made in three steps that ``make jitter`` runs at tt at
code 115 (1.919 MHz in the resonator bench). Flicker noise is left out.

The estimate is 305 ps rms, against a budget of 100 ps. The resonator's own noise and the follower's
bias noise give most of it, not the comparators.

Method
------

``make jitter`` first runs the ``resonator`` bench through ``signoff sim`` at tt. Every deck of the
estimate takes that run's header and netlist, so the VDBAs and the squarer are simulated from their
extracted layouts with merged fingers, as in the sign-off, and the other blocks from their schematics.
The same run gives the settled frequency, amplitude and control level (1.9205 MHz, 161.7 mV and
vctrl 1.2126 V).

**Densities.** benches/jitter_noise.sp holds the resonator's blocks at code 115 with pd low, the
damping blocks at the settled vctrl and the AGC as a load on w1 and w2. An operating point with the
loop closed gives the levels of z1, z2, w1 and w2. Each node is then held at its level through a
zero-volt source, and .noise (100 kHz to 100 MHz, every device's part kept) gives:

- the current that every block sends into each held z and w;
- each comparator's preamplifier output noise, referred to a zero-volt source in series with its
  input;
- the current noise of a spare copy of the low-pass resistor with both ends held.

Every device part named as flicker noise is removed, and each density is taken at the oscillation
frequency. The kit's resistor model names its thermal and flicker parts alike, so resistors are taken
whole. Of those that reach z, w or a comparator only vref's divider carries a DC current, and the
whole bias block gives 2.2e-26 A2/Hz at z1. At 1.919 MHz the flicker parts were 2.3% of the density
at z and under 0.5% elsewhere. The noise of the bias chain (squarer, DAC, bias and the
bench's bias sinks) and of vref's RC filters falls above a corner near 0.66 MHz, because it comes
through the large gates of the long copy devices and through the filters. That part gets a low-pass
source of its own, whose plateau is its density at 100 kHz and whose corner puts it through its
density at 1.919 MHz. The rest stays flat within a factor of 2 from 100 kHz to 20 MHz and gets a
white source.
The comparator's density is the whole of its preamplifier output noise but the low-pass resistor's
part, divided by the preamplifier's gain (12.1).

**Transient.** benches/jitter.sp is the ``resonator`` bench from the release of pd to 34 us, with
twelve sources of trrandom Gaussian steps:

.. list-table:: Sources at 1.919 MHz (white parts only)
   :header-rows: 1

   * - source
     - white density
     - low-pass part (plateau, corner)
     - largest parts at 1.919 MHz
   * - current into z1 (z2)
     - 3.05 (3.04) pA/rtHz
     - 4.76 (4.38) pA/rtHz, 0.66 (0.70) MHz
     - at z1: the VDBA (pair, mirror load and tail) 6.39e-24, the damping block 2.89e-24, vref's
       filter 1.95e-24 A2/Hz
   * - current into w1 (w2)
     - 4.94 (4.94) pA/rtHz
     - 46.8 (46.8) pA/rtHz, 0.66 MHz
     - at w1: the squarer's copy through the follower's bias 2.23e-22, the follower itself 2.43e-23
       A2/Hz
   * - each comparator's input
     - 28.5 nV/rtHz
     -
     - preamplifier 1.18e-13 V2/Hz at its output
   * - each low-pass resistor
     - 0.226 pA/rtHz
     -
     - thermal noise of 324 kohm

A source of step ``step`` and rms ``sigma`` has a two-sided density of sigma^2 step below 1 / (2 step),
so sigma is sqrt(S / (2 step)) for a one-sided density S. The step is 2^-29 s (1.86 ns, 280 steps a
period). A low-pass source is a white source through a first-order filter (1 ohm into a capacitor of
the time constant). Every current is a voltage source's trrandom copied into its node at 1 S, because
a current source's trrandom draws anew only while the time lands exactly on its grid and freezes once
it misses a point. The sign-off header's ``.option seed`` fixes ngspice's generator whatever
``rndseed`` says, so the deck sets its seed with ``setseed``.

Seven runs share the seed: a noiseless twin with every source at zero, the full set, four parts
(the currents at z, the currents at w, the comparators' inputs and the low-pass resistors) and a floor
run with every source at 1% of its size. A source at zero still draws its numbers, so every run
sees the same draws and the parts are parts of the same realisation.

**Measurement.** ``period_jitter`` in onsetquad/jitter.py pairs each rising edge of c0 (at half of
avdd, after 12 us) with the twin's nearest edge within a quarter period, and gives the rms of the
change of each period against the twin's same period. Edges without a partner may only stand at
either end of the records, so a lost or doubled edge stops the run.

Checks
------

Before the transients, four runs of 1 us (with every source set, twice at one seed and once at the
next, and with the comparators' sources alone) must give equal records at one seed, different ones at
two seeds, and the same comparator draws with and without the other sources. After each run every
source that is set must have taken one level a step (18254 levels in 34 us) with the rms asked for
within four standard errors, and every other source must have stayed at zero.

Results
-------

.. list-table:: ``make jitter`` at tt, code 115, seed 1, 42 periods, commit 32a4f97
   :header-rows: 1

   * - run
     - period jitter (ps rms)
   * - every source (period_jitter_ps)
     - 305.4
   * - currents at z: VDBA pairs and mirrors, damping blocks, vref filters
     - 172.1
   * - currents at w: followers and their bias
     - 157.2
   * - comparators' inputs
     - 82.0
   * - low-pass resistors
     - 21.2
   * - every source at 1%
     - 7.2

The parts add in quadrature to 248 ps, against 305 ps of the full run. The difference is about twice
the statistical uncertainty of 42 periods, and its cause was not looked for. The run before the AGC's
V_R moved to a copy of iref (commit 955f304, 41 periods) gave 236.7 ps in full with parts of 174.4,
146.2, 79.1 and 20.9 ps, which added to 242 ps, and a floor of 10.6 ps. The parts agree between the
two runs within their uncertainty, and the densities of every source are the same to three digits.
The floor run would give 2.4 ps if the simulation added nothing, so about 7 ps rms comes from the two
runs' different time steps, under 0.1% of the full figure in variance.

The integrators' part agrees with a hand estimate. A white current of one-sided density S into a node
of capacitance C that swings with amplitude A moves the phase by S T / (4 C^2 A^2) in variance over a
period T. With S = 1.166e-23 A2/Hz at each z, C = 5.4 pF and A taken as w's 162 mV, the two nodes
give 165 ps, against 172 ps from the run. The resonator stores little charge for the noise of its
g_m, so its phase wanders by more than the whole budget before any comparator is added.

The run
-------

The figures above come from one run of ``make jitter`` at commit 32a4f97 at tt (3.3 V, 27 C), code
115, seed 1, with 42 periods between 12 and 34 us. It took 28 minutes on two cores, and its ngspice
processes 2894 CPU seconds. With 42 periods each figure carries a statistical uncertainty of about
11%.

Limits of the estimate
----------------------

- Flicker noise is left out, and each density is that of the operating point with w at vref. The
  noise of the pairs and mirrors changes over the cycle as their currents swing.
- The sources at z1 and z2 and at w1 and w2 are independent, although part of their noise comes
  from the same squarer and vref.
- The run ends at c0, so the down-shifter and the sequencer's gates add nothing.
- The low-pass sources follow a first-order fit of the bias chain's noise, which falls 10 times from
  100 kHz to 1.9 MHz.
