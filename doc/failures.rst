Design failures
===============

Each failure below was met while bringing the whole circuit up at the typical corner. The run that
showed it is named with its bench; all of them are schematic runs.

Sequencer never reset in the whole-circuit benches
--------------------------------------------------

In the first ``osc`` run clk_good never rose and the four phases came out as unknown levels
(half of dvdd). The benches held pd high from time zero. Icarus starts its processes after d_cosim
has handed over the first input values, so the asynchronous reset saw no rising edge of pd and the
counter and the clock-gate latches stayed unknown. The ``seq_cosim`` bench had hidden this, because
its ph_raw0 happened to move at time zero.

Fix: the benches raise pd 2 ns into the run, as the chip's power-on reset does, so that the RTL sees
the edge. The RTL is unchanged, because the standard-cell flip-flops reset on the level.

Amplitude ran away to 570 mV
----------------------------

With the first cut, the ``osc`` run settled at 570 mV peak and 1.37 MHz with vctrl near its damping
clamp. Runs with vctrl forced from outside showed that even full damping could not stop the growth.
The loop's excess phase was larger than the plan's figure for three reasons. The follower's pole
carried the whole w load (the AGC detector's large input devices, the comparator and the wire), the
mirror load of the pair had a 54 MHz pole, and the pairs' gate capacitance kicked the signal on
their common-source nodes back into vref, which both integrators shared.

Fix: the follower went to 144u/1u at 0.12 V of overdrive, the mirror load to 20u/2u, and the AGC
detector's input devices to a quarter of their area. Each pair's reference gate now has its own
filtered copy of vref. The damping pair and its bias were doubled, which gives about 16 uS of
authority either way. With an ideally stiff vref, full damping then stopped the oscillation, and the
AGC settled at 150 mV with vctrl near 1.17 V.

Active power above 1.5 mW
-------------------------

The first whole-circuit run drew 452 uA from avdd and 22 uA from dvdd (1.52 mW). The tail and
follower copies of the squarer were mirrored 1:1 into the VDBAs, so each mirror input burnt as much
as its output, and the constant bias sinks for the comparators and the AGC ran at 10 uA each.

Fix: the squarer's tail and follower copies run at a quarter and the VDBA mirrors multiply by 4, and
the constant sinks run at 2.5 uA with the comparator and AGC input mirrors scaled to match. The next
run drew 378 uA from avdd (1.28 mW with dvdd).

Amplitude collapsed after release
---------------------------------

With the stronger damping, the vctrl preset at the damping clamp gave a decay of about 1.5 per
microsecond. The amplitude fell to a few mV within 3 us, and the AGC then took 20 us to wind vctrl
back, because at zero amplitude its output current is only about 130 nA into 10 pF. vref also took
about 5 us to settle, because the divider's 250 kohm drove 1 pF and the two filtered copies.

Fix: the preset capacitor ratio now lands vctrl at 1.25 V at 3.3 V, a little on the damping side
of its settled level, and the vref capacitors were made smaller.

AGC clamp leaked into the amplitude loop
----------------------------------------

With the clamp divider's upper resistor at 290u the high clamp sat at about 1.3 V, inside the range
that vctrl crosses while it settles. The clamp device then conducted a part of the AGC current all
the time, the loop gain fell, and the ``wake`` run settled at 220 mV peak instead of 150 mV.

Fix: the resistor went back to 400u, which puts the clamp at about 1.43 V, and ``tune`` now prints
the distance of vctrl from the nearer clamp at codes 255 and 48, so that a clamp that comes close
shows as a figure.

Slow start of the DAC and squarer after release
-----------------------------------------------

After pd fell, the DAC's gate node and the squarer's control node charged from zero through
microamperes, so the tail currents, and with them the frequency, took several microseconds to
arrive. The oscillation grew at the wrong rate while the AGC was already settling, and the sequencer
counted edges of a clock that was still far from its frequency.

Fix: each of the two nodes has a preset capacitor, held at the node's settled level in power-down
(emptied for the DAC gate, charged to avdd for the squarer's control) and joined to the node by a
transmission gate at release, so that the charge shared lands the node near its working level.

The tuning bench could not run two codes in one simulation
----------------------------------------------------------

The first ``tune`` deck held two copies of the whole circuit, one at code 255 and one at code 48,
each with its sequencer in d_cosim. Icarus runs once in an ngspice process, so the second instance
stopped the run with "VVP simulation has already run".

Fix: ``tune`` is a command that runs the one-copy deck at each code in its own ngspice process, in
parallel.

Trim chose its code from currents a million times too small
-----------------------------------------------------------

The trim command read the squarer bench's table, which holds currents in microamperes, as amperes.
The fit of the frequency equation then put the nominal code far outside the DAC's range.

Fix: the table is read with its unit, and the fit's parameters go to trim_model.json in the run
folder beside the model's frequency at each code run, so that such a scale shows at once.

The damping's zero moved with the code
--------------------------------------

The first ``tune`` run at code 48 decayed to nothing with vctrl on its low clamp, and the run at
code 255 grew until the stack clipped and took more than 20 minutes. The steering reference vcref of
each damping block was an IR drop on a copy of its bias, so it followed the code squared: an
operating point gave 0.73 V at code 48, 1.09 V at code 115 and 2.33 V at code 255, while the AGC's
clamp window stays at 0.79 to 1.40 V. At code 48 even the low clamp gave positive damping, and at
code 255 even the high clamp gave negative damping.

Fix: vcref is a third of avdd, from a divider of two rhigh strips that a PMOS switch opens in
power-down (1 uA). The same operating point now gives 1.099 V at all three codes, and the ``tune``
run settles at 147 mV and vctrl 1.136 V at code 48 (0.66 MHz) and at 152 mV and vctrl 1.128 V at
code 255 (4.31 MHz).

Phases lost whole pulses under mismatch
---------------------------------------

In the first full sign-off run, 16 of the 20 mismatch samples of ``osc`` stopped with "a phase has
no edge in a cycle of ph0". A rerun of sample 1 that saved the raw phases showed ph_raw1 switching
at 22.12 us while ph1 stayed low for that whole cycle. d_cosim cannot take back what it has passed to
Icarus in a time step that ngspice then rejects: the retried step hands Icarus the same input value,
Icarus sees no change, and the output event of the rejected step is gone. The gating ANDs are
combinational on every raw edge, so each rejected step near an edge could drop a pulse; which steps
ngspice rejects depends on the sample.

Fix: the RTL is split into sequencer_control (the counter and the gate latches, whose outputs change
once per wake-up) and the top sequencer, which adds the four ANDs. Icarus runs sequencer_control, and
the ANDs are XSPICE gates beside it, which take part in the rollback. The synthesised netlist is the
whole sequencer as before. The same sample then gave every pulse.

Slow corner: no operating point
-------------------------------

At the slow corner the whole-circuit runs stopped at time zero with "Transient op failed, timestep
too small". At time zero pd is low (it rises at 2 ns, so that the RTL sees a reset edge) while the
reference currents are still off, so many nodes are held only by junctions. The simulation options
now add 1 Tohm from every node to ground (rshunt), which made the operating point converge; 1 Tohm
adds about 3 pA a node at 3.3 V, which is far below the power-down limit.

The tuning and trim commands ran without the sequencer
------------------------------------------------------

The decks that the tune and trim commands write named the Icarus image through $ROOT inside an
included file, which the command did not expand, and ngspice only warned "Unable to open input
file". The runs went on with a d_cosim of no ports; one of them hung at time zero at the fast corner.
Fix: the command inlines an included file that holds a d_cosim, links the image into the run folder
under a lower-case name, and treats that warning and a port-count mismatch as errors.

Phases and clk_good still lost under mismatch
---------------------------------------------

With the gating ANDs as XSPICE gates, sample 3 of ``osc`` under mismatch still lost events: clk_good
and the enable of ph1 never rose, because their one event per wake-up fell in a rejected step of
Icarus's control. Running the synthesised standard cells at transistor level instead avoids d_cosim,
but ``osc`` at tt then ran for more than ten minutes, against about six, and ``wake`` at the slow
corner stopped at 0.76 ns with "timestep too small" while the flip-flops, not yet reset by pd, settled
from a metastable operating point.

Fix: the whole-circuit benches (``osc``, ``wake``, ``tune``, ``trim``) run the synthesised netlist
as XSPICE digital gates, one or two a standard cell, written from the Yosys netlist by
scripts/cells_to_xspice.py; XSPICE takes back the events of a rejected step. The ``seq_cosim`` bench
still runs the RTL in Icarus through d_cosim, and ``pd`` still runs the cells at transistor level,
so that their leakage counts. pd is now high from time zero in the harness, so that the operating
point is the power-down state; the flip-flops reset on the level.

AGC clamp window below vcref at the fast corner
-----------------------------------------------

At the fast corner the ``osc`` run grew to 1.2 V peak at w1 with vctrl stuck near 1.0 V. The AGC's
clamp levels were threshold drops of devices biased from the squarer's constant currents, which
moved to about 0.55 and 1.0 V at ff, 125 C, while the damping's vcref, a third of avdd, sat at 1.2 V
at 3.6 V. vctrl could not reach the damping side.

Fix: the clamp window follows avdd too. A divider of three rhigh strips (opened by a PMOS in
power-down) sets two taps, and a PMOS and an NMOS diode replica at 0.1 uA each carry the taps to the
clamp devices' gates, so that the clamps cancel their own threshold. The ``agc`` block bench gives
the window at 0.80 to 1.40 V at tt and 0.86 to 1.55 V at the fast corner, about vcref in both.

Trim and tune at the fast corner stopped on a repeated time point
-----------------------------------------------------------------

In the full sign-off run, ``tune`` and ``trim`` at the fast corner ended with "time does not
increase" from the waveform reader. ngspice's ``wrdata`` printed time with eight digits, and two
time points taken about 0.1 ps apart beside an XSPICE gate event (at 30.19 us in the trim run at
code 121) printed as the same number. The reader is right to refuse such a file.

Fix: the whole-circuit decks (``osc``, ``wake``, ``tune``, and ``trim`` through ``osc``) set
``numdgt=12`` before ``wrdata``, so that time prints with twelve digits.

Amplitude above 180 mV at the fast corner
-----------------------------------------

The full sign-off run on the schematic gave a settled amplitude of 152.1 mV at tt, 124.6 mV at the
slow corner and 198.2 mV at the fast corner, against 120 to 180 mV. The set amplitude follows
absolute temperature: 152.1 mV scaled from 300 K to 398 K is 201.7 mV, and to 233 K is 118.1 mV. The
detector pairs run at about 1.25 uA in 12u/2u and 2u/2u devices, in moderate inversion, where the
curvature of the pair, and with it the amplitude at which x - y meets the reference current, scales
close to n kT/q. A scratch run of the ``agc`` block deck with vctrl held (not kept) put the block's
set point at 174.5 mV with vctrl at 1.07 V and 186.5 mV at 1.29 V at the fast corner, and 139.0 to
142.5 mV at tt: the finite output resistance of the l=4u output mirrors and of xMref moves it with
vctrl, and the whole loop settles another 6 to 7% above the block's figure.

Not fixed yet; the row stands in the pending list. The fix planned is a replica detector cell fed
with a DC step cut from avdd by a divider of one resistor type, whose output takes the place of the
fixed reference current, so that the curvature scale cancels and the set point follows only the
divider ratio, with cascoded output mirrors against the drift with vctrl.

Quadrature above 4 degrees over mismatch samples
------------------------------------------------

The ``osc`` bench over its 20 mismatch samples at tt gave 4.60 degrees at mean plus 3 sigma, against
4 degrees; the nominal figure is 2.15 degrees at tt. The samples' spread comes from the offsets of
the comparators, which shift each zero crossing by the offset over the slope of a 150 mV sine, and
from the mismatch of the two integrators. Each comparator already compares its w against a low-pass
copy of the same w (the fix of design review finding R7), so the VDBAs' dc offsets do not enter. The
``dc`` bench of R7 prints w1 - vref and w2 - vref at the nominal code on nominal devices only; a
split of the spread between the comparators' stages and the integrators over the samples has not
been run yet.

Not fixed yet; the row stands in the pending list. The fix to try first is a larger hysteresis stage
and preamplifier load in the comparator, whose mismatch the preamplifier's gain of about 18 divides
only in part.

Trimmed frequency outside 1.98 to 2.02 MHz at the slow and fast corners
-----------------------------------------------------------------------

The full sign-off run on the schematic gave a trimmed frequency of 1.995 MHz at tt, 2.024 MHz at the
slow corner and 1.956 MHz at the fast corner, and a model error of 0.38%, 1.68% and 3.19%. The trim
command runs the model's code and its two neighbours on transistors, and one code moves the frequency
by about 0.8%. At the fast corner the model chose code 122 and codes 121 to 123 gave 1.921 to
1.956 MHz; at the slow corner it chose code 120 and codes 119 to 121 gave 2.024, 2.042 and 2.060 MHz. The
model's VDBA is fitted at the set amplitude of 150 mV, while the loop settles at 199 mV at the fast
corner, where the pair's compression lowers g_m and the frequency, and at 125 mV at the slow corner,
where it raises them: the errors have the signs that the amplitude's errors predict.

Not fixed yet; freq_trimmed and model_agreement stand in the pending list. The fix follows the
amplitude's: with the amplitude held near 150 mV at every corner the fit's amplitude is the loop's.

The low-pass copy took a half-wave kick from the comparator
-----------------------------------------------------------

An ``osc`` run at tt on the schematic, at the commit that put the damping and the AGC on their own
copies of vref, gave a quadrature error of 1.09 degrees. With the low-pass copies saved beside the
record, the error came apart as follows. The fundamentals of w2 and w1 were 89.84 degrees apart, and
the four phases followed their crossings by 34.55 to 34.72 ns, which is 0.13 degrees between them. The
crossings of each w over its low-pass copy, though, were 0.96 degrees off their places, because each
low-pass copy carried a second harmonic of 0.73 to 0.78 mV, as large as the sine's own. The same runs
at the fast and slow corners gave 1.63 and 0.36 degrees. In a scratch copy of the comparator bench,
fed with a pure sine through 5 kohm, ph_raw2 came 0.97 ns earlier after the falling zero than ph_raw0 after the rising
zero (0.69 degrees). With inn held at a fixed level instead of the low-pass copy, the difference was
0.13 ns, so the output paths were not the cause.

The preamplifier's PMOS pair had its well on its tail. The tail follows w through every low
half-cycle, while the device on inn is off, and that device's gate-to-well and overlap capacitance
coupled the half-wave into the 2.4 pF low-pass node. A half-wave has a large second harmonic, and a
second harmonic at the threshold moves the falling crossing against the rising one, like an offset.
The first build's record held no low-pass copy, so the skew of 2.7 ns between ph0 and ph2 in design
review finding R13 could only be taken from w1's own crossings. It therefore held this kick and w1's
own second harmonic as well as the rise paths, which differ by less than 0.2 ns.

Fix: the pair's well is on avdd, and an NMOS pair of twice the width on the same inputs (drains on
avdd, 0.5 uA tail) takes the same overlap kick in the other half-cycle, so that the kick on inn has no
second harmonic left. The comparator bench now gives 0.14 ns at tt, 0.16 ns at the slow corner and
0.10 ns at the fast corner, and ``osc`` gives 0.55 degrees at tt, of which the crossings account for
0.47. The THD of w1 at tt fell from 0.54 to 0.44% in the same run, because the comparator's input
now loads w almost linearly.

The hysteresis fault read as hysteresis
---------------------------------------

With the comparator above, the planted fault tests/faults/comparator_no_hysteresis.patch (the
hysteresis stage's cross-coupled loads wired as diodes) still gave 2.01 mV in the ``comparator``
bench at tt, inside the row's 2 to 20 mV. Without its latch the comparator switches slowly at small
overdrive, and on the bench's triangle of 4.8 uV/ns that delay showed as a difference between the
two trip points.

Fix: the triangle now rises and falls at 3 uV/ns. The faulted comparator then gives 1.42 mV at tt,
1.00 mV at the slow corner and 2.12 mV at the fast corner, so the row fails, and the intact one gives
5.61, 3.05 and 12.63 mV.

Quadrature spread over mismatch above its sigma budget
------------------------------------------------------

``make quadrature-split`` with 10 samples at tt on the schematic, with the comparator above, gave a
quadrature error of 1.10 degrees mean and 0.86 degree sigma, 3.68 degrees at mean plus 3 sigma. That
is under the row's 4 degrees, but the budget allows a sigma of 0.7 degree. The sines' own spacing
spreads by 0.15 degree, while the comparators' duty errors spread by 0.82 (I) and 1.30 degrees (Q).
Sample 7 gave 3.06 degrees, with ph1 3.7 ns further after its crossing than ph3, which is about
3.6 mV of threshold error at the Q comparator. The ``comparator`` bench over 20 samples gives a
threshold error (cmp_offset_mv) of 1.21 mV sigma, against the budget of 1.2 mV.

Three attempts were made on a scratch copy of the comparator bench at tt. Each was judged by the
spread at each edge from threshold-voltage mismatch alone, from runs with 1 mV in series with each
gate in turn. The design kept gives 0.53 ns there, with a skew of 0.14 ns and a delay of 32 ns.

1. The Allstot stage and the output stages at twice the width. 16 mismatch samples gave the same
   spread between the two edges as the design kept (1.11 against 1.13 ns).
2. The input pair, the Allstot stage and the output stages at four times the area (pair 80u/4u,
   kick-balance pair 320u/2u). The spread fell to 0.39 ns, but the delay grew to 73 ns and the skew to
   0.39 ns, which would take 0.28 degree of the systematic budget.
3. The input pair alone at four times the area. The spread rose to 0.69 ns: the pair's share halved,
   but the Allstot stage and the output stages, now fed by a slower preamplifier, became much more
   sensitive, and no longer equally to the two edges. The same pair with the Allstot stage at twice the
   current and width gave 0.44 ns at 47 ns of delay.

Not fixed; the design kept is the one above. Larger devices after the preamplifier help little while
only the preamplifier's gain divides their offsets, and that gain must stay near 20 for the Allstot
stage's hysteresis to land inside 2 to 20 mV at the input. A hysteresis made by a small current that out and outb steer into the preamplifier's
loads would free the later stages from that bound, so that a second gain stage could divide their
offsets; that has not been tried.
