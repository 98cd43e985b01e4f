Supply sensitivity
==================

The oscillation frequency should not follow avdd. The budget is 0.5% per volt at tt, taken as the
larger of the two changes per volt between 3.0, 3.3 and 3.6 V at the trimmed code.

Amplitude set point
-------------------

The AGC holds the amplitude of w1 and w2 at V_R, the step between the replica cell's input and vref.
V_R used to be a tap of an rhigh divider from avdd. The design review (finding R22) gives 131 to 160
mV over 3.0 to 3.6 V for it, which the pair's compression turned into about -1.3% per volt of
frequency. Since commit c008466 the DAC gives an unscaled copy of its reference, iref_r (32 of the
108 unit fingers on the reference gate, 1.48 uA at tt), with no bit switch in its path. The AGC runs
it down one string from a PMOS source through R_V (rppd, 103 kohm) to vref and on through R_C to a
sink, so V_R = I_r R_V and vref's filter carries only the mismatch of the source and the sink. V_R
then follows neither avdd nor the code. The ``agc`` block bench gives a set point of 150.2, 150.3
and 150.5 mV at 3.0, 3.3 and 3.6 V at tt (``signoff sim signoff/onset_quad.toml agc --corner tt --at
vdd=3.0,3.3,3.6`` at commit 5a6d479, schematic).

With the set point off avdd, the whole circuit shows the positive term alone: about +3.3% per volt
at tt. The rest of this note measures where it comes from and what three ways of cutting it gave.

Testbench
---------

benches/supply.sp is the ``resonator`` bench (the same instances, port orders and measurement, from
the release of pd) with each block group on its own supply source. Each group's supply is a
parameter that defaults to ``{vdd}``:

.. list-table:: Supply groups of the supply bench
   :header-rows: 1

   * - parameter
     - blocks
     - what it moves
   * - vdd_vdba
     - both VDBAs
     - tail and follower mirrors, the diodes that the squarer's copies sink from
   * - vdd_squarer
     - DAC and squarer, and the trim bits
     - the DAC units, the squarer's loop, the voltage of the ia and iref pins
   * - vdd_bias
     - bias
     - vref's divider and the constant sinks
   * - vdd_agc
     - both damping blocks and the AGC
     - the damping zero (vcref), the clamp window, the detector tails and the I_r source
   * - vdd_comparator
     - both comparators
     - the comparators' load on w

A sixth parameter, vref_hold, ties vref through 1 ohm to a source at the given level from the release
on (0 leaves vref to the bias block). The bench's reference sinks for ia and iref are NMOS mirrors on
vss, as on the chip, so no group's supply reaches them. They still see their pins move, because each
pin sits a V_SG or two below the supply of its block.

The bias block's constant sinks copy I_A from the squarer's gate ia_gate, which sits a V_SG below
the squarer's supply. When only one of the two supplies moves, that copy would see the difference on
its gate, so the bench puts a source of vdd_bias - vdd_squarer in series with ia_gate. With equal
supplies the source is a short and the bench is the resonator bench. At 3.3 V and code 119 (tt,
tstop 30 us, window 10 us, the bench of commit bf0d47a) both benches gave 1.9986 MHz and 154.9 mV.

Besides the resonator's figures the bench prints vref_v, vref's mean over the measured cycles, and
avdd_ua, the mean current of all five groups (the reference currents of ia and iref excluded).

Split
-----

The change per volt from 3.0 to 3.6 V is measured once as it is and once for each cause with that
cause held at its 3.3 V level (its supply at 3.3 V, or vref at the level that the 3.3 V run printed).
The part that a cause carries is the whole change less the held run's change. Holding the bias supply
holds vref and the bias block's sinks, so vref's row is part of the bias row and is left out of the
sum of the groups' rows. Every change is in percent of the 3.3 V frequency.

``make supply`` takes the code that the model trims at tt (``scripts/drift_table.py code`` on its own
``model`` run), runs the supply bench through ``signoff sim`` at tt with tstop 30 us and a 10 us
window, at 3.0, 3.3 and 3.6 V, then at 3.0 and 3.6 V with vref held and with each group held, two
runs at a time. onsetquad/supply.py reads the figures of every run's log and writes
build/supply/table.md. A run without a figure, or with a figure that is not a number, stops it, as
does a cause with a missing run or a hold at another level.

Results
-------

The figures come from one run of ``make supply`` at commit 5a6d479. The model trims code 119 at tt,
and the VDBAs and the squarer ran from their extracted layouts with merged fingers, the other blocks
from their schematics, as in the sign-off. The run took 16 minutes on two cores (30 CPU-minutes).

.. list-table:: ``make supply`` at tt, code 119
   :header-rows: 1

   * - avdd
     - f_osc, MHz
     - amplitude, mV
     - vref, V
     - change of f from the row above, %/V
   * - 3.0 V
     - 1.97922
     - 154.4
     - 1.4697
     -
   * - 3.3 V
     - 1.99862
     - 154.9
     - 1.6437
     - +3.24
   * - 3.6 V
     - 2.01930
     - 155.8
     - 1.8177
     - +3.45

The largest change is +3.45% per volt, from 3.3 to 3.6 V, against a budget of 0.5%.

.. list-table:: Split of the change from 3.0 to 3.6 V, each cause held at its 3.3 V level
   :header-rows: 1

   * - held
     - f, %/V
     - part of the cause, %/V
     - amplitude, mV/V
   * - nothing
     - +3.34
     -
     - +2.4
   * - vref (at 1.64373 V)
     - +2.04
     - +1.30
     - +2.6
   * - VDBA supply
     - +2.39
     - +0.95
     - +2.3
   * - DAC and squarer supply
     - +2.26
     - +1.08
     - +0.0
   * - bias supply
     - +2.04
     - +1.30
     - +2.5
   * - damping and AGC supply
     - +3.37
     - -0.02
     - +1.8
   * - comparator supply
     - +3.34
     - +0.00
     - +2.4
   * - sum of the groups' rows
     -
     - +3.31
     -

The three causes that carry the change are vref, the VDBAs' own supply and the DAC and squarer's
supply. The damping blocks, the AGC and the comparators carry nothing that the run can tell from
zero. The amplitude moves by 2.4 mV per volt, and only holding the DAC and squarer's supply stops it,
because I_r is a copy of iref and iref follows the voltage of its pin (see below).

Where the parts come from
-------------------------

**vref.** The bias block places vref at 220/370 of the way from the follower replica (lo, one V_SG
above vss) to the pair replica (iref_rep, one V_SG below avdd), so vref moves by 0.58 V per volt of
avdd (1.4697, 1.6437 and 1.8177 V). z sits one follower V_SG below vref, so the mirror load's output
device (xlz) sees its drain move with vref while its diode (xld) stays at one V_GS. The mirror's
ratio grows with that drain voltage, and the VDBA's transconductance grows with the ratio. We found
this with a small-signal scratch deck (the loop broken at the n input of vdba_i, vctrl searched until
the loop's poles sit on the axis, schematic, not committed), which gave the whole change and vref's
part within 0.05% per volt of the transient runs. With the mirror load at 80u/4u instead of 40u/2u it
halved vref's part (1.28 to 0.60% per volt).

**DAC and squarer supply.** The ia pin sits two V_SG and the iref pin one V_SG below the supply,
so the chip's sinks (NMOS mirrors in the bench) give more current as avdd rises. I_SQ = I_B^2 / (2
I_A) and I_B follows iref, so iref's rise counts twice and I_A's once, against it. The squarer's I_B
doubling copy (xnb2) has its drain on b, one V_SG below the supply, and adds to I_B inside the loop
what the copy gains with its drain voltage. Attempt 2 removes this part at the iref pin, and attempt
3 cuts it inside the squarer.

**VDBA supply.** The squarer's output copies sink from the VDBAs' diodes (itail and ibf, one V_SG
below the VDBA's supply), so their drains follow avdd at a ratio of one, and the tail and follower
currents rise with them. Cascoding those copies (attempt 3) takes 0.38% per volt of the VDBA's 0.96.
A tail of twice the length moved the rest by under 0.1% per volt in the scratch deck, so what remains
is not found yet.

Attempts
--------

Each attempt changed one block on a scratch copy of the circuits at commit bf0d47a and ran the
supply bench at tt at code 119 through ``signoff sim`` as ``make supply`` does (tstop 30 us, window
10 us), at 3.0, 3.3 and 3.6 V and with the causes it aims at held at 3.0 and 3.6 V. The drawn squarer
was run from its schematic, so attempt 3 is judged against the same runs with ``--schematic`` (every
block from its schematic). The VDBAs and the squarer are drawn in Magic and extracted in CI, so a
change to them cannot land before the cell is drawn again. No layout was changed.

.. list-table:: Attempts at tt, code 119 (largest change per volt, change from 3.0 to 3.6 V, and the parts)
   :header-rows: 1

   * - run
     - netlist
     - f at 3.3 V, MHz
     - largest, %/V
     - 3.0 to 3.6 V, %/V
     - parts, %/V
     - amplitude, mV/V
     - avdd current at 3.3 V, uA
   * - as built
     - extracted
     - 1.99862
     - +3.45
     - +3.34
     - vref 1.30, VDBA 0.95, DAC and squarer 1.08
     - +2.4
     - 319.8
   * - 1, vref pivoted (bias)
     - extracted
     - 1.99075
     - +2.21
     - +2.06
     - vref 0.08
     - +3.5
     - 318.1
   * - 2, iref pin held (DAC)
     - extracted
     - 1.95963
     - +2.35
     - +2.27
     - vref 1.32, VDBA 0.97, DAC and squarer 0.00
     - +0.5
     - 313.3
   * - as built
     - schematic
     - 2.01835
     - +3.48
     - +3.36
     - vref 1.32, VDBA 0.96, DAC and squarer 1.09
     - +2.2
     - 319.9
   * - 3, squarer copies cascoded (squarer)
     - schematic
     - 1.94968
     - +2.60
     - +2.55
     - vref 1.33, VDBA 0.58, DAC and squarer 0.64
     - +2.4
     - 309.1
   * - 2 and 3
     - schematic
     - 1.91232
     - +1.48
     - +1.47
     - not split
     - +0.8
     - 303.1
   * - 1, 2 and 3
     - schematic
     - 1.90420
     - +0.19
     - +0.13
     - not split
     - +2.7
     - 301.3

No attempt alone comes near the budget, so none is committed. All three together meet it at code
119 on the schematic, but attempts 1 and 3 stop the oscillation at code 255, as the code-255 runs
below show.

.. list-table:: Code 255 on the schematic (``tune`` and ``headroom`` benches through ``signoff sim --schematic``)
   :header-rows: 1

   * - run
     - tune at tt, f_top and headroom_top
     - tune at slow, f_top and headroom_top
     - headroom bench, tail255 at tt and slow
   * - as built
     - 4.4055 MHz, 228 mV
     - 4.3974 MHz, 63 mV
     - 307 and 144 mV
   * - 1, vref pivoted
     - not run
     - no settled cycles (the command failed)
     - 214 and -154 mV
   * - 2, iref pin held
     - 4.3289 MHz, 238 mV
     - not run
     - 316 and 150 mV
   * - 3, squarer copies cascoded
     - no settled cycles (the command failed)
     - not run
     - 454 and 263 mV

**Attempt 1, vref pivoted at its 3.0 V level.** vref's upper strip and its switch are removed, and a
PMOS copy of I_A (8.8u/10u on ia_gate, 2.2 uA) drives vref through the lower strip, shortened to
110u (0.3 Mohm, close to the divider's 0.24 Mohm), into lo. vref is then lo plus a step of about
0.79 V, so at tt it sits where the divider put it at 3.0 V and moves by only 20 mV per volt. The part
carried by vref falls from 1.30 to 0.08% per volt, and the whole change falls by about the same
amount.

The divider did more than follow avdd, though. Its top is the pair replica, so vref also came down
with the pair's V_SG as the code rose and as the corner slowed. The pivoted vref loses both. At tt
the headroom bench puts it at 1.58 V at code 255 instead of 1.49 V, and the tail's margin falls from
307 to 214 mV. At the slow corner the step grows with rhigh's sheet resistance (1700 against 1360 ohm
at wcs) and lo with the cold V_SG, so vref sits at 1.94 V at code 115 and 2.04 V at code 255 instead
of 1.48 and 1.33 V. The tail then has no margin at either code, and at code 255 the ``tune`` bench's
settled start found no cycles. The release preset also still lands vref near half of avdd, 0.3 V
above its level at 3.6 V.

A first version with the full 220u strip and 1.1 uA left vref at 0.6 Mohm. The amplitude then rose
with the supply (154.4, 158.6 and 165.3 mV) and hid part of the change in the pair's compression
(+2.31% per volt). With vref held through 1 ohm it did not rise, so the source resistance was halved.

**Attempt 2, iref pin held.** An NMOS cascode (8u/1u) is placed between the iref pin and the DAC's
pass device. Its gate sits on two NMOS diodes (1u/4u each) fed by eight unit fingers of the reference
gate (0.37 uA) and by a 0.5u/200u PMOS with its gate on pd (0.22 uA), which removes the zero-current
state that the operating point found without it. The pin then sits near 0.9 V and moves by about 45
mV over 3.0 to 3.6 V, where it used to follow avdd. iref barely follows the supply, the DAC and
squarer's part is gone, and the amplitude holds within 0.3 mV, because I_r is a copy of iref. The
costs are:

- f falls by 2.0% at code 119 and f_top by 1.7% at tt, because the bench's sink gives less current
  at 0.9 V than at 2.2 V. The trim takes it at the nominal code;
- 0.6 uA more in the DAC, eight more unit fingers on the reference gate (2% more gate area, which
  the release preset's capacitor must follow) and a start-up leak;
- the part cancels only with the bench's ia sink as it is. The squarer's doubling copy still raises
  I_SQ with avdd, and I_A's own rise lowers it by about as much. A chip sink with a higher output
  resistance on ia would leave the doubling copy's part, about half of the 1.08%.

**Attempt 3, squarer copies cascoded.** The I_B doubling copy (xnb2) and the six output copies
(xoti, xotq, xofi, xofq, xodi and xodq) each get an NMOS cascode (20u/4u and 8u/2u) with its gate on
vc, the squarer's own cascode bias. The doubling copy's drain then sits at 0.34 V instead of on b,
and the output copies no longer see the VDBAs' diodes move. On the schematic the whole change falls
from 3.36 to 2.55% per volt, the VDBA's part from 0.96 to 0.58 and the DAC and squarer's from 1.09
to 0.64. f falls by 3.4% at code 119.

vc leaves the copies only about 0.35 V of drain voltage. At code 119 that is 50 mV above their
saturation voltage, and at code 255, where the copies carry 4.6 times the current, it is well below
it. The tails then starve (the headroom bench's larger margin is that lost current), and the
oscillation died in the ``tune`` run at code 255. The cascodes would need a gate bias that follows the
copies' own V_GS with the code, for example a diode of a quarter of the cascode's density fed by a
copy of I_SQ, and the squarer would have to be drawn again with those devices in its arrangement.

**All three.** With attempts 1, 2 and 3 together the schematic gives 1.90378, 1.90420 and 1.90528
MHz at 3.0, 3.3 and 3.6 V, +0.19% per volt at the most, with f 5.7% below the schematic as built.
Attempts 2 and 3 without the first give +1.48% per volt. The budget can therefore be met at the
nominal code, but vref's part would have to be cut in the VDBA's mirror load, where it arises, rather
than in the bias block, and the squarer's cascodes need a bias that follows the code.

Not run
-------

The supply bench ran at tt only, at the trimmed code and on the nominal sample. The slow and fast
corners, the codes 48 and 255, mismatch and the tracking mode were not run on it. Attempt 1 was split
for vref alone, and the two combined runs were not split. The attempts were not run through osc,
wake, pd or trim, ``tune`` ran only where the table above gives a figure, and no attempt was drawn
or extracted.
