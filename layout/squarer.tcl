# Squarer layout: translinear loop and zero-code replica as one common-centroid array
source [file join [file dirname [info script]] draw.tcl]

set top squarer
load $top

# NMOS rows, w per finger
set nmos sg13_hv_nmos
set pmos sg13_hv_pmos
set y 0
set y [row $y [list \
    [list $nmos 10 8 8 sr1 sr vss vss] \
    [list $nmos 10 8 8 so1 sr vss vss]]]
set y [row [expr {$y + 0.6}] [list \
    [list $nmos 10 8 8 sr vc sr1 vss] \
    [list $nmos 10 8 8 s vc so1 vss]]]
set y [row [expr {$y + 0.6}] [list \
    [list $nmos 2 8 4 itail_i s vss vss] \
    [list $nmos 2 8 4 itail_q s vss vss] \
    [list $nmos 2 8 4 ibf_i s vss vss] \
    [list $nmos 2 8 4 ibf_q s vss vss]]]
set y [row [expr {$y + 0.6}] [list \
    [list $nmos 2 8 4 idamp_i s vss vss] \
    [list $nmos 2 8 4 idamp_q s vss vss] \
    [list $nmos 2 8 2 iref_rep s vss vss] \
    [list $nmos 2 8 1 s s vss vss] \
    [list $nmos 2 15 1 vc vc vss vss]]]

# inputs, power-down switches and the PMOS on avdd
set y [row [expr {$y + 0.6}] [list \
    [list $nmos 10 10 1 ib ib vss vss] \
    [list $nmos 10 10 2 b ib vss vss] \
    [list $nmos 4 0.5 1 x pdb ia vss] \
    [list $nmos 1 0.5 1 pdb pd vss vss] \
    [list $nmos 2 0.5 1 ia pd vss vss] \
    [list $nmos 2 0.5 1 ib pd vss vss] \
    [list $nmos 2 0.5 1 s pd vss vss] \
    [list $nmos 2 0.5 1 sr pd vss vss] \
    [list $nmos 2 0.5 1 vc pd vss vss] \
    [list $nmos 2 0.5 1 vc pdb pre vss] \
    {gap 2.0} \
    [list $pmos 2 0.5 1 pdb pd avdd avdd] \
    [list $pmos 10 10 1 vc ia_gate avdd avdd] \
    [list $pmos 2 0.5 1 ia_gate pdb avdd avdd] \
    [list $pmos 2 0.5 1 x pdb avdd avdd] \
    [list $pmos 2 0.5 1 b pdb avdd avdd] \
    [list $pmos 2 0.5 1 br pdb avdd avdd] \
    [list $pmos 1 0.5 1 pre pdb avdd avdd] \
    [list $pmos 2 0.5 1 vc pd pre avdd]]]

# translinear loop
# Eight devices of four 10u/10u units each, every unit in its own well under its own guard
# ring, which carries the unit's source. Rows 3 and 4 are rows 2 and 1 turned by 180 degrees,
# so every device has its centroid at the centre, and a ring of dummies on avdd closes the array.
set loop {
    {s x b b}
    {sr x br br}
    {b b avdd avdd}
    {br br avdd avdd}
    {s b avdd avdd}
    {sr br avdd avdd}
    {ia_gate ia_gate avdd avdd}
    {x x ia_gate ia_gate}
}
set order {
    {0 1 2 3 4 5 6 7}
    {4 5 6 7 0 1 2 3}
    {3 2 1 0 7 6 5 4}
    {7 6 5 4 3 2 1 0}
}
set dummy [list $pmos 10 10 1 avdd avdd avdd avdd]
set dummies [lrepeat 10 $dummy]
set y [row [expr {$y + 2.0}] [list {gap 2.0} {*}$dummies]]
foreach units $order {
    set tiles [list {gap 2.0} $dummy]
    foreach unit $units {
        lappend tiles [list $pmos 10 10 1 {*}[lindex $loop $unit]]
    }
    lappend tiles $dummy
    set y [row [expr {$y + 0.6}] $tiles]
}
set y [row [expr {$y + 0.6}] [list {gap 2.0} {*}$dummies]]

# vc preset capacitor beside the spines
select top cell
set right [lindex [box values] 2]
set ports {ib ia itail_i itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd avdd vss}
set nets [concat $ports {pdb x b s br sr sr1 so1 vc pre}]
set cap_left [expr {$right + 2.0 + [llength $nets] * $spine_pitch + 2.0}]
lassign [kit_cell cap_cmim {w 36.5 l 36.5 wmax 60 lmax 60}] cap outline
lassign $outline cx1 cy1 cx2 cy2
set cx [expr {$cap_left - $cx1}]
set cy [expr {2.0 - $cy1}]
box values ${cx}um ${cy}um ${cx}um ${cy}um
getcell $cap child 0 0

# The top plate leaves on TopMetal1 and drops through TopVia1 to the pre spine, and the bottom
# plate's Metal5 runs out to the vss spine.
set y_top [expr {$cy + 8.0}]
set y_bottom [expr {$cy - 8.0}]
set spans [spines [expr {$right + 2.0}] $nets [list [list pre $y_top] [list vss $y_bottom]]]
set x_pre [lindex [dict get $spans pre] 0]
set x_vss [lindex [dict get $spans vss] 0]
rect metal6 [expr {$x_pre - 0.82}] [expr {$y_top - 0.82}] $cx [expr {$y_top + 0.82}]
square via5 $x_pre $y_top 0.31
via $x_pre $y_top 4 5
rect metal5 [expr {$x_vss - 0.5}] [expr {$y_bottom - 0.5}] [expr {$cx + $cx1 + 1.0}] [expr {$y_bottom + 0.5}]
via $x_vss $y_bottom 4 5

# ports on the spines
foreach net $ports {
    lassign [dict get $spans $net] xs y1 y2
    port_label $net metal4 $xs $y2
}

select top cell
gds write [file join build layout squarer.gds]
quit -noprompt
