# Layouts

The squarer and the two VDBAs are drawn in Magic from the kit's own device generators by one Tcl
script each, squarer.tcl and vdba.tcl, with the helpers in draw.tcl. `make layout` runs them and
writes build/layout/squarer.gds and build/layout/vdba.gds, which are not committed. Each cell has
its own sign-off configuration of kind analog (signoff/squarer.toml and signoff/vdba.toml) for DRC,
LVS and one row on the extracted cell at every corner.

## How a cell is drawn

Every transistor is a generator cell with its own guard ring. Around an NMOS the ring is a P+
substrate tie on vss, so that every N+ area outside a well has a tie within a few micrometres. Around
a PMOS it is an N+ well tie, and the PMOS sits in a well of its own, which the ring ties to the
device's body net.

Devices stand in rows. Every source and drain strip, every gate contact and every ring leaves
upwards on a Metal2 stub into a channel above its row, where each net of the row has one Metal3
track. The tracks run right to a column of Metal4 spines, one spine per net, and the ports are
labelled on their spines. No wire therefore crosses a device of another row, and a net's wiring is
easy to follow in the pictures. The integrating or preset capacitor stands beside the spines. Its
top plate leaves on TopMetal1 and drops through TopVia1 to its spine, and the bottom plate's Metal5
runs out to the vss spine.

## Squarer

The translinear loop and the zero-code replica are one array of 10u/10u units, four of each of the
eight devices, each unit in its own well under a ring that carries its source. The letters below
stand for xm3 (A), xr3 (B), xm4 (C), xr4 (D), xc4 (E), xrc4 (F), xm1 (G) and xm2 (H), and d is a
dummy with every terminal on avdd. Unit rows 3 and 4 are rows 2 and 1 turned by 180 degrees, so
that every device has its centroid at the centre of the array, and each main device has its
replica beside it in every row.

| row (top first) | units |
|---|---|
| dummies | d d d d d d d d d d |
| 4 | d H G F E D C B A d |
| 3 | d D C B A H G F E d |
| 2 | d E F G H A B C D d |
| 1 | d A B C D E F G H d |
| dummies | d d d d d d d d d d |

The cascoded sinks, the output copies, the inputs and the power-down switches stand in five rows
below the array, each device on its own. The preset capacitor of vc (xcpre) is at the lower right.

![squarer](../doc/squarer.png)

## VDBA

The input pair is one diffusion of four 8.75u/2u fingers in the order xmp, xmn, xmn, xmp between
two dummies, in one well whose ring is on the common source cs. The mirror load is one diffusion of
eight 10u/2u fingers in the order xld, xlz, xlz, xld, xld, xlz, xlz, xld between two dummies. In
both, the two devices share their source strips and have one centroid. Every dummy has its gate,
source and drain on dl, the mirror's diode node, so that the integrating node z carries none of
them, and LVS drops them as shorted devices. Each device of the pair is drawn as two fingers of
half its width, which LVS merges back into the schematic's one. The tail, follower and bias devices
stand on their own, and the 59.4 um cmim (xcz) sits beside the spines.

![vdba](../doc/vdba.png)

## Checks

Each configuration runs the kit's DRC deck, LVS against the cell's schematic, and its row on the
extracted netlist (capacitance only) at the three corners of the locked limits. The figures below
are from those runs. The area is that of the cell's bounding box.

| cell | area | DRC errors | LVS | row | limit | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|
| squarer | 35,818 um2 | 0 | match | squarer_law (squarer_law.sq_err_max_pct) | at most 10 % | 5.44 | 4.88 | 8.19 |
| vdba | 10,915 um2 | 0 | match | follower_phase (vdba_follower.fol_lag_deg) | at most 3.0 deg | 1.51 | 1.29 | 1.89 |

The squarer's row is the largest error of its tail copy against k I_B^2 / I_A over codes 48 to 255,
with I_B from a PMOS mirror and k fitted over the same codes. It is largest at code 48 at every
corner. The VDBA's row is the follower's lag at 2 MHz with the currents of the 2 MHz code and w
loaded by the other VDBA and the estimated inputs of the damping, the AGC and the comparator.

`make layout-rules` runs scripts/layout_rules.py on both GDS files. It measures LU.b and the
wide-metal spacing rules a second time, with our own reading of them, prints each violation with its
place and exits non-zero on any, and on a file it cannot read. Its LU.b is stricter than the kit
deck's, which flags an N+ area only when no part of it lies within 20 um of a tie, while ours flags
every part that lies farther. Both cells are clean.
tests/test_layout_rules.py runs it on a layout written by tests/cases/make_layout_rules.py, with
exactly one violation of each rule and a clean twin.

The planted fault tests/faults/squarer_cap_strap_open.patch leaves the via from the squarer's
capacitor strap to the vss spine out, so that the capacitor's bottom plate floats. LVS catches it.

`make layout-png` writes the pictures in doc/ with scripts/layout_png.py.
