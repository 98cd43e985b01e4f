Corner crossings
================

The three corners of the sign-off pair slow devices with the low supply and the cold end, and fast
devices with the high supply and the hot end. The specification's ranges allow other pairings, and
each block's shortest bench runs once at four of them, outside the sign-off:

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - avdd, dvdd
     - temperature
     - resistors, capacitors, HBTs
   * - ss_cold
     - ss
     - 3.0 V, 1.08 V
     - -40 C
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0 V, 1.08 V
     - 125 C
     - bcs
   * - ss_bcs
     - ss
     - 3.0 V, 1.08 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 3.6 V, 1.32 V
     - 125 C
     - wcs

ss_cold is the slow corner itself, run beside the others as their point of comparison. The corners
are in signoff/crossings/crossings.toml, which has no rows of its own; `make crossings` runs the
benches through `signoff sim` and scripts/crossings_table.py writes the table below from that run's
output (file crossings_table.rst, generated, not to be edited). The drawn VDBA and squarer are taken
from their layouts, extracted by signoff with capacitance only.

The run
-------

The table comes from one run of ``make crossings`` on 2026-12-25 at commit 63460c4, of the schematic
with the VDBA and the squarer extracted from their layouts. Every block bench ran at every crossing
but two:

- ``logic`` at ss_bcs stopped with "timestep too small" at the release of the sequencer's reset. That
  run had trtol=1; the cause and the fix (trtol=0.3) are in doc/failures.rst, section "Logic bench
  stopped at ss devices with bcs passives". After the fix, ``signoff sim
  signoff/crossings/crossings.toml logic --corner ss_bcs`` ran through: 32 edges to clk_good, no
  glitch on ph[3:0], rail rise 10.6 ns, reset margin 107.8 ns. The same deck at tt, slow and fast
  (``signoff sim signoff/onset_quad.toml logic``) gave 32 edges, no glitch and reset margins of 137,
  220 and 78 ns. These runs are not in the table, which ``make crossings`` writes from its own run only.
- ``dc``, an operating point of the whole circuit with pd low from the start, found no operating point
  at ss_cold (the slow corner itself, at which the sign-off's benches start from power-down and need
  no such point), and at ss_bcs it found a second equilibrium, with w1 594 mV and w2 456 mV above vref.
  An oscillator's loop has more than one equilibrium; what matters is whether the circuit leaves power-down
  into oscillation, so the whole circuit's ``wake`` ran at every crossing too: it started at all four.

Held against the rows whose figures these benches print (the rows are judged by the sign-off at its
own corners only; here they are read by comparing each figure with its limit):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold
     - ff_hot_3v0
     - ss_bcs
     - ff_wcs
   * - comparator_hysteresis
     - 2 to 20 mV
     - 3.05
     - 12.7
     - 4.49
     - 8.03
   * - comparator_skew
     - at most 1 ns
     - 0.14
     - 0.09
     - 0.15
     - 0.09
   * - squarer_law
     - at most 10%
     - 4.80
     - 6.64
     - 4.80
     - 7.89
   * - agc_stability (agc_loop.pm_deg)
     - at least 45 deg
     - 69.7
     - 66.1
     - 69.6
     - 71.6
   * - logic_wake_count
     - 32
     - 32
     - 32
     - 32 (after the fix)
     - 32
   * - logic_wake_glitches
     - 0
     - 0
     - 0
     - 0 (after the fix)
     - 0
   * - logic_reset_hold
     - at least 20 ns
     - 220
     - 72.5
     - 108 (after the fix)
     - 161
   * - pd_current (at the crossing's own temperature)
     - at most 1 uA
     - 0.004
     - 0.126
     - 0.004
     - 0.153
   * - wake_time
     - at most 25 us
     - 20.4
     - 19.1
     - 15.1
     - 21.3
   * - wake_frequency
     - at most 1%
     - 0.048
     - 0.037
     - 0.093
     - 0.045
   * - agc_settling
     - at most 20 us
     - 7.39
     - 13.6
     - 8.27
     - 12.0
   * - amplitude (wake.amp_final_mv, the settled amplitude at code 115)
     - 120 to 180 mV
     - 141
     - 145
     - 140
     - 171

Every figure is within its limit. The frequency at the nominal code spreads from 1.52 MHz (ff_wcs) to
2.34 MHz (ss_bcs), against 1.85 to 1.93 MHz at the sign-off's corners. Scaled linearly with the
code, 2.00 MHz would take about code 98 at ss_bcs and code 151 at ff_wcs, both well inside the DAC's
range; the trim itself was not run at the crossings. ff_wcs sets the amplitude nearest its
upper limit (171 mV against 180), as the AGC block's set point there (170 mV) also shows. The two
slow crossings give the same block figures wherever no resistor or capacitor is in the path, as the
passive and HBT corners are all that differ between them.

Table
-----

.. include:: crossings_table.rst
