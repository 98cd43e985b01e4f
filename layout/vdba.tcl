# VDBA layout: common-centroid pair and mirror load, integrating capacitor beside them
source [file join [file dirname [info script]] draw.tcl]

set top vdba
load $top
set nmos sg13_hv_nmos
set pmos sg13_hv_pmos

# mirror load and power-down pulls, w per finger
# The mirror is one diffusion of xld and xlz in the order A B B A A B B A between two dummies on
# dl, so that both devices share one centroid and z carries no dummy.
set y 0
set y [row $y [list \
    [list fingers $nmos 10 2 10 {dl dl vss z vss dl vss z vss dl dl} dl vss] \
    [list $nmos 2 0.5 1 z pd vss vss] \
    [list $nmos 2 0.5 1 w pd vss vss] \
    [list $nmos 1 0.5 1 pdb pd vss vss]]]

# input pair and follower
# The pair is xmp, xmn, xmn, xmp in one well under a guard ring on cs, between two dummies on dl.
# Each device is drawn as two fingers of half its width.
set y [row [expr {$y + 0.6}] [list \
    {gap 2.0} \
    [list fingers $pmos 8.75 2 6 {dl dl cs z cs dl dl} {dl p n n p dl} cs] \
    [list $pmos 12 1 24 vss z w w]]]

# tail and follower bias on avdd
set y [row [expr {$y + 0.6}] [list \
    {gap 2.0} \
    [list $pmos 20 2 4 itail itail avdd avdd] \
    [list $pmos 20 2 14 cs itail avdd avdd] \
    [list $pmos 24 2 1 ibf ibf avdd avdd] \
    [list $pmos 24 2 4 w ibf avdd avdd] \
    [list $pmos 2 0.5 1 pdb pd avdd avdd] \
    [list $pmos 2 0.5 1 itail pdb avdd avdd] \
    [list $pmos 2 0.5 1 ibf pdb avdd avdd]]]

# integrating capacitor beside the spines
select top cell
set right [lindex [box values] 2]
set ports {p n z w itail ibf pd avdd vss}
set nets [concat $ports {pdb cs dl}]
set cap_left [expr {$right + 2.0 + [llength $nets] * $spine_pitch + 2.0}]
lassign [kit_cell cap_cmim {w 59.4 l 59.4 wmax 60 lmax 60}] cap outline
lassign $outline cx1 cy1 cx2 cy2
set cx [expr {$cap_left - $cx1}]
set cy [expr {-$cy1}]
box values ${cx}um ${cy}um ${cx}um ${cy}um
getcell $cap child 0 0

# The top plate leaves on TopMetal1 and drops through TopVia1 to the z spine, and the bottom
# plate's Metal5 runs out to the vss spine.
set y_top [expr {$cy + 10.0}]
set y_bottom [expr {$cy - 10.0}]
set spans [spines [expr {$right + 2.0}] $nets [list [list z $y_top] [list vss $y_bottom]]]
set x_z [lindex [dict get $spans z] 0]
set x_vss [lindex [dict get $spans vss] 0]
rect metal6 [expr {$x_z - 0.82}] [expr {$y_top - 0.82}] $cx [expr {$y_top + 0.82}]
square via5 $x_z $y_top 0.31
via $x_z $y_top 4 5
rect metal5 [expr {$x_vss - 0.5}] [expr {$y_bottom - 0.5}] [expr {$cx + $cx1 + 1.0}] [expr {$y_bottom + 0.5}]
via $x_vss $y_bottom 4 5

# ports on the spines
foreach net $ports {
    lassign [dict get $spans $net] xs y1 y2
    port_label $net metal4 $xs $y2
}

select top cell
gds write [file join build layout vdba.gds]
quit -noprompt
