# Drawing helpers for the cell scripts: kit devices in rows, stubs, channel tracks and spines

units microns
drc off

set track_pitch 0.6
set spine_pitch 0.7
set stubs {}
set tracks {}
set cells [dict create]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Each cut gets 0.05 um of metal on every side, so that no endcap rule needs checking.
proc via {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        square metal$m $x $y 0.15
        square metal[expr {$m + 1}] $x $y 0.15
        square via$m $x $y 0.1
    }
}

# kit devices

# A generated cell, with its outline, the centre line of its guard ring and its labels.
proc kit_cell {kind params} {
    global cells top
    set key [list $kind {*}$params]
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sg13g2::$kind {*}$params]
        load $name
        set ring [property FIXED_BBOX]
        select top cell
        set outline [box values]
        set labels [dict create]
        for {set p [port first]} {$p != "" && $p >= 0} {set p [port $p next]} {
            set text [port $p name]
            findlabel $text
            dict set labels $text [lrange [box values] 0 1]
        }
        load $top
        dict set cells $key [list $name $outline $ring $labels]
    }
    return [dict get $cells $key]
}

# Places a MOS with the lower left of its outline at (x, y) and queues a stub for each of its
# nf + 1 source and drain strips, from the left, for its gates and for its guard ring. One gate
# net joins the gates in the cell, and a list of nf nets takes each gate out on its own.
# Returns the outline in place.
proc fingers {x y kind w l nf strips gates ring} {
    set joined [expr {[llength $gates] == 1}]
    set params [list w $w l $l nf $nf guard 1 topc 1 botc 1 conn_gates $joined \
        viasrc 100 viadrn 100 viagate 0 doports 1]
    lassign [kit_cell $kind $params] name outline frame labels
    lassign $outline ox1 oy1 ox2 oy2
    set dx [expr {$x - $ox1}]
    set dy [expr {$y - $oy1}]
    box values ${dx}um ${dy}um ${dx}um ${dy}um
    getcell $name child 0 0

    # The cell labels only some strips, so the rest follow at the pitch of the first two.
    if {$nf == 1} {
        lassign [dict get $labels D] x0 ys
        set step [expr {[lindex [dict get $labels S] 0] - $x0}]
    } else {
        lassign [dict get $labels D0] x0 ys
        set step [expr {[lindex [dict get $labels S1] 0] - $x0}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        stub [expr {$dx + $x0 + $k * $step}] [expr {$dy + $ys}] [lindex $strips $k] strip
    }
    if {$joined} {
        lassign [dict get $labels G] gx gy
        stub [expr {$dx + $gx}] [expr {$dy + $gy}] $gates gate
    } else {
        for {set k 0} {$k < $nf} {incr k} {
            lassign [dict get $labels G$k] gx gy
            stub [expr {$dx + $gx}] [expr {$dy + $gy}] [lindex $gates $k] gate
        }
    }
    stub [expr {$dx + [lindex $frame 2]}] [expr {$dy + [lindex $frame 3]}] $ring ring
    return [list $x $y [expr {$x + $ox2 - $ox1}] [expr {$y + $oy2 - $oy1}]]
}

# A MOS whose strips alternate drain and source from the left.
proc mos {x y kind w l nf drain gate source ring} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $source : $drain}]
    }
    return [fingers $x $y $kind $w $l $nf $strips $gate $ring]
}

# Places devices left to right from x = 0 with their outlines' bottoms at y, then draws the
# channel above them. An entry is the arguments of mos, or of fingers after the word fingers,
# and "gap N" sets the space between the devices that follow.
proc row {y devices} {
    set x 0
    set gap 1.0
    set high $y
    foreach entry $devices {
        if {[lindex $entry 0] eq "gap"} {
            set gap [lindex $entry 1]
            continue
        }
        set draw [expr {[lindex $entry 0] eq "fingers" ? "fingers" : "mos"}]
        if {$draw eq "fingers"} {
            set entry [lrange $entry 1 end]
        }
        lassign [$draw $x $y {*}$entry] x1 y1 x2 y2
        set x [expr {$x2 + $gap}]
        set high [expr {max($high, $y2)}]
    }
    return [channel $high]
}

# stubs and tracks

proc stub {x y net kind} {
    global stubs
    lappend stubs [list $x $y $net $kind]
}

# Draws a channel of metal3 tracks above the queued stubs, one track for each of their nets,
# and takes every stub up on metal2. Returns the top of the channel.
proc channel {bottom} {
    global stubs tracks track_pitch
    set order {}
    foreach s $stubs {
        set net [lindex $s 2]
        if {$net ni $order} {
            lappend order $net
        }
    }
    set y [expr {$bottom + 0.6}]
    set level [dict create]
    foreach net $order {
        set left [tcl::mathfunc::min {*}[lmap s $stubs {
            if {[lindex $s 2] ne $net} continue
            lindex $s 0
        }]]
        lappend tracks [list $net $y [expr {$left - 0.15}]]
        dict set level $net $y
        set y [expr {$y + $track_pitch}]
    }
    foreach s $stubs {
        lassign $s x y0 net kind
        set yt [dict get $level $net]
        switch $kind {
            strip {
                rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [expr {$yt + 0.15}]
            }
            gate {
                # The gate contact is 0.16 um high, so its via needs metal1 above and below.
                rect metal1 [expr {$x - 0.15}] [expr {$y0 - 0.11}] [expr {$x + 0.15}] [expr {$y0 + 0.11}]
                rect metal2 [expr {$x - 0.11}] [expr {$y0 - 0.15}] [expr {$x + 0.11}] [expr {$yt + 0.15}]
                square via1 $x $y0 0.1
            }
            ring {
                square metal1 $x $y0 0.15
                rect metal2 [expr {$x - 0.11}] [expr {$y0 - 0.15}] [expr {$x + 0.11}] [expr {$yt + 0.15}]
                square via1 $x $y0 0.1
            }
        }
        rect metal2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
        square via2 $x $yt 0.1
    }
    set stubs {}
    return [expr {$y - $track_pitch + 0.6}]
}

# Runs every track to a metal4 spine of its net at the right of the cell. Returns each spine
# as x, bottom and top.
proc spines {left order {extra {}}} {
    global tracks spine_pitch
    set x $left
    set place [dict create]
    foreach net $order {
        dict set place $net $x
        set x [expr {$x + $spine_pitch}]
    }
    set reach [dict create]
    foreach t [concat $tracks $extra] {
        lassign $t net y
        dict lappend reach $net $y
    }
    foreach t $tracks {
        lassign $t net y x1
        set xs [dict get $place $net]
        rect metal3 $x1 [expr {$y - 0.15}] [expr {$xs + 0.15}] [expr {$y + 0.15}]
        via $xs $y 3 4
    }
    set spans [dict create]
    dict for {net ys} $reach {
        set xs [dict get $place $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 0.6)}]
        rect metal4 [expr {$xs - 0.15}] [expr {$y1 - 0.15}] [expr {$xs + 0.15}] [expr {$y2 + 0.15}]
        dict set spans $net [list $xs $y1 $y2]
    }
    return $spans
}

proc port_label {text layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}
