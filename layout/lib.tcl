# Shared drawing procedures for the leaf layouts

# Sizes are in um, snapped to the 5 nm grid. A leaf's script sets its sizes,
# calls `begin_cell NAME`, draws, and ends with `end_cell`: the device cells
# go to build/layout/NAME/ (each named NAME_..., so that the macro can read
# every leaf's GDS into one library) and the leaf to build/layout/NAME.gds.

set LIB_DIR [file dirname [file normalize [info script]]]
source [file join $LIB_DIR cc_pattern.tcl]

# ---- the cell being drawn ----
# open a new top cell NAME, its folder emptied first
proc begin_cell {name} {
    global TOP OUTDIR made
    set TOP $name
    set made {}
    set OUTDIR [file normalize [file join build layout $name]]
    file delete -force $OUTDIR [file join [file dirname $OUTDIR] $name.gds]
    file mkdir $OUTDIR
    cd $OUTDIR
    load $name -silent
    box values 0 0 0 0
}
# save the top cell and write its GDS beside its folder
proc end_cell {} {
    global TOP OUTDIR
    select top cell
    save $TOP
    gds write [file join [file dirname $OUTDIR] $TOP.gds]
    puts "$TOP: [box width] x [box height] (internal units), written to [file dirname $OUTDIR]/$TOP.gds"
}

# ---- numbers ----
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc lmin {l} { return [tcl::mathfunc::min {*}$l] }
proc lmax {l} { return [tcl::mathfunc::max {*}$l] }

# ---- shapes ----
# paint a rectangle of one layer, corners in any order
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
               [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
# draw a via1 whose metal-1 enclosure grows along y (columns and gate stubs sit
# 0.46 um apart, too close for the kit's via1, which grows metal 1 along x)
proc via1v {x y} {
    set x [g $x]; set y [g $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}
# draw one via (mcon v1 v2 v3) centred at x y with the kit's via procedures
proc via {kind x y} {
    set s [dict get {mcon 0.17 v1 0.26 v2 0.28 v3 0.32} $kind]
    set h [expr {$s / 2.0}]
    set x [g $x]; set y [g $y]
    box values [g [expr {$x - $h}]]um [g [expr {$y - $h}]]um [g [expr {$x + $h}]]um [g [expr {$y + $h}]]um
    switch $kind {
        mcon { sky130::mcon_draw }
        v1   { sky130::via1_draw }
        v2   { sky130::via2_draw }
        v3   { sky130::via3_draw }
    }
}
# stack vias at x y from one metal up to another (li m1 m2 m3 m4)
proc stack {x y from to} {
    set order {li m1 m2 m3 m4}
    set kinds {mcon v1 v2 v3}
    set a [lsearch $order $from]; set b [lsearch $order $to]
    if {$a < 0 || $b < 0 || $a >= $b} { error "stack: $from to $to is no stack" }
    for {set i $a} {$i < $b} {incr i} { via [lindex $kinds $i] $x $y }
}
# label a net on metal in the top cell; a port gets its number in the schematic's order
proc pin {name layer x y {port 0}} {
    box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $name c $layer
    if {$port > 0} {
        port make $port
        port use signal
    }
}
# draw one substrate guard ring (p+ tap) on the box x1 y1 x2 y2
proc guard_ring {x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    sky130::guard_ring_draw psc psd
}
# draw a horizontal p+ substrate tap strip on li at y from x1 to x2
proc tap_strip {x1 x2 y} {
    rect li  $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect psd $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect psc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}
# tie a poly dummy to a rail: a poly contact at x y, metal 1 to the rail's via at yrail
proc polytie {x y yrail} {
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    via mcon $x $y
    rect m1 [expr {$x - 0.15}] [expr {min($y, $yrail)}] [expr {$x + 0.15}] [expr {max($y, $yrail)}]
    via v1 $x $yrail
}

# ---- device cells ----
# draw a device by the kit's generator into a cell of its own (once) and return its name
proc device {name drawproc params} {
    global made TOP
    set cell ${TOP}_$name
    if {[lsearch $made $cell] >= 0} { return $cell }
    load $cell -silent
    box values 0 0 0 0
    set d [dict merge [sky130::${drawproc}_defaults] $params]
    sky130::${drawproc}_draw $d
    save $cell
    lappend made $cell
    load $TOP -silent
    return $cell
}
# read a saved cell's rectangles: a list of {layer x1 y1 x2 y2}, in um from its origin
proc mag_rects {cell} {
    set f [open $cell.mag]
    set layer ""
    set unit 0.01                     ;# lambda is 10 nm unless the file says otherwise
    set r {}
    while {[gets $f line] >= 0} {
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        } elseif {[string match "<< * >>" $line]} {
            set layer [lindex $line 1]
        } elseif {[lindex $line 0] eq "rect"} {
            lappend r [concat [list $layer] [lmap v [lrange $line 1 4] {expr {$v * $unit}}]]
        }
    }
    close $f
    return $r
}
# sort a list of x and drop those within 10 nm of the one before
proc uniq_x {xs} {
    set u {}
    foreach x [lsort -real $xs] {
        if {[llength $u] == 0 || $x - [lindex $u end] > 0.01} { lappend u $x }
    }
    return $u
}
# read the x centres of one layer's rectangles in a saved cell: the columns
# (diffusion contacts) and fingers (gates) as drawn
proc xcentres {cell layers} {
    set xs {}
    foreach r [mag_rects $cell] {
        lassign $r layer x1 y1 x2 y2
        if {[lsearch $layers $layer] >= 0} { lappend xs [expr {($x1 + $x2) / 2.0}] }
    }
    return [uniq_x $xs]
}
# read the gate contacts of a saved cell: {x side} with side 1 above the diffusion, -1 below
proc gatepads {cell} {
    set pads {}
    foreach r [mag_rects $cell] {
        lassign $r layer x1 y1 x2 y2
        if {$layer eq "polycont"} {
            lappend pads [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 + $y2 > 0 ? 1 : -1}]]
        }
    }
    return $pads
}
# place a cell's origin at x y, turned by orient (0 90 180 270, or h v for a flip)
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
    }
}

# ---- a transistor row: pieces -> diffusion strips -> generator cells -> wiring ----
# pieces:    {device fingers orientation drain-net gate-net} (layout/cc_pattern.tcl)
# rows:      net -> y of its metal-2 bar over the diffusion (relative to yc)
# top, bot:  gate nets whose metal-2 bars run above / below, innermost first
# ext:       net -> {xmin xmax} that its bars must reach (risers outside the row)
# Returns {bars xmin xmax}, bars a dict: net -> list of {y xmin xmax}.
proc mos_row {name model pieces L wf src x0 yc rows top bot ext} {
    # split the pieces into diffusion strips: pieces touch on a shared source
    set strips {}
    set cols {}; set fings {}
    foreach p $pieces {
        lassign $p dev nf orient dnet gnet
        switch $orient {
            SDS { set pc [list [list S $src] [list D $dnet] [list S $src]] }
            SD  { set pc [list [list S $src] [list D $dnet]] }
            DS  { set pc [list [list D $dnet] [list S $src]] }
        }
        if {[llength $cols] > 0 && [lindex $cols end 0] eq "S" && [lindex $pc 0 0] eq "S"} {
            set cols [concat $cols [lrange $pc 1 end]]
        } else {
            if {[llength $cols] > 0} { lappend strips [list $cols $fings] }
            set cols $pc; set fings {}
        }
        for {set k 0} {$k < $nf} {incr k} { lappend fings $gnet }
    }
    lappend strips [list $cols $fings]

    set gap 0.6                       ;# column to column across a diffusion break
    set x $x0
    set colx {}; set coln {}; set fx {}; set fnet {}; set fside {}
    foreach s $strips {
        lassign $s cols fings
        set nf [llength $fings]
        set cell [device ${model}_[string map {. p} $L]_[string map {. p} $wf]_$nf \
            sky130_fd_pr__$model [list w $wf l $L nf $nf m 1 guard 0]]
        # find the columns and fingers where the generator drew them
        set cx [xcentres $cell {ndiffc pdiffc}]
        set gx [xcentres $cell {nmos pmos nmoslvt pmoslvt}]
        set pads [gatepads $cell]
        if {[llength $cx] != $nf + 1 || [llength $gx] != $nf} { error "$cell: [llength $cx] columns, [llength $gx] gates" }
        set off [expr {$x - [lindex $cx 0]}]
        place $cell $off $yc
        for {set c 0} {$c <= $nf} {incr c} {
            lappend colx [expr {$off + [lindex $cx $c]}]
            lappend coln [lindex $cols $c 1]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend fx [expr {$off + [lindex $gx $k]}]
            lappend fnet [lindex $fings $k]
            # keep the finger's gate contacts as drawn: one side (alternating,
            # for short gates in a strip) or both; each gets a stub to its bar
            set sides {}
            foreach pd $pads {
                if {abs([lindex $pd 0] - [lindex $gx $k]) < 0.1 && [lsearch $sides [lindex $pd 1]] < 0} {
                    lappend sides [lindex $pd 1]
                }
            }
            if {[llength $sides] == 0} { error "$cell: finger $k has no gate contact" }
            lappend fside $sides
        }
        set x [expr {[lindex $colx end] + $gap}]
    }
    set xmin [expr {[lindex $colx 0] - 0.3}]
    set xmax [expr {[lindex $colx end] + 0.3}]

    set bars {}
    # join sources and drains: a via from each column's metal 1 to its net's bar
    foreach cx $colx cn $coln {
        if {![dict exists $rows $cn]} { error "$name: no bar for net $cn" }
        via1v $cx [expr {$yc + [dict get $rows $cn]}]
    }
    dict for {net dy} $rows {
        set x1 $xmin; set x2 $xmax
        if {[dict exists $ext $net]} {
            set x1 [expr {min($x1, [lindex [dict get $ext $net] 0])}]
            set x2 [expr {max($x2, [lindex [dict get $ext $net] 1])}]
        }
        rect m2 $x1 [expr {$yc + $dy - 0.25}] $x2 [expr {$yc + $dy + 0.25}]
        dict lappend bars $net [list [expr {$yc + $dy}] $x1 $x2]
    }
    # join gates: a metal-1 stub from each gate contact to its net's bar
    set pad [expr {$wf / 2.0 + 0.25}]
    foreach side {1 -1} nets [list $top $bot] {
        set i 0
        foreach net $nets {
            set y [expr {$yc + $side * ($wf / 2.0 + 0.825 + $i * 0.75)}]
            set x1 $xmin; set x2 $xmax
            if {[dict exists $ext $net]} {
                set x1 [expr {min($x1, [lindex [dict get $ext $net] 0])}]
                set x2 [expr {max($x2, [lindex [dict get $ext $net] 1])}]
            }
            rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
            dict lappend bars $net [list $y $x1 $x2]
            foreach x $fx n $fnet sd $fside {
                if {$n ne $net || [lsearch $sd $side] < 0} continue
                rect m1 [expr {$x - 0.115}] [expr {$yc + $side * $pad}] [expr {$x + 0.115}] $y
                via1v $x $y
            }
            incr i
        }
    }
    foreach n $fnet sd $fside {
        foreach side $sd {
            set nets [expr {$side > 0 ? $top : $bot}]
            if {[lsearch $nets $n] < 0} { error "$name: no gate bar for $n" }
        }
    }
    return [list $bars $xmin $xmax]
}
# draw a vertical metal-3 riser at x from y1 to y2, with a via2 onto every listed bar
proc riser {x y1 y2 args} {
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach y $args { via v2 $x $y }
}
# carry a row's bars of one net on to a riser at x beyond the row's end
proc extend {row net x} {
    foreach b [dict get [lindex $row 0] $net] {
        lassign $b y x1 x2
        rect m2 [expr {$x2 - 0.3}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
    }
}
# list the y of a net's bars in a row's result
proc bary {row net} { set r {}; foreach b [dict get [lindex $row 0] $net] { lappend r [lindex $b 0] }; return $r }
