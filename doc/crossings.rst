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

The table comes from one run of ``make crossings`` on 2026-12-26 at commit 32a4f97 (the AGC's V_R
from a copy of iref), of the schematic with the VDBA and the squarer extracted from their layouts.
Every block bench ran at every crossing but one:

- ``dc``, an operating point of the whole circuit with pd low from the start, found no operating point
  at ss_cold (the slow corner itself, at which the sign-off's benches start from power-down and need
  no such point), and at ss_bcs it found a second equilibrium, with w1 561 mV above vref and w2 222 mV
  below it. An oscillator's loop has more than one equilibrium; what matters is whether the circuit
  leaves power-down into oscillation, so the whole circuit's ``wake`` ran at every crossing too: it
  started at all four.

``logic`` at ss_bcs, which stopped in the run of commit 63460c4 before its fix (doc/failures.rst,
"Logic bench stopped at ss devices with bcs passives"), ran through in this one.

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
     - 68.5
     - 65.2
     - 69.7
     - 71.3
   * - agc_set_point (agc.amp_set_mv, a project row)
     - 135 to 165 mV
     - 160.1
     - 139.7
     - 133.5
     - 169.5
   * - logic_wake_count
     - 32
     - 32
     - 32
     - 32
     - 32
   * - logic_wake_glitches
     - 0
     - 0
     - 0
     - 0
     - 0
   * - logic_reset_hold
     - at least 20 ns
     - 220
     - 72.5
     - 108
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
     - 19.2
     - 15.1
     - 21.7
   * - wake_frequency
     - at most 1%
     - 0.046
     - 0.037
     - 0.084
     - 0.040
   * - agc_settling
     - at most 20 us
     - 6.20
     - 13.7
     - 8.24
     - 11.8
   * - amplitude (wake.amp_final_mv, the settled amplitude at code 115)
     - 120 to 180 mV
     - 163
     - 142
     - 135
     - 174

Every figure of the specification's rows is within its limit. The project's own window for the AGC's
set point, 15 mV inside each edge of the amplitude row, is missed at two crossings: 133.5 mV at ss_bcs
and 169.5 mV at ff_wcs. V_R = I_r R_V follows rppd's sheet resistance (-10% at bcs, +10% at wcs) and
its +170 ppm/K, and the crossings pair the two in the same direction: bcs passives in the cold and
wcs passives in the heat. The whole circuit settles at 135 and 174 mV there, inside 120 to 180 mV. A
flat temperature coefficient would take about 2% off the hot end and add about 1% to the cold one,
166 and 135 mV, still not enough for the margin, which needs V_R to follow less of rppd's corner.

The frequency at the nominal code spreads from 1.52 MHz (ff_wcs) to 2.35 MHz (ss_bcs), against 1.86
to 1.93 MHz at the sign-off's corners. Scaled linearly with the code, 2.00 MHz would take about code
98 at ss_bcs and code 151 at ff_wcs, both well inside the DAC's range; the trim itself was not run at
the crossings. The two slow crossings give the same block figures wherever no resistor or capacitor
is in the path, as the passive and HBT corners are all that differ between them.

Table
-----

.. include:: crossings_table.rst
