Frequency over temperature
==========================

In the specification's mode I_A comes from the ia pin, and the pair's transconductance at a given
tail current follows the mobility, so a code trimmed at 27 C does not hold 2 MHz over -40 to 125 C.
The model's row drift (a stretch row of 25%) gives that drift at every corner. ``make drift`` gives
it the transistor points: the model trims at 27 C at tt, and the ``resonator`` bench (the two VDBAs in
their loop with damping, AGC and loads, 30 us from a power-down release, figures over the last 10 us)
runs that code at tt at -40, 27 and 125 C. The drift is the largest change from the 27 C frequency,
in percent of it.

.. list-table:: ``make drift`` at commit c008466, tt, code 119, extracted core
   :header-rows: 1

   * - temperature
     - resonator (MHz)
     - model (MHz)
     - model error (%)
   * - -40 C
     - 2.2788
     - 2.2876
     - +0.38
   * - 27 C
     - 1.9986
     - 2.0049
     - +0.31
   * - 125 C
     - 1.6748
     - 1.6795
     - +0.28

The drift of the 27 C trim is 16.20% on transistors and 16.23% in the model, both set by the 125 C
point. The model follows the transistors within 0.4% at each temperature. The tracking I_A of the
plan's next mode is meant to take this drift out.

An earlier run of the same target, on the circuit of commit 595e8cf with V_R still a fraction of
avdd, gave 2.2764, 1.9976 and 1.6748 MHz on transistors and 16.16% for both, so the change of V_R's
source moved the drift by under 0.1%.
