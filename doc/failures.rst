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

Squarer layout: implant rules at the gate ends and short spines
----------------------------------------------------------------

The first DRC run of the drawn squarer (``signoff run`` of the squarer configuration, DRC and LVS
only) gave 68 errors of pSD.i and pSD.i1 and 71 of pSD.j and pSD.j1, one at every gate, and 11 of
M4.d. The script asked the kit's MOS generator for a gate contact at the top only, so that every
stub could leave upwards. In that mode the generator draws the gate end without a contact only
0.22 um from the implant edge, against 0.30 and 0.40 um. The M4.d errors were spines of nets that
only one channel uses, which came out as a single 0.3 um square of Metal4.

Fix: every device has its gate contacts at both ends, which is the generator's default, and the
stubs still leave from the top one. Each spine is at least 0.9 um long. The next run had no DRC
error, and LVS matched the schematic once its wire-estimate capacitors were left out.

VDBA stack without a window at code 255 at the slow corner
-----------------------------------------------------------

The first full sign-off run gave headroom_top_mv of -46 mV at the slow corner: a device of the VDBAs
left saturation over part of every cycle at code 255. The ``headroom`` block bench at the slow
corner, with w held at vref, put the window at 140 mV (26 mV of Vds - Vdsat at the tail, 114 mV at
the mirror output), while the signal needs about 240 mV of it: half the amplitude at the common
source and the whole swing of z. At code 255 the pair's V_SG had grown to 1.45 V, the follower's to
0.97 V, and the mirror and tail took 0.27 and 0.18 V of Vdsat.

Fix: the tail mirrors 1:3.5 into 280u/2u and the pair grew to 17.5u/2u, which keeps g_m at the 2 MHz
code while its overdrive falls from 0.38 to 0.32 V. The mirror load went to 40u/2u and the follower
to 288u/1u. The vref replica in the bias block was still sized for an older pair and follower (its
follower replica ran at three times the follower's current density), so it now runs at the pair's
and the follower's own densities, and the divider is split 150u over 220u. The ``headroom`` bench
then gave a window of 383 mV at code 255 and the slow corner (145 mV at the tail, 239 mV at the
mirror output), and ``tune`` at the slow corner on the schematic gave headroom_top_mv of +26 mV with
f(255) at 4.377 MHz.

Device probes failed on the extracted cells
-------------------------------------------

Once the squarer and the VDBA were simulated from their extracted netlists, ``headroom`` and
``tune`` stopped on "no such device n.xvi.xtail", and ``squarer`` on its probe of the loop device
xm3: the extracted netlists name their devices anew. The benches now read Vdsat from replica
devices of the tail, pair and mirror in the bench (benches/vdba_margin.sp), whose gates and sources
copy the real devices' nets through controlled sources; at tt the replicas gave the same margins as
the devices within 1 mV. The squarer bench no longer prints the smallest loop current, which only
a probe of a device can give.

Logic bench stopped at the reset release
----------------------------------------

The first ``logic`` runs, with the sequencer's standard cells at transistor level on the switched
rail, stopped with "timestep too small" at the release of the sequencer's reset (1.14 us at tt,
1.23 us at the slow corner) and at the first phase edge at the fast corner. The message named the
node pd, but the stop did not move when pd's loads were moved to another net, and it came and went
with changes of a few ohms at the header, so it is a step that the truncation error control of the
PSP models cannot take. A maximum step of 0.5 ns still stopped at the slow corner.

Fix: the deck holds the truncation error tighter (trtol=1 against ngspice's 7), which ran through
at every corner. The same runs showed the down-shifters coming up on the rail with both inputs low
and their latch left half way, so the bench's comparator outputs hold out low and outb high in
power-down, as the comparators must, and a run then counted 32 edges to clk_good with no pulse on
ph[3:0] before it.

Logic bench stopped at ss devices with bcs passives
---------------------------------------------------

At the crossing of ss devices with bcs resistors and capacitors (-40 C, 3.0 V, dvdd 1.08 V), which
``make crossings`` runs outside the sign-off, ``logic`` stopped again with "timestep too small" at
1.118 us, where the reset hold's RC crosses the OR gate's threshold; the message named pd again. The
stop stayed with the hold resistor drawn as rhigh at twice the width, as rppd, as two rhigh halves,
turned round, and behind a two-inverter buffer that took it off pd; it went away with an ideal
190 kohm resistor, with res or cap alone at wcs it moved to 1.19 and 1.14 us, and an RC of the same
resistor and capacitor alone ran through. A step that the truncation error control cannot take, as in
the section above, which trtol=1 no longer covered at this crossing.

Fix: trtol=0.3 in the deck. It ran through at ss_bcs (32 edges to clk_good, no glitch, 108 ns of
reset margin), and at tt, slow and fast (32 edges, no glitch, reset margins 137, 220 and 78 ns), in
runs of ``signoff sim`` of the logic bench alone. At the slow corner the margin is 220.17 ns against
220.16 ns with trtol=1 in the crossings run at the same conditions.

Model from one integrator missed the loop by 11%
-------------------------------------------------

The model's first refit drove one VDBA, with the loop's loads on w and its damping at a fixed vctrl,
and took the loop's frequency as the drive frequency times the ratio of w to n. At tt and code 115 it
gave 2.138 MHz, while ``osc`` ran at 1.915 MHz. A run of the same bench with its two integrators
closed into a loop, with the AGC on vctrl, ran at 1.914 MHz, so the integrators and their loads were
right and the open-loop reading was not. The integrator's gain at 2 MHz moved from 1.068 to 0.956 as
the bench's vctrl went from 1.10 to 1.25 V, with the damping blocks' references on a separate stiff
copy of vref as well, so the loop's frequency depends on where the AGC settles vctrl (about 7% for
100 mV at tt), and only the closed loop finds that point. This is the part of the first build's model
error that the pair's compression did not explain: the first model was fitted with vctrl held at the
damping's zero, and the loop settles away from it by a different amount at each corner.

Fix: the trim fits its model from the ``resonator`` bench, which runs the two VDBAs in their loop
with the damping, the AGC, the comparators and the wire loads, at codes 48, 115 and 255, and checks
the fit at its own code. At tt the resonator ran at 1.915 MHz at code 115 and 2.008 MHz at code 120,
where ``osc`` gave 1.915 and 2.009 MHz.

Whole-circuit runs too slow for CI
----------------------------------

With the squarer and the VDBAs from Magic's extraction, one ``osc`` run at tt took about 17 CPU
minutes for 36 us, and the sign-off runs about 45 such runs. Magic writes every finger as a device of
its own, so the two drawn cells held 280 of the 387 transistors of the circuit.

Fix: scripts/merge_fingers.py merges the parallel fingers of each device in the extracted netlists
(280 transistors become 77, with the junction areas summed and every parasitic capacitor kept), and
the models configuration simulates those netlists. The whole-circuit decks run at reltol=1e-3, which
moved the frequency, amplitude and THD of ``osc`` at tt by under 0.01% and its quadrature by 0.013
degree against 1e-4. ``osc`` stopped at 27 us, which took 4.3 CPU minutes at tt with the frequency
and amplitude within 0.1% of the first run's and the quadrature 0.02 degree away. With the AGC of
the second build, clk_good rose at 21.9 us at the slow corner, which left fewer than ten cycles
before 27 us, so ``osc`` now stops at 29 us.

Sign-off of the extracted core over 40 minutes
----------------------------------------------

The first full sign-off run with the extracted core took 40.4 minutes on 8 cores and 280 CPU
minutes (2026-12-25, commit 82802b0). The sign-off starts its runs in the order of the rows, so the
slow and fast runs of ``tune``, which only the project's row tune_top_corners asks for, started after
the 20 mismatch samples of ``osc``, ``wake``, ``agc_loop`` and ``pd``, at 25.7 minutes, and their
code-255 runs of 30 us took 13.7 minutes more. Every other run had ended by 33.5 minutes.

Tried: a larger maximum step in ``osc`` (4 and 6 ns against 2 ns) saved 11 and 13% of its time, with
the frequency 0.05 and 0.11% lower, so it was not taken. Stopping ``osc`` 7 us after clk_good with
ngspice's stop and resume saved about 10% of each run, but resume printed a convergence message and
lowered trtol for the XSPICE gates for the rest of the run, and the trim's copies of the deck counted
the message as a failure; it was taken back.

Fix: the tune command's code-255 run stops at 24 us and takes its figures over 14 to 24 us, where
the amplitude still falls towards its settled value. In the 30 us runs the amplitude over that window
stood 7 to 10 mV above its value at 25 to 28 us and the frequency 0.03 to 0.05% below it, and the
headroom at the slow corner came out at 40 mV against 62 mV in an earlier 30 us run, so both rows are
judged on the safe side. The .ci/run of commit 3c14bf4 then took 2058 s of wall time and 246 CPU
minutes, its sign-off of the rows 33 minutes: tune's slow and fast runs started at 23.4 minutes and
ended at 32.2 and 33.0. It is under the 40 minutes that CI may take, not at the 30 it aims at; the
20 mismatch samples of ``osc`` (about 5 CPU minutes each) are the largest part.

Set amplitude followed temperature and spread over mismatch
-----------------------------------------------------------

This is the fix of "Amplitude above 180 mV at the fast corner". Before the change, ``osc`` on the
top level of that time settled at 121.5 mV at the slow corner and 194.4 mV at the fast corner
(schematic). The AGC now compares the narrow-device currents (y) of the two quadrature cells with
those of two replica cells of the same size, one driven by a DC step V_R and one with both inputs
on the same tap. The two sums are equal when the amplitude equals V_R, whatever the cells'
curvature, so the set point follows V_R alone. V_R is cut from avdd by a divider of one rhigh strip
(4.71% of avdd). The quadrature cells' current goes straight into vctrl through a PMOS cascode, and
the replica's is taken off by one NMOS mirror with low-voltage cascodes.

By the kit's mismatch figures, the spread came mostly from the quarter-scale output mirrors, whose
2u/4u devices erred by a few percent of the cells' 3.6 uA zero-signal current against a signal
term of about 0.7 uA. Comparing y alone cuts the compared current to an eleventh of the tails, the
pairs split 10:1 so that an offset moves the set point less (0.40 mV for each mV of one device's
offset, against 0.56 at 6:1), and the mirror runs at 0.3 V of overdrive in 3u/48u devices.

.. list-table::
   :header-rows: 1

   * - set amplitude (schematic)
     - tt
     - slow
     - fast
   * - ``agc`` amp_set_mv, vctrl held at the damping's zero
     - 154.5 mV
     - 139.9 mV
     - 168.9 mV
   * - ``agc`` amp_set_mv at 3.0 V and 3.6 V
     - 141.3, 167.4 mV
     - 139.9, 164.8 mV
     - 142.4, 168.9 mV
   * - ``agc_loop`` amp_set_mv, vctrl where the loop settles
     - 154.9 mV
     - 139.9 mV
     - 169.6 mV

The ``agc`` bench over 20 mismatch samples at tt gave set points from 150.3 to 161.9 mV, a sigma of
2.77 mV against 5 mV. The whole circuit, with the drawn VDBA and squarer, gave:

.. list-table::
   :header-rows: 1

   * - whole circuit (schematic AGC)
     - tt
     - slow
     - fast
   * - ``osc`` amp_mv (w1, w2)
     - 156.8 mV (155.4, 156.8)
     - 141.5 mV (141.5, 142.2)
     - 173.8 mV (171.7, 173.8)
   * - ``osc`` vctrl_v
     - 1.202 V
     - 1.071 V
     - 1.352 V
   * - ``wake`` t_good_us
     - 19.70
     - 21.46
     - 18.64
   * - ``wake`` freq_error_pct
     - 0.086
     - 0.066
     - 0.072
   * - ``wake`` amp_settle_us
     - 12.34
     - 12.07
     - 13.13

The ``osc`` runs at tt and slow ran to 32 us (``--at tstop=32u``), because at the slow corner clk_good
rises 22.5 us into the run and the deck's 27 us leave fewer than the ten settled cycles that its
figures need. The same holds with the first build's AGC, whose clk_good rose 24.7 us into the run.

After release the resonator's DC level follows vref as it rises, and the detector reads the offset of
w from vref as amplitude. The loop then closes on its set point with its slow pole near the zero
(about 5 us), which is why amp_settle_us is longer than in the first build (2.3 to 7.4 us). ``tune``
at tt, run before the drawn VDBA and the preset below, gave f_top_mhz 4.33 and f_bottom_mhz 0.664,
but at code 255 the oscillation stayed collapsed until about 15 us while the DC level settled,
overshot to 280 mV and was still at 182 mV when the 30 us run ended (amp_top_mv 181.8). ``tune`` was
not run again, nor at the slow and fast corners, and ``trim`` and ``pd`` were not run.

Gate kick on the AGC's copy of vref
-----------------------------------

The first cut of the replica cells used 30u/5u and 5u/5u pairs for matching. With vref fed through
the top level's filter (rhigh 40u and a 28u cmim), the ``agc`` bench showed 16 mV at 2 MHz on the
AGC's vref and a set point of 161 mV against 151 mV expected. The common sources follow w and kick
vref through the gates on it, and the quadrature cells read the kick as less amplitude, while the
replica cells on their DC taps see none. The pairs went to 30u/3u and 3u/3u, which leaves 6.5 mV of
kick, about 2.5% on the set point, and the divider ratio takes that into account.

A 2.5 pF cmim on the AGC's vref input cut the kick to 2.3 mV, but it loads vref, which rises after
release with a time constant of about 3 us at the slow corner through the bias block's divider and
the five filtered copies. On the top level of that time, ``wake`` at the slow corner gave t_good_us
24.94 and amp_settle_us 11.26 with the capacitor and 24.57 and 9.86 without it, so it was taken out.

Amplitude loop's phase margin under 45 degrees
----------------------------------------------

The first build's ``agc_loop`` run gave 45.2, 41.6 and 30.8 degrees at tt, slow and fast, with
vctrl unloaded and a typed operating point. The zero resistor was rhigh, whose value at the slow
corner is 2.4 times that at the fast corner, and both the zero and the crossover moved with it. The
bench now takes vctrl, vref, the set amplitude and the envelope's gain from its own transistor runs
(the resonator opened at the n input of vdba i, and an agc with its sines from sources), and loads
vctrl with both damping blocks and the wire. Its vctrl lies within 8 mV of that of ``osc`` at every
corner.

The zero resistor is now rppd (about 20% between the corners) at 440 kohm with 12.6 pF, and the
ripple pole is left to the 0.27 pF of damping gates and wire on vctrl. The crossover still moves by
a factor of 2.2 between the slow and fast corners, because the detector's gain falls with
temperature, so the capacitor ratio is near 47 rather than 12.

.. list-table::
   :header-rows: 1

   * - ``agc_loop`` (schematic AGC, drawn VDBA)
     - tt
     - slow
     - fast
   * - pm_deg
     - 71.0
     - 69.8
     - 67.9
   * - xover_khz
     - 198.6
     - 265.5
     - 119.2
   * - zero_khz
     - 31.5
     - 27.0
     - 36.8
   * - pole_khz
     - 1411
     - 1312
     - 1512

High clamp leaked into vctrl at the fast corner
-----------------------------------------------

With the clamp window's high tap at 0.39 avdd, ``agc_loop`` at the fast corner gave a set point of
175.5 mV at the loop's vctrl of 1.30 V. The high clamp conducts 0.1 uA at its tap and the loop
settles only 0.12 V below it at the fast corner, so about 8 nA leaked from vctrl. The high tap went
to 0.42 avdd, and the set point at the loop's vctrl is 170.8 mV. A wider window leaves vctrl further
to come down after release: a scratch copy of the ``wake`` deck at the slow corner with the tap at
0.39 avdd gave t_good_us 24.09, against 24.57 at 0.42 avdd.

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

175.5 mV at the loop's vctrl of 1.30 V. The high clamp conducts its replica's 0.1 uA at the tap, and
the loop settles only 0.12 V below it at the fast corner, so about 8 nA leaked from vctrl. With the
tap at 0.42 avdd the set point came to 170.8 mV, but on the drawn VDBA the loop settles at 1.36 V
(0.38 avdd) at the fast corner, and the set point rose again to 174.4 mV. The high clamp's replica
now runs at 25 nA, which gives 169.6 mV there.

A wider window leaves vctrl further to come down after release: a scratch copy of the ``wake`` deck
at the slow corner, on the top level before the drawn VDBA, gave t_good_us 24.09 with the tap at
0.39 avdd against 24.57 at 0.42 avdd.

Damping-side preset delayed clk_good
------------------------------------

With the drawn VDBA, ``osc`` at tt (run to 32 us) gave clk_good at 20.95 us after release, against
19.56 us with the first build's AGC on the same top level. The preset put vctrl at 0.37 avdd, a
little on the damping side. While vref and the resonator's DC level rose, the detector read the
offset of w from vref as amplitude, and its current through the zero resistor lifted vctrl to
1.37 V. The amplitude stayed near 90 mV until 5 us, below what the comparators need while their
low-pass copies lag the rising DC level, and their first edge came at 6.2 us instead of 4.7 us.
The preset is now a third of avdd, a little on the growing side: ``osc`` at tt gave clk_good at
19.70 us, and ``wake`` at the slow corner 21.46 us against 22.97 us. ``osc`` at the slow corner with
the first build's AGC gave 23.72 us.

Amplitude not held at code 255 at the fast corner
-------------------------------------------------

``tune`` at the fast corner on the extracted core gave f_top_mhz 4.163 with the amplitude at code 255
at 278.6 mV and vctrl at 1.51 V, which is the AGC's high clamp (0.42 avdd): at the top of the tuning
range the loop needs more damping than the clamp window allows, and the amplitude rises until the
pair's compression holds it. At tt vctrl settled at 1.294 V and 168 mV, and at the slow corner at
1.160 V and 147 mV. The damping needed grows with the code at every corner (at tt 1.16 V at code 48,
1.21 V at code 115 and 1.29 V at code 255), which the squarer's copies were meant to prevent; the
cause is not found yet.

Not fixed yet. No row of the specification judges the amplitude away from the nominal code, and
f(255) and the code-255 headroom are met there, so it is listed here and in the design review's S1.

Later runs, after the last changes to the AGC and the bias, no longer show the clamp
holding vctrl at code 255 (which change did it was not isolated): in the full sign-off run at commit 82802b0 (its tune runs 30 us long) the
fast corner's code-255 amplitude fell to 191 mV over 25 to 28 us, and in the run of .ci/run at
commit 3c14bf4 (24 us) vctrl settled at 1.51 V, 241 mV from the nearer clamp, with 192 mV over 14 to
24 us. The AGC now holds the amplitude at code 255, but above the 120 to 180 mV that the amplitude
row asks at the nominal code; why its level rises with the code is not found yet.

Cause found: the high clamp. Its tap at 0.42 avdd is 1.51 V at the fast corner, where the loop
settles at code 255, and the clamp conducts about 25 nA at its tap, which the detector must
outweigh with more amplitude. A scratch copy of the AGC's set-point deck at the fast corner (commit
c008466's AGC), with vctrl held at 1.51 V, set 154.7 mV with the tap at 0.42 avdd and 141.2 mV with
it at 0.46 avdd, against 140.0 mV at the damping's zero; driving the detector at 4.2 MHz in place of
2 MHz added only 1.1 mV. The earlier runs at tt and slow, which also showed a rise, were taken while
the amplitude still fell (see "Whole-circuit figures taken before the oscillation settled").

Fix: the high tap sits at 0.46 avdd (commit c008466). The amplitude at codes 48, 115 and 255 is
now 154.3, 153.3 and 153.1 mV at tt and 164.8, 162.1 and 161.4 mV at the slow corner (full sign-off
run of commit c008466), and 143.0, 141.8 and 145.0 mV at the fast corner, where vctrl settles at
1.508 V at code 255 (``tune`` run again at the fast corner with the first guess below, ``osc`` from
the same sign-off run).

In that sign-off run the tuning command's code-255 run at the fast corner stopped with "the
amplitude rises by 5.25 mV over the window". Its finding runs started from a first guess of 4.8% of
avdd, 173 mV at 3.6 V, where the AGC of the time settled there. That is 28 mV above the new set
point near 145 mV, and the two short finding runs left the record below its settled amplitude. The first guess is now 150 mV at every code
and corner, and the rerun gave a fall of -0.01 mV over the window.

Sequencer's counter unknown after a reset that came without an edge
-------------------------------------------------------------------

The reset test in Icarus starts the sequencer with pd high from time zero in several ways. Where pd
was high before any process ran (a tied input, or a declaration's initial value), the counter's
``always_ff @(posedge ph_raw[0] or posedge pd)`` never saw a rising edge of pd, so count and
clk_good stayed unknown, and after release clk_good stayed unknown through the whole wake-up (170
unknown outputs). The gate-level netlist resets on the level, so the RTL and the synthesised
netlist disagreed, while the phases were known because the gate latches' ``always_latch`` runs at
time zero.

Fix: the flops take their reset from an ``always_comb`` copy of pd. An ``always_comb`` runs once
at time zero, after every ``always_ff`` waits for its edges, so the reset reaches them as a rising
edge. The reset test then gave no unknown output in 4782 checks, and the testbench no failure in
31495.

THD at the typical corner above the 0.5% of the stretch row
------------------------------------------------------------

The trim at tt gives 0.71% at code 119, almost all of it the second harmonic (HD3 about 0.2%). To
find where it comes from, the ``resonator`` bench at tt and code 119 on the extracted core ran 26 us
with current probes on the damping outputs, the AGC's inputs and the comparators' inputs. The
second harmonic is already at z (0.50% on z1, 0.69% on z2 against 0.59% and 0.71% on w1 and w2),
so the followers add little. The damping's 2f current is 0.12% of the integrator's current (0.06%
at z), and the 2f currents into w from the AGC's detectors and the comparators would give 0.045%
and 0.015% through the follower's output resistance. The rest is made in the pairs. One VDBA alone,
driven by an ideal 150 mV sine with z swung by a source in quadrature, puts a second harmonic of
0.27% of the pair's current into z with the signal on n (as in vdba i) and 0.55% with it on p (as
in vdba q); with z held still it is 0.04%, so most of it comes with the swing of z. The common
source moves by half the signal and carries 6.6% of second harmonic, which the reference gate's
capacitance kicks into its filtered copy of vref. In the loop each integrator passes the other's
second harmonic on at half its level, so the two add.

Three attempts, each a resonator run at tt and code 119, none taken into the design:

1. vref_i's and vref_q's filter capacitors four times larger (56 by 56 um, 26 us run): HD2 of w1
   fell from 0.59 to 0.35%, w2 only from 0.71 to 0.65% (THD 0.68%), and the frequency rose by 2.7%
   because the kick's fundamental moves the integrators' phase too.
2. The VDBA's mirror load twice as long and twice as wide (80u/4u, 16 us run): HD2 rose to 1.0 and
   1.3%, with the AGC at a higher vctrl and amplitude.
3. The VDBA's input pair twice as long and twice as wide (35u/4u, 16 us run): HD2 rose to 1.1 and
   1.0%, and the frequency fell by 10%.

The part of the drawn VDBA with its signal on p is the largest single source that is left, and it
sits in the drawn cell. The row is a stretch row and stays open with its best figure, 0.71% at tt.

Sequencer flow: the platform's power grid did not fit
------------------------------------------------------

The stock ihp-sg13g2 grid stopped with PDN-0185 on the sequencer's core of about 49 um. Fix: a grid
of our own in flow/pdn.tcl, a Metal4 and Metal5 ring with Metal4 straps.

Sequencer flow: final timing without the clock tree's parasitics
-----------------------------------------------------------------

The clock tree's nets were named after ph_raw[k], and write_spef left the brackets unescaped, so
read_spef missed 126 nets and pins and the final timing ran without the tree's parasitics. Fix: the
tree's nets and buffers are renamed after the tree is built (flow/post_cts.tcl), and the flow bench
fails on any net that read_spef leaves out (STA-1648 or STA-1650).

Sequencer flow: DRC errors that were not in the layout
-------------------------------------------------------

check_drc in the session of the final report, after extract_parasitics, gave 222 shorts and
minimum-area errors on a layout that gave none when read afresh. Fix: the DRC and antenna checks
run on 6_final.odb in a session of their own (flow/checks.tcl).

Sequencer flow: latches read as zero slack
-------------------------------------------

The gate latches of ph1 and ph2 borrow time, and OpenSTA reports a slack of exactly zero at their D
pins, which read as the worst setup slack. The flow bench leaves out borrowing paths whose slack is
not negative, because the time they borrow is checked again at the ph[k] and clk_good endpoints; a
borrow beyond its limit still counts.

Model from the small-signal loop missed the pair's compression
----------------------------------------------------------------

The first Verilog-A model took the VDBA's transconductance from the ``loop_ac`` bench alone, the
loop's small-signal frequency where the AGC would settle vctrl. It sat above the ``resonator`` bench
at tt by 2.7% at code 115, 13.7% at code 48 and 0.6% at code 255, and by 2.5 to 2.9% at code 115 at
the slow and fast corners. The pair compresses at the set amplitude (about 3 A^2 / (32 v_ov^2) for
a small A), and near code 48 the pair almost switches. Two estimates of the compression at tt and
code 115 were tried first: the square law with v_ov = I_tail / g_m gave 2.4% against the 2.7%
needed, and the pair's DC transfer at w's full amplitude gave 3.1%, because the pair's reference
gate is kicked by 3 to 5% of w through its filtered copy of vref, so the pair sees less than w.

Fix: the ``vdba_pair`` bench sweeps the pair's input at each fitted code, and the compression is
taken from that transfer at the amplitude that the pair itself sees. The model then sits within
-0.9 to +0.6% of ``resonator`` at codes 48 to 255 at every corner. The +0.4 to +0.6% left near 2 MHz
comes from the amplitude: the model compresses at the AGC block's set point (154.5 mV at tt), while
the loop settles at 165 mV (186 mV at the fast corner). Why the loop settles above the set point,
and higher at higher codes, is not found.

Model not monotonic below the squarer's sweep at the fast corner
-----------------------------------------------------------------

At the fast corner the model gave monotonic 0 at the step from code 0 to 1. The squarer's sweep
starts at code 48, and its fitted linear residue came out negative, so the tail current fell below
zero under the sweep. The same sign came out in the 125 C fit at tt and in the 27 and 125 C fits at
the slow corner. Fix: the linear term is held at zero or above.

Model's loop search missed its pole at the fast corner and -40 C
-----------------------------------------------------------------

The first search band of ``loop_ac`` was too narrow to hold the loop's pole at the fast corner's
process and supply at -40 C, and the fit stopped. Fix: the first band spans 0.4 to 2.0 times the
guess with 161 points.

Model not monotonic at the lowest codes over mismatch samples
--------------------------------------------------------------

In the first full sign-off run with the model (``.ci/run`` at commit d072221), 13 of the 20 mismatch
samples gave monotonic 0 at tt, every time at codes 0 to 5, where the model's frequency was zero. The
squarer's law was fitted from its sweep over codes 48 to 255 and carried below it, and under
mismatch its constant term came out negative (-5 nA to -0.5 uA), so the law went through zero at a
low code and the model clamped the tail there. The transistors do not do that: the ``squarer`` bench
over all 256 codes in three mismatch samples at tt gave a tail that rises at every code, in one of
them from only 1.9 nA at codes 0 to 4, where the squarer's own offset has taken the difference
current to zero and the output mirror carries almost nothing.

Fix: ``squarer_law`` also sweeps codes 1 to 48, and the model's squarer turns off smoothly where its
law goes through zero, as the output mirror does: I_T = I_s ln(1 + exp(I_law / I_s)), with I_s fitted
to that sweep (43 to 74 nA in the runs at tt). At and above code 48 it changes the tail by far less
than 0.01%. Five samples at tt then gave monotonic 1 and a largest step of 1.05 to 1.13%. In the
samples with a negative offset the lowest codes give a tail of a few nA and a model frequency of a
few Hz, rising by a fraction of a hertz a code; whether the loop starts at all there is not
simulated.

Tuning bench stopped at code 48 at tt
--------------------------------------

In the sign-off run of ``.ci/run`` at commit d072221, the code-48 run of ``tune`` at tt stopped at
9.64 us with "timestep too small", after the sequencer's reset had moved into an ``always_comb``
and its synthesis had changed two cells (a21oi and o21ai in place of a21o and nor3). It stopped at the
same time point when run again alone. The same deck ran through with trtol=0.3 and also with a
maximum step of 1 ns in place of 2 ns, the first in less time.

Fix: the code-48 run takes trtol=0.3 (``.option trtol``, set by the tuning command for that run
alone); the code-255 run keeps ngspice's default of 7, so that the longest run of the sign-off does
not grow.

Model fit stopped in two of 200 mismatch samples
-------------------------------------------------

``make model-mismatch`` (200 samples at tt, at commit 98457ea) ran 198 samples, and two stopped with
"no square-law overdrive gives a compression of 0.7680": in those samples the pair's describing
function at code 48 fell below what a square-law pair gives with its overdrive at A / sqrt(2), where
it starts to switch fully at the peaks, and the search for the overdrive started there.

Fix: the search starts at A / 20. The 200 samples were not run again after it.

Sign-off over 40 minutes on a slower run
-----------------------------------------

``.ci/run`` in a fresh clone of commit 2d4f7b4 took 2524 s of wall time and 18323 s of CPU time,
against 2313 s and 16733 s at commit b41d89c, whose simulations were the same. Every run of the
sign-off took about 10% longer (``osc`` at tt 516 against 463 s, the trim at tt 780 against 730 s),
so the machine ran slower, and the sign-off is bound by CPU time from its first minute to its last:
eight runs stand at once until the tuning runs finish. ``osc`` alone is about 60% of it, 23 runs of
29 us.

Fix: ``osc`` runs 27 us at 3.3 and 3.6 V, where clk_good rises by 19.5 us, and keeps 29 us at 3.0 V,
where it rises by 22 us, so that at least ten cycles follow clk_good at every corner; and the trim no
longer runs the resonator at its own code for fit_error_pct, a figure that no row judges
(``make model-check`` compares the model with the resonator over the whole range). Together about 20
CPU minutes.

Not fixed yet. ``.ci/run`` in a fresh clone of commit ecdb10f, with both cuts, took 2515 s of wall
time and 18049 s of CPU time: the runs were slower again (``osc`` at tt 545 s for its 27 us against
463 s for 29 us at commit b41d89c, the trim at tt 864 against 730 s), so the cuts did not show. The
sign-off needs to lose about a sixth of its CPU time to stay under 40 minutes when the machine runs
at that speed. The largest parts are the 23 ``osc`` runs, the six tuning runs (the code-255 ones end
the sign-off) and the nine whole-circuit runs of the trim.

Fix: ``osc``, ``tune`` and the trim start near the settled oscillation (see "Whole-circuit figures
taken before the oscillation settled"), and the trim simulates the standard cells' current only at
tt, where power is judged. The ngspice CPU time of each bench, sampled from its processes in a full
sign-off run before the cut (commit 595e8cf) and in the run of .ci/run after it (commit dd68eab, which
also adds the AGC's set-point rows), both on a machine that ran other simulations beside them:

.. list-table:: ngspice CPU seconds per bench
   :header-rows: 1

   * - bench
     - runs
     - commit 595e8cf
     - commit dd68eab
   * - osc (3 corners and 20 samples)
     - 23
     - 7358
     - 4307
   * - tune
     - 6
     - 3795
     - 3059
   * - trim
     - 9 and the cells' run
     - 3686
     - 2487
   * - model
     - 23 commands
     - 1437
     - 1257
   * - logic
     - 3
     - 1386
     - 1334
   * - wake
     - 3
     - 1186
     - 983
   * - agc (new rows)
     - 29
     -
     - 431
   * - faults (dac_msb_short, comparator_no_hysteresis)
     -
     - 473
     - 455
   * - comparator, agc_loop, squarer, pd
     - 12
     - 620
     - 491
   * - all
     -
     - 19949
     - 14812

One ``osc`` run now takes about 190 CPU seconds against 320, the trim about 830 a corner against
1230. The run of .ci/run at commit dd68eab passed, but took 2849 s of wall time, because other
simulations ran beside it: two for its whole length and six more over its last 16 minutes. Its timeline
showed the logic bench, which only the project's rows ask for, starting 31 minutes in, after the 29
short AGC runs: the project's rows now list the tuning and logic rows first.

Not fixed yet. The run of .ci/run in a fresh clone of commit 52ad3fd, on an otherwise idle machine,
passed in 2077 s of wall time and 15131 s of CPU time: under the 40 minutes that CI may take, not at
the 30 it aims at. From the first simulation on, the trim and the model fill every core for 7
minutes, the 23 ``osc`` runs end at 21 minutes, and the slow and fast tuning runs, started at 21
minutes, end the sign-off's rows at 33 minutes, each code-255 run taking 11 minutes of wall time for
about 570 CPU seconds while the sign-off runs more simulations than there are cores. The faults take
2 minutes more. The 15131 CPU seconds alone fill 8 cores for 31.5 minutes, so no order of the runs
brings CI under 30 minutes: about 2500 CPU seconds must go, for example from the code-255 runs, whose
record needs a start closer to the settled amplitude before it can be shortened (below), and from the
20 ``osc`` samples' finding runs.

Tried: a code-255 record of 7 us in place of 11.5 us, with a window of 5.5 us (23 cycles). At tt and
slow it gave f_top, the amplitude and the headroom within 0.01%, 0.9 mV and 0.3 mV of the long
record, but at the fast corner the amplitude rose by 0.94 mV over the short window, where the long record's
window had shown a fall of -0.01 mV, probably a slow swing of the amplitude loop after the start, so
the check against figures taken below the settled state failed. It was taken back.

Whole-circuit figures taken before the oscillation settled
----------------------------------------------------------

Until commit 595e8cf, ``osc`` ran 27 to 29 us from a power-down release and took its figures over
the cycles after clk_good. The amplitude, held by the AGC's zero, and the filtered copies of vref
still moved there, most at the slow corner, where clk_good came last. The run of .ci/run at commit
b41d89c gave a quadrature error of 0.57, 1.01 and 0.58 degree at tt, slow and fast, where runs
started near the settled oscillation on the same circuit (branch of the sign-off time cut, merged in
1f3a590, extracted core) gave 0.48, 0.57 and 0.57 degree. The same held for the trim, whose runs
took their figures while the amplitude fell, and for the tuning bench's code-255 headroom, judged
while the amplitude stood 7 to 10 mV above its settled value.

Fix: ``osc``, ``tune`` and the trim start near the settled oscillation. Two short runs find vctrl,
the resonator's levels and every filter's level, the record starts from them with the sequencer's
counter preset, and its first 1.5 us are left out. Two details of that start mattered. A vctrl
preset 20 mV from where the loop settles lingers for about 5.5 us through the AGC's zero, so the
record takes the second finding run's mean vctrl. Filter copies preset to their mean without the
ripple kicked vref by about 1.6 mV at the start, so each starts where it stands as z2 crosses its
mean. ``wake`` keeps the start from power-down at every corner.

``make osc-long`` compares the two at tt (commit c008466's circuit, extracted core): ``osc`` from
its settled start gives 1.92466 MHz, 153.262 mV and 0.470 degree, and a 60 us run from power-down
with its figures over the last 6.5 us gives 1.92470 MHz, 153.173 mV and 0.478 degree. THD of w2 is
0.737% in both.

AGC cascodes too close to the detector cells' sources
------------------------------------------------------

With V_R taken from a copy of iref (R22), the cascode bias vcp of the AGC first came from the same
string, 0.28 V below vref. The ``agc`` bench at tt then set 177.7 mV with V_R at 149 mV: the
cascodes' V_SG at their small currents is about 0.82 V, so the quadrature cells' drains sat only
0.12 V below their common sources (0.17 V in the replica cells), and the cells split differently from
the replica. With vcp 0.5 V below vref, as the third of avdd gave at 3.3 V, the drains sit about
0.35 V below the sources and the bench sets 148.2 mV.

Period jitter above its 100 ps budget
-------------------------------------

The estimate of ``make jitter`` at tt, code 115 (commit 32a4f97, extracted core) is 305 ps rms
against the budget of 100 ps (236.7 ps at commit 955f304, before the AGC's V_R moved to a copy of
iref). The comparators' inputs give 82 ps, close to the 65 ps that the plan expected from their
preamplifiers. The rest is the resonator's own: the currents at z (the VDBA pairs and mirrors, the
damping blocks and vref's filters) give 172 ps, and the currents at w give 157 ps, most of it the
squarer's copy into each follower's bias, whose 46.8 pA/rtHz below 0.66 MHz reaches w as current
noise. A hand estimate of the z part, S T / (4 C^2 A^2) over a period with 5.4 pF at z and 162 mV,
gives 165 ps, so the resonator stores too little charge for its g_m's noise.

Not fixed. Cutting the z part by half needs C A^2 four times larger, at the same frequency a larger
g_m and tail, which moves power, the squarer's range and the drawn VDBA; the follower's bias can be
filtered at its copy. Neither was tried, so no attempt is recorded yet.

Supply split: two ways of holding a cause that gave wrong parts
---------------------------------------------------------------

While the supply bench's split was set up (helper runs at tt, code 119, not kept as records), two
ways of holding a cause gave wrong answers. Holding the copy of vref of one block alone put w's DC
level off the other blocks' copies; the AGC read that offset as amplitude and the oscillation died.
The bench therefore holds vref as a whole, through 1 ohm at the bias block's output. A small-signal
deck with vctrl fixed gave vref's part the wrong sign, because vctrl moves with the supply where the
loop settles; with vctrl searched until the loop's poles sit on the axis, it matched the transient
split within 0.05% per volt. In attempt 2 the iref pin's cascode bias first found a zero-current
operating point, and then put the pin at 0.12 V with its gate at the diode stack's midpoint; a
start-up leak and the gate at the stack's top fixed both (doc/supply.rst).

Model's loop search found no pole at code 48 in two of 200 samples
------------------------------------------------------------------

``make model-mismatch`` at commit c008466 (200 samples at tt) ran 198 samples, and two stopped with
"the loop's natural frequency lies outside the swept band" in the first round of the ``loop_ac``
search at code 48, which sweeps 0.4 to 2 times the frequency guessed from the squarer's tail. In
sample 111, 1 / v(n_i) is smallest at the band's lower edge (0.33 MHz), where the other samples
find the pole near 0.68 to 0.74 MHz. In sample 135, 1 / v(n_i) stays between 0.85 and 1.02 over the
whole band, as if the loop had almost no gain, although that sample's squarer gives the usual tail
at code 48 (0.96 uA at an I_B of 2.22 uA, against 1.02 uA in sample 1).

Not fixed. The cause was not found, and the two samples were not run again. The 20 samples of the
sign-off's own rows all fit.

Supply sensitivity above 0.5% per volt
--------------------------------------

With V_R a tap of avdd, the resonator at tt and code 115 rose by 2.0% per volt, the pair's
compression at the supply-following amplitude offsetting part of a larger positive term. Since V_R
comes from a copy of iref (commit c008466) the amplitude holds within 1.4 mV over 3.0 to 3.6 V, and
the positive term stands alone: ``make supply`` at tt and the trimmed code 119 (commit 5a6d479,
extracted core) gives 1.97922, 1.99862 and 2.01930 MHz at 3.0, 3.3 and 3.6 V, +3.45% per volt at the
most. Runs with one cause held split it into vref's tie to avdd (+1.30% per volt, through the VDBA's
mirror load, whose output device sees its drain follow vref), the DAC and squarer's supply (+1.08%,
the iref and ia pins following avdd and the squarer's doubling copy) and the VDBAs' own supply
(+0.95%, the squarer's output copies sinking from the VDBAs' diodes).

Three attempts, each on a scratch copy at tt, none kept (doc/supply.rst):

1. vref pivoted at its 3.0 V level by a copy of I_A into the divider's lower strip: +2.21% per volt,
   but vref no longer follows the pair replica with the code and the corner, and at the slow corner
   the tail had no margin and the code-255 run found no settled cycles.
2. The iref pin held near 0.9 V by an NMOS cascode: +2.35% per volt, the DAC and squarer's part gone,
   f 2.0% lower, and the cancellation relies on the bench's ia sink.
3. The squarer's doubling and output copies cascoded from its own cascode bias (schematic, since the
   squarer is drawn): +2.60% per volt against +3.48 as built, but the copies starve at code 255 and
   the oscillation died there.

All three together gave +0.19% per volt at code 119 with f 5.7% lower, so the budget is within reach,
but only once vref's part is cut in the VDBA's mirror load, where it arises, and the squarer's
cascodes get a bias that follows the code. Both change drawn cells. Not met: the best figure of the
circuit as built is +3.45% per volt.
