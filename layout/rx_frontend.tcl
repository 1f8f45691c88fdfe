# rx_frontend layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]
set ROOT [pwd]

# ---- the leaves: read them, their outlines and their port labels ----
# read a leaf's port labels from its saved .mag: name -> {layer x y} (um)
proc leafports {cell} {
    global ROOT
    set f [open [file join $ROOT build layout $cell $cell.mag]]
    set unit 0.01
    set d {}
    while {[gets $f line] >= 0} {
        if {[lindex $line 0] eq "magscale"} {
            set unit [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
        } elseif {[lindex $line 0] eq "rlabel"} {
            lassign [lrange $line 1 5] layer x1 y1 x2 y2
            set layer [dict get {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5 via1 m2 via2 m3 via3 m4 li li locali li} $layer]
            dict set d [lindex $line 7] [list $layer [expr {($x1 + $x2) * $unit / 2.0}] [expr {($y1 + $y2) * $unit / 2.0}]]
        }
    }
    close $f
    return $d
}
# read each drawn leaf's GDS, outline and labels
set LEAVES {tia_core out_buffer trim_dac bias_tree supply_filter}
foreach c $LEAVES {
    gds read build/layout/$c.gds
    load $c -silent
    select top cell
    dict set BOX $c [lmap v [box values] {magic::i2u $v}]
    dict set PORTS $c [leafports $c]
}

begin_cell rx_frontend

# ---- placement records: instance -> {cell x y flip} ----
set INST {}
# place a leaf's origin at x y (flip 1: mirrored left to right) and name the instance
proc put {inst cell x y {flip 0}} {
    global INST
    place $cell $x $y [expr {$flip ? "h" : 0}]
    identify $inst
    dict set INST $inst [list $cell $x $y $flip]
}
# a leaf port's position in the macro: {x y layer}
proc P {inst port} {
    global INST PORTS
    lassign [dict get $INST $inst] cell ox oy flip
    lassign [dict get $PORTS $cell $port] layer lx ly
    return [list [expr {$flip ? $ox - $lx : $ox + $lx}] [expr {$oy + $ly}] $layer]
}
proc PX {inst port} { return [lindex [P $inst $port] 0] }
proc PY {inst port} { return [lindex [P $inst $port] 1] }
# a leaf's outline field (x1 y1 x2 y2) as placed
proc edge {inst side} {
    global INST BOX
    lassign [dict get $INST $inst] cell ox oy flip
    lassign [dict get $BOX $cell] x1 y1 x2 y2
    if {$flip} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
    return [dict get [list w [expr {$ox + $x1}] e [expr {$ox + $x2}] s [expr {$oy + $y1}] n [expr {$oy + $y2}]] $side]
}
proc bx {cell i} { global BOX; return [lindex [dict get $BOX $cell] $i] }

# ---- vias above lib.tcl's stack: via4, and a stack from any metal up to metal 5 ----
proc via4 {x y} {
    set x [g $x]; set y [g $y]
    box values [g [expr {$x - 0.59}]]um [g [expr {$y - 0.59}]]um [g [expr {$x + 0.59}]]um [g [expr {$y + 0.59}]]um
    sky130::via4_draw
}
proc up {x y from to} {
    # a stack through metal 3 gets a pad of metal 3's least area
    if {$from in {li m1 m2} && $to in {m4 m5}} { rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
    if {$to eq "m5"} {
        if {$from ne "m4"} { stack $x $y $from m4 }
        via4 $x $y
    } elseif {$from ne $to} {
        stack $x $y $from $to
    }
}
# a wire of one layer from x1 y1 to x2 y2 (horizontal or vertical), w wide
proc wire {layer x1 y1 x2 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# ---- floor plan, from the south edge up: trim_dac, the followers, the core ----
set Y0 2.0                                        ;# trim_dac's south side
set GAP_DB 3.0                                    ;# trim_dac to the followers: vbn_buf, vbn_dac, dp, dn run here
set GAP_BC 2.0                                    ;# followers to the core: dp, dn pass
set oy_dac [expr {$Y0 - [bx trim_dac 1]}]
set oy_buf [expr {$oy_dac + [bx trim_dac 3] + $GAP_DB - [bx out_buffer 1]}]
set oy_core [expr {$oy_buf + [bx out_buffer 3] + $GAP_BC - [bx tia_core 1]}]
set ox_core [expr {1.0 - [bx tia_core 0]}]
put Xcore tia_core $ox_core $oy_core
set XDP [PX Xcore dp]; set XDN [PX Xcore dn]
set XMID [expr {($XDP + $XDN) / 2.0}]
# centre the DAC's dp/dn pair on the core's dp/dn axis
set ox_dac [expr {$XMID - ([lindex [dict get $PORTS trim_dac dp] 1] + [lindex [dict get $PORTS trim_dac dn] 1]) / 2.0}]
put Xdac trim_dac $ox_dac $oy_dac
# run dp and dn down JOG outside their risers, clear of the core's RD strings,
# so that both runs see the same field under them
set JOG 2.5
set XVP [expr {$XDP - $JOG}]; set XVN [expr {$XDN + $JOG}]
# place the followers 1 um inside the dp and dn runs, their inputs facing
# out; Xbufn is Xbufp mirrored about the dp/dn axis
put Xbufp out_buffer [expr {$XVP + 1.0 - [bx out_buffer 0]}] $oy_buf
put Xbufn out_buffer [expr {$XVN - 1.0 + [bx out_buffer 0]}] $oy_buf 1
if {[edge Xbufp e] > [edge Xbufn w] - 0.5} { error "the followers overlap: dp and dn are too close" }
set XC_E [tcl::mathfunc::max [edge Xcore e] [edge Xbufn e] [edge Xdac e]]
# give each net of the channel between the core and bias_tree a column, 1 um apart
set CH_NETS {vbn_dac vbn_buf hold_b hold irb1 ib1 irb2 ib2 vcas vcas1}
set XCH [expr {$XC_E + 1.5}]
foreach n $CH_NETS { dict set COL $n $XCH; set XCH [expr {$XCH + 1.0}] }
set ox_bias [expr {$XCH + 1.0 - [bx bias_tree 0]}]
set Y_STRIP [expr {$Y0 + 4.6}]                    ;# bias_tree sits above two tracks along the south edge (its vss strap 1.6 um clear of trim_dac's vdd strap)
set oy_bias [expr {$Y_STRIP - [bx bias_tree 1]}]
put Xbias bias_tree $ox_bias $oy_bias
set XB_E [expr {$ox_bias + [bx bias_tree 2]}]
# put two metal-4 spines on the east edge, vdd then vss, beyond the jogs of
# the nets that leave bias_tree eastward
set X_VDDS [expr {$XB_E + 6.0}]
set X_VSSS [expr {$X_VDDS + 3.0}]
set W [expr {$X_VSSS + 2.0}]
# supply_filter over bias_tree, its east side on bias_tree's: bias_tree's
# supply is the filter's vddb, run up the east side on metal 4 (X_VDDB)
set ox_flt [expr {$XB_E - 0.3 - [bx supply_filter 2]}]
set oy_flt [expr {[edge Xbias n] + 2.0 - [bx supply_filter 1]}]
put Xflt supply_filter $ox_flt $oy_flt
set X_VDDB [expr {$XB_E + 3.8}]
set H [expr {max([edge Xcore n], [edge Xflt n]) + 1.0}]

# label a port of the macro (pin of lib.tcl), with its direction and use for the LEF
proc port_pin {name layer x y n class use} {
    pin $name $layer $x $y $n
    port class $class
    port use $use
}

# ---- in: run metal 2 from the west edge straight onto the core's in line ----
lassign [P Xcore in] x y
rect m2 0 [expr {$y - 0.25}] $x [expr {$y + 0.25}]
port_pin in m2 0.5 $y 1 input analog

# ---- dp, dn: take each from the core's riser down past its follower (a stub
# into the follower's gate bar) and across to the DAC's pair; mirror images ----
set Y_DD [expr {[edge Xbufp s] - 1.5}]            ;# the metal-4 run to the DAC
foreach net {dp dn} buf {Xbufp Xbufn} xv [list $XVP $XVN] {
    lassign [P Xcore $net] xc yc
    lassign [P Xdac $net] xd yd
    lassign [P $buf in] xi yi
    via v3 $xc $yc
    wire m4 $xc $yc $xv $yc 0.34
    wire m4 $xv $yc $xv $Y_DD 0.34
    wire m4 $xv $Y_DD $xd $Y_DD 0.34
    wire m4 $xd $Y_DD $xd $yd 0.34
    via v3 $xd $yd
    up $xv $yi m2 m4
    wire m2 $xv $yi $xi $yi
    pin $net m4 $xv [expr {$Y_DD + 1.0}]
}

# ---- outp, outn: run metal 5 from the followers' out risers to the east edge ----
# tap each out riser (it runs the tail rows' height) under the followers' vss strap
set Y_OUTN [expr {[PY Xbufp vss] - 4.6}]
set Y_OUTP [expr {$Y_OUTN - 3.4}]
foreach net {outp outn} buf {Xbufp Xbufn} y [list $Y_OUTP $Y_OUTN] n {2 3} {
    set x [PX $buf out]
    up $x $y m3 m5
    wire m5 $x $y [expr {$W - 0.8}] $y 1.6
    port_pin $net m5 [expr {$W - 1.0}] $y $n output analog
}

# ---- vbn_buf, vbn_dac: run metal 2 east, between the followers and the DAC ----
set Y_VBB [expr {[edge Xbufp s] - 1.0}]
set Y_VBD [expr {[edge Xdac n] + 1.0}]
foreach buf {Xbufp Xbufn} {
    lassign [P $buf vbn_buf] x y
    wire m3 $x $y $x $Y_VBB
    via v2 $x $Y_VBB
}
wire m2 [PX Xbufp vbn_buf] $Y_VBB [dict get $COL vbn_buf] $Y_VBB
lassign [P Xdac vbn_dac] x y
wire m3 $x $y $x $Y_VBD
via v2 $x $Y_VBD
wire m2 $x $Y_VBD [dict get $COL vbn_dac] $Y_VBD
dict set FROM vbn_buf [list m2 $Y_VBB]
dict set FROM vbn_dac [list m2 $Y_VBD]

# ---- the core's feeds: run metal 4 east from their risers, one track each ----
set FEED_Y {hold_b 0 hold 2.4 irb1 1.6 ib1 0.8 irb2 0.0 ib2 -0.8 vcas -1.6 vcas1 -2.4}
dict for {net dy} $FEED_Y {
    lassign [P Xcore $net] x y
    set yt [expr {$net eq "hold_b" ? $y : [PY Xcore ib1] + $dy}]
    via v3 $x $yt
    wire m4 $x $yt [dict get $COL $net] $yt 0.34
    dict set FROM $net [list m4 $yt]
}

# ---- the channel: take each net down (or up) its column on metal 3, then on
# metal 2 into its port on bias_tree's west side; reach a port on the east
# side under bias_tree by a metal-4 track along the south edge and a jog up
# its east side ----
# join a metal-2 wire's end at x y to a port label on layer lay
proc land {x y lay} {
    switch $lay {
        m1 { via v1 $x $y }
        m2 {}
        m3 - m4 { stack $x $y m2 $lay }
        default { error "no landing on $lay at $x $y" }
    }
}
set NSTRIP 0
set XB_MID [expr {($ox_bias + $XB_E) / 2.0}]
foreach net $CH_NETS {
    set xk [dict get $COL $net]
    lassign [dict get $FROM $net] lay yf
    lassign [P Xbias $net] xp yp lp
    if {$lay eq "m4"} { via v3 $xk $yf } else { via v2 $xk $yf }
    if {$xp < $XB_MID} {
        wire m3 $xk $yf $xk $yp 0.42
        via v2 $xk $yp
        wire m2 $xk $yp $xp $yp
        land $xp $yp $lp
    } else {
        set ys [expr {$Y_STRIP - 1.0 - 1.2 * $NSTRIP}]
        set xj [expr {$XB_E + 1.5 + 1.5 * $NSTRIP}]
        wire m3 $xk $yf $xk $ys 0.42
        via v3 $xk $ys
        wire m4 $xk $ys $xj $ys 0.34
        via v3 $xj $ys
        wire m3 $xj $ys $xj $yp 0.42
        via v2 $xj $yp
        wire m2 $xj $yp $xp $yp 0.34
        land $xp $yp $lp
        incr NSTRIP
    }
}
# label the inner nets beside their columns
dict for {net f} $FROM {
    lassign $f lay y
    pin $net $lay [expr {[dict get $COL $net] - 0.8}] $y
}

# ---- south edge: bring the trim pins down from the DAC, iref and pd from bias_tree ----
foreach net {m0 m1 m2 m3 m4 s} n {5 6 7 8 9 10} {
    lassign [P Xdac $net] x y
    wire m3 $x 0.2 $x $y
    port_pin $net m3 $x 0.5 $n input signal
}
foreach net {iref pd} n {4 11} use {analog signal} {
    lassign [P Xbias $net] x y lay
    wire $lay $x 0.2 $x $y
    port_pin $net $lay $x 0.5 $n input $use
}

# ---- supplies: lay metal-5 straps over via stacks on the leaves' rails, and
# join them by the metal-4 spines on the east edge ----
# a strap of net over the stacks at {x y} ..., from the west edge to its spine
# (whole: a strap that crossed dn's run and not dp's would load dn alone)
proc strap {net pts {wmin 2.0}} {
    global X_VDDS X_VSSS
    set xs {}; set ys {}
    foreach p $pts {
        lassign $p x y
        up $x $y m2 m5
        lappend xs $x; lappend ys $y
    }
    set xe [expr {$net eq "vdd" ? $X_VDDS : $X_VSSS}]
    set y1 [expr {[lmin $ys] - $wmin / 2.0}]; set y2 [expr {[lmax $ys] + $wmin / 2.0}]
    rect m5 0.5 $y1 [expr {$xe + 0.8}] $y2
    via4 $xe [expr {($y1 + $y2) / 2.0}]
}
# bridge the followers' straps (each runs its follower's width) across the
# gap between the two, and stack in its middle
foreach net {vdd vss} {
    set y [PY Xbufp $net]
    wire m2 [edge Xbufp e] $y [edge Xbufn w] $y 0.5
}
# carry trim_dac's rails out of its sides: vss west, vdd east
lassign [P Xdac vss] x y
set DAC_VSS [list [expr {[edge Xdac w] - 1.5}] $y]
wire m2 $x $y [lindex $DAC_VSS 0] $y 0.5
lassign [P Xdac vdd] x y
set DAC_VDD [list [expr {[edge Xdac e] + 1.5}] $y]
wire m2 $x $y [lindex $DAC_VDD 0] $y 0.5
# stack on the core's vss rail 1 um east of its label (a tap strip's via,
# with a vss riser's via2 just west of it)
strap vdd [list [lrange [P Xcore vdd] 0 1] [list $XMID [PY Xbufp vdd]]]
strap vss [list [list [expr {[PX Xcore vss] + 1.0}] [PY Xcore vss]]]
strap vss [list [list $XMID [PY Xbufp vss]]]
strap vdd [list $DAC_VDD]
strap vss [list $DAC_VSS]
strap vss [list [lrange [P Xbias vss] 0 1]]
# vddb: bias_tree's supply pin by a metal-5 strap east to X_VDDB (over
# bias_tree alone), up metal 4 to the filter's south line, and west on metal 4
# onto that line, 7 um inside the filter's east side
lassign [P Xbias vdd] xb yb
up $xb $yb m2 m5
rect m5 [expr {$xb - 1.0}] [expr {$yb - 1.0}] [expr {$X_VDDB + 0.8}] [expr {$yb + 1.0}]
via4 $X_VDDB $yb
lassign [P Xflt vddb] xf yf
set xf [expr {$xf - 2.0}]
up $xf $yf m2 m4
wire m4 $xf $yf $X_VDDB $yf 0.8
wire m4 $X_VDDB $yf $X_VDDB $yb 0.8
pin vddb m4 $X_VDDB [expr {($yf + $yb) / 2.0}]
# the filter's vdd and vss: metal-5 straps from its pins east to the spines
# (over the filter alone)
proc strap_east {net x y} {
    global X_VDDS X_VSSS
    set xe [expr {$net eq "vdd" ? $X_VDDS : $X_VSSS}]
    up $x $y m2 m5
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$xe + 0.8}] [expr {$y + 1.0}]
    via4 $xe $y
}
strap_east vdd {*}[lrange [P Xflt vdd] 0 1]
# the filter's vss pin sits beside its vddb riser: stack on its top tap line instead
strap_east vss [expr {$ox_flt + 22.0}] [expr {[PY Xflt vss] + 35.4}]
rect m4 [expr {$X_VDDS - 1.0}] 0 [expr {$X_VDDS + 1.0}] $H
rect m4 [expr {$X_VSSS - 1.0}] 0 [expr {$X_VSSS + 1.0}] $H
port_pin vdd m4 $X_VDDS 0.5 12 inout power
port_pin vss m4 $X_VSSS 0.5 13 inout ground

puts "rx_frontend: outline [g $W] x [g $H] um"
end_cell
# the abstract for a router: -hide gives each pin its port's shape on the
# labelled layer, which runs to the outline, and covers the rest of each layer
# with one obstruction (plain lef write makes every wire of a port's net a pin
# shape, down to li1 inside the core; -pinonly makes the pin the 0.2 um label
# alone, 0.4 um inside the outline behind the obstruction)
lef write rx_frontend -hide
file rename -force rx_frontend.lef [file join [file dirname $OUTDIR] rx_frontend.lef]
quit -noprompt
