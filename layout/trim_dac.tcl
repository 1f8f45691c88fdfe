# trim_dac layout

# ---- sizes: the schematic's (cells/trim_dac.sch) ----
set U_W 3.15; set U_L 1            ;# a unit sink XMUk_j
set SW_W {0.42 0.42 0.5 1 2}       ;# MAk and MBk for bit k
set SW_L 0.15
set SG_W 2; set SG_NF 2; set SG_L 0.15    ;# MSP and MSN
set INP_W 1; set INN_W 0.5; set IN_L 0.15 ;# MPIk, MNIk
set CD_W 30; set CD_L 8; set CD_NF 6      ;# MCD, drawn as CD_NF / 2 two-finger cells

# The array's active places, rows from the bottom: the bit whose unit sits
# there, X the one dummy. The upper two rows are the lower two turned by 180
# degrees, so every bit but bit 0 has its centroid on the array's centre and
# bit 0 sits next to the centre, the dummy opposite; bit 4 is a checkerboard.
set PATTERN {
    {4 3 4 2 4 3 4 1}
    {3 4 2 4 0 4 3 4}
    {4 3 4 X 4 2 4 3}
    {1 4 3 4 2 4 3 4}
}

# ---- the shared drawing procedures (layout/lib.tcl); the cell's folder ----
source [file join [file dirname [file normalize [info script]]] lib.tcl]
begin_cell trim_dac

# read a saved device cell: its columns' x (diffusion contacts) and their
# common y span, its fingers' x, and its gate contacts as {x1 y1 x2 y2}, in um
# from the cell's origin
proc cinfo {cell} {
    set cx {}; set fx {}; set y1 1e9; set y2 -1e9; set pads {}
    foreach r [mag_rects $cell] {
        lassign $r layer a b c d
        switch $layer {
            ndiffc - pdiffc {
                lappend cx [expr {($a + $c) / 2.0}]
                set y1 [expr {min($y1, $b)}]; set y2 [expr {max($y2, $d)}]
            }
            nmos - pmos { lappend fx [expr {($a + $c) / 2.0}] }
            polycont { lappend pads [list $a $b $c $d] }
        }
    }
    return [list [uniq_x $cx] $y1 $y2 [lsort -real -unique $fx] $pads]
}
# find a cell's gate contact below (side -1) or above (side 1) its diffusion: {x y}
proc pad {pads side} {
    foreach p $pads {
        lassign $p a b c d
        if {($b + $d) * $side > 0} { return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]] }
    }
    error "no gate contact on side $side"
}
# stack vias from a device's metal 1 up to metal 3 at x y
proc up3 {x y} { via1v $x $y; via v2 $x $y }

# ---- the unit array: 10 x 6 places, the outer ring of places dummies ----
set PX 2.0; set PY 4.5; set NC 10; set NR 6
# give each net's metal-2 bar over a row its offset from the row's centre
set SLOT {vss -1.375 x0 -0.825 x1 -0.275 x2 0.275 x3 0.825 x4 1.375}
proc X {c} { global PX; expr {$c * $PX} }
proc Y {r} { global PY; expr {$r * $PY} }
# name the drain net of a place: xk for a unit of bit k, vss for a dummy
proc pnet {r c} {
    global PATTERN NR NC
    if {$r == 0 || $r == $NR - 1 || $c == 0 || $c == $NC - 1} { return vss }
    set b [lindex $PATTERN [expr {$r - 1}] [expr {$c - 1}]]
    if {$b eq "X"} { return vss }
    return x$b
}
# check the pattern: 2^k units of bit k, each bit's centroid on the centre
# (bit 0 within half a place of it)
set xc0 [expr {($NC - 1) / 2.0}]; set yc0 [expr {($NR - 1) / 2.0}]
foreach k {0 1 2 3 4} {
    set n 0; set sx 0.0; set sy 0.0
    for {set r 0} {$r < $NR} {incr r} {
        for {set c 0} {$c < $NC} {incr c} {
            if {[pnet $r $c] eq "x$k"} { incr n; set sx [expr {$sx + $c}]; set sy [expr {$sy + $r}] }
        }
    }
    if {$n != (1 << $k)} { error "bit $k has $n units" }
    set tol [expr {$k == 0 ? 0.51 : 1e-9}]
    if {abs($sx / $n - $xc0) > $tol || abs($sy / $n - $yc0) > $tol} { error "bit $k is off centre" }
}

set u [device unit sky130_fd_pr__nfet_01v8 [list w $U_W l $U_L nf 1 m 1 guard 0]]
lassign [cinfo $u] ucol uy1 uy2 ufing upads
lassign $ucol uS uD                               ;# source left, drain right
set utop [expr {$uy2 + 0.06}]                     ;# top of a column's metal 1
lassign [lindex [lsort -real -index 3 $upads] end] px1 py1 px2 py2
set upx [expr {$px2 + 0.06}]                      ;# the gate contact's metal 1: x within +-upx,
set upin [expr {$py1 - 0.03}]                     ;# y from upin to upout off the centre
set upout [expr {$py2 + 0.03}]
set X_VSS -2.1                                    ;# vss riser
set X_VBN -3.0                                    ;# vbn_dac riser
set X_TAP -1.4                                    ;# substrate tap strip beside the array

# place the units; take each column down to its net's bar (drawn once the
# risers are known); tie a dummy's columns to its gate contacts
set rowcols {}
for {set r 0} {$r < $NR} {incr r} {
    for {set c 0} {$c < $NC} {incr c} {
        set x [X $c]; set y [Y $r]
        place $u $x $y
        set n [pnet $r $c]
        foreach cx [list $uS $uD] cn [list vss $n] {
            via1v [expr {$x + $cx}] [expr {$y + [dict get $SLOT $cn]}]
            dict lappend rowcols "$r $cn" [expr {$x + $cx}]
        }
        if {$n eq "vss"} {
            foreach s {1 -1} {
                rect m1 [expr {$x + $uS - 0.115}] [expr {$y + $s * ($utop - 0.1)}] \
                        [expr {$x + $uD + 0.115}] [expr {$y + $s * $upout}]
            }
        }
    }
}
# list the y of a net's bars
proc bars {net} {
    global NR SLOT rowcols
    set ys {}
    for {set r 0} {$r < $NR} {incr r} {
        if {[dict exists $rowcols "$r $net"]} { lappend ys [expr {[Y $r] + [dict get $SLOT $net]}] }
    }
    return $ys
}

# join the gates (vbn_dac): a metal-1 strip over the gate contacts at each row
# boundary (only the active row's at the array's top and bottom), broken
# around a dummy's contacts, and a metal-2 line from its pieces to the riser
set vbn_ys {}
for {set b 0} {$b < $NR - 1} {incr b} {
    set rows {}
    foreach r [list $b [expr {$b + 1}]] {
        if {$r > 0 && $r < $NR - 1} { lappend rows $r }
    }
    if {$b == 0} {
        set y1 [expr {[Y 1] - $upout - 0.135}]; set y2 [expr {[Y 1] - $upin}]
    } elseif {$b == $NR - 2} {
        set y1 [expr {[Y $b] + $upin}]; set y2 [expr {[Y $b] + $upout + 0.135}]
    } else {
        set y1 [expr {[Y $b] + $upin}]; set y2 [expr {[Y [expr {$b + 1}]] - $upin}]
    }
    set ym [g [expr {($y1 + $y2) / 2.0}]]
    lappend vbn_ys $ym
    # find the pieces: runs of columns whose places on both sides are units
    set runs {}; set run {}
    for {set c 1} {$c < $NC - 1} {incr c} {
        set ok 1
        foreach r $rows { if {[pnet $r $c] eq "vss"} { set ok 0 } }
        if {$ok} { lappend run $c } elseif {[llength $run]} { lappend runs $run; set run {} }
    }
    if {[llength $run]} { lappend runs $run }
    foreach run $runs {
        set x1 [X [lindex $run 0]]; set x2 [X [lindex $run end]]
        rect m1 [expr {$x1 - $upx}] $y1 [expr {$x2 + $upx}] $y2
        via1v $x1 $ym
    }
    rect m2 [expr {$X_VBN - 0.2}] [expr {$ym - 0.15}] [expr {$x1 + 0.18}] [expr {$ym + 0.15}]
}

# ---- MCD: CD_NF / 2 two-finger cells stacked left of the array ----
set ncd [expr {$CD_NF / 2}]
set cd [device mcd sky130_fd_pr__nfet_01v8 [list w [expr {double($CD_W) / $CD_NF}] l $CD_L nf 2 m 1 guard 0]]
lassign [cinfo $cd] dcol dy1 dy2 dfing dpads
set PCD 6.3
set XCD [expr {$X_VBN - [lindex $dcol end] - 0.81}]   ;# the vbn_dac riser just right of its last column
set ycd0 [expr {([Y 0] + [Y [expr {$NR - 1}]]) / 2.0 - ($ncd - 1) * $PCD / 2.0}]
set dpx1 1e9
foreach p $dpads {
    lassign $p a b c d
    set dpx1 [expr {min($dpx1, $a - 0.06)}]
    if {$b > 0} { set dpin [expr {$b - 0.03}]; set dpout [expr {$d + 0.03}] }
}
set ycds {}
for {set i 0} {$i < $ncd} {incr i} {
    set y [expr {$ycd0 + $i * $PCD}]
    lappend ycds $y
    place $cd $XCD $y
    foreach cx $dcol { via1v [expr {$XCD + $cx}] $y }
}
# join its gate contacts: strips across the cells' ends (shared between
# cells), each up to the vbn_dac riser
set Y_CDVSS [expr {$ycd0 - $dpout - 0.7}]
for {set i 0} {$i <= $ncd} {incr i} {
    if {$i == 0} {
        set y1 [expr {$ycd0 - $dpout - 0.15}]; set y2 [expr {$ycd0 - $dpin}]
    } elseif {$i == $ncd} {
        set y1 [expr {[lindex $ycds end] + $dpin}]; set y2 [expr {[lindex $ycds end] + $dpout + 0.15}]
    } else {
        set y1 [expr {[lindex $ycds [expr {$i - 1}]] + $dpin}]; set y2 [expr {[lindex $ycds $i] - $dpin}]
    }
    rect m1 [expr {$XCD + $dpx1}] $y1 [expr {$X_VBN + 0.3}] $y2
    set ym [g [expr {($y1 + $y2) / 2.0}]]
    up3 $X_VBN $ym
    lappend vbn_ys $ym
}
# join its sources and drains (vss): a metal-2 column over each, down to a vss bar
foreach cx $dcol {
    set x [expr {$XCD + $cx}]
    rect m2 [expr {$x - 0.18}] [expr {$Y_CDVSS - 0.2}] [expr {$x + 0.18}] [expr {[lindex $ycds end] + 0.13}]
}

# ---- the slices: m0 .. m4, s from left to right ----
set SP 3.6; set SX0 -1.2
set Y_SH   -3.0          ;# sh bus (metal 2)
set Y_VDD2 -3.8          ;# vdd bus for the dump switches' drains
set Y_XK   -4.6          ;# where a bit's node xk goes up to its riser
set Y_STOP -5.2          ;# top of the switches' diffusion
set Y_VDD1 -8.8          ;# vdd bus and n-well tap for the inverters
set Y_PTOP -9.6          ;# top of the PMOS diffusion
set Y_NTOP -12.0         ;# top of the NMOS diffusion
set Y_VSS1 -13.3         ;# vss bus
set Y_BOT  -15.0         ;# guard ring, pins
set X_VDD  [expr {$SX0 + 6 * $SP + 0.3}]

set ni [device inn sky130_fd_pr__nfet_01v8 [list w $INN_W l $IN_L nf 1 m 1 guard 0 botc 0]]
set pi [device inp sky130_fd_pr__pfet_01v8 [list w $INP_W l $IN_L nf 1 m 1 guard 0 topc 0]]
lassign [cinfo $ni] ncol ny1 ny2 nfing npads
lassign [cinfo $pi] pcol py1 py2 pfing ppads
set h [expr {([lindex $ncol 1] - [lindex $ncol 0]) / 2.0}]   ;# column to gate
set yn [expr {$Y_NTOP - $ny2 - 0.06}]                          ;# NMOS origin
set yp [expr {$Y_PTOP - $py2 - 0.06}]                          ;# PMOS origin
set ynp [expr {$yn + [lindex [pad $npads 1] 1]}]               ;# NMOS gate contact (above)
set ypp [expr {$yp + [lindex [pad $ppads -1] 1]}]              ;# PMOS gate contact (below)
set Y_JOG [g [expr {($ynp + $ypp) / 2.0}]]
set ync [expr {$yn + ($ny1 + $ny2) / 2.0}]
set ypc [expr {$yp + ($py1 + $py2) / 2.0}]

set pins {m0 m1 m2 m3 m4 s}
set xr {}; set xm {}                           ;# each bit's xk riser, each pin's riser
for {set k 0} {$k < 6} {incr k} {
    set sx [expr {$SX0 + $k * $SP}]
    set xg [expr {$sx + 1.0}]                  ;# inverter gate
    set xb [expr {$xg + $h}]                   ;# MBk gate, over the inverter's drain
    set xa [expr {$xb + 2 * $h + 0.6}]         ;# MAk gate: MBk's and MAk's sources 0.6 apart
    lappend xm $xa
    # place the inverter: MNI (gate contact above), MPI (gate contact below),
    # sources down to vss and up to vdd
    place $ni $xg $yn
    place $pi $xg $yp
    rect m1 [expr {$xg - $h - 0.115}] $Y_VSS1 [expr {$xg - $h + 0.115}] [expr {$yn + $ny1}]
    via1v [expr {$xg - $h}] $Y_VSS1
    rect m1 [expr {$xg - $h - 0.115}] [expr {$yp + $py2}] [expr {$xg - $h + 0.115}] $Y_VDD1
    via1v [expr {$xg - $h}] $Y_VDD1
    # join its input: gate to gate, across to the pin's riser
    rect m1 [expr {$xg - 0.145}] $ynp [expr {$xg + 0.145}] $ypp
    rect m1 $xg [expr {$Y_JOG - 0.115}] [expr {$xa + 0.13}] [expr {$Y_JOG + 0.115}]
    up3 $xa $Y_JOG
    # join its output: drain to drain on metal 2
    via1v $xb $ync
    via1v $xb $ypc
    rect m2 [expr {$xb - 0.18}] $ync [expr {$xb + 0.18}] $ypc
    if {$k == 5} {
        # take s and s_b up to the sign pair (drawn with it)
        via v2 $xb $Y_JOG
        set X_S $xa; set X_SB $xb
        continue
    }
    # place the switches: MBk (xk to vdd, gate mk_b) and MAk (xk to sh, gate mk)
    set w [lindex $SW_W $k]
    set sw [device sw[string map {. p} $w] sky130_fd_pr__nfet_01v8 [list w $w l $SW_L nf 1 m 1 guard 0 topc 0]]
    lassign [cinfo $sw] scol sy1 sy2 sfing spads
    set ys [expr {$Y_STOP - $sy2 - 0.06}]
    place $sw $xb $ys
    place $sw $xa $ys
    set ysp [expr {$ys + [lindex [pad $spads -1] 1]}]
    set ysc [expr {$ys + ($sy1 + $sy2) / 2.0}]
    # join mk_b: the inverter's PMOS drain straight up to MBk's gate
    rect m1 [expr {$xb - 0.115}] $Y_PTOP [expr {$xb + 0.115}] $ysp
    # join mk: MAk's gate contact down to the pin's riser
    rect m1 [expr {$xa - 0.145}] [expr {$ysp - 0.45}] [expr {$xa + 0.145}] $ysp
    up3 $xa [expr {$ysp - 0.3}]
    riser $xa [expr {$Y_BOT - 0.085}] [expr {$ysp - 0.1}] $Y_JOG
    # join xk: the two sources, up to the bit's riser
    rect m1 [expr {$xb + $h - 0.115}] [expr {$ysc - 0.115}] [expr {$xa - $h + 0.115}] [expr {$ysc + 0.115}]
    rect m1 [expr {$xa - $h - 0.115}] $Y_STOP [expr {$xa - $h + 0.115}] $Y_XK
    up3 [expr {$xa - $h}] $Y_XK
    lappend xr [expr {$xa - $h}]
    # take MBk's drain up to vdd, MAk's drain up to sh
    rect m1 [expr {$xb - $h - 0.115}] $Y_STOP [expr {$xb - $h + 0.115}] $Y_VDD2
    via1v [expr {$xb - $h}] $Y_VDD2
    rect m1 [expr {$xa + $h - 0.115}] $Y_STOP [expr {$xa + $h + 0.115}] $Y_SH
    via1v [expr {$xa + $h}] $Y_SH
    set x_sh_end [expr {$xa + $h}]
    if {$k == 0} { set x_sh_start [expr {$xa + $h}]; set x_vdd2_start [expr {$xb - $h}] }
}

# draw the rows' bars, each over its net's columns in the row and its riser
set riserx [dict create vss $X_VSS]
for {set k 0} {$k < 5} {incr k} { dict set riserx x$k [lindex $xr $k] }
dict for {key xs} $rowcols {
    lassign $key r n
    set yb [expr {[Y $r] + [dict get $SLOT $n]}]
    lappend xs [dict get $riserx $n]
    rect m2 [expr {[lmin $xs] - 0.3}] [expr {$yb - 0.15}] [expr {[lmax $xs] + 0.3}] [expr {$yb + 0.15}]
    if {$n eq "vss"} { via mcon $X_TAP $yb; via v1 $X_TAP $yb }
}
# take each bit's riser from its switches up through its bars
for {set k 0} {$k < 5} {incr k} {
    set ys [bars x$k]
    riser [lindex $xr $k] [expr {$Y_XK - 0.2}] [expr {[lmax $ys] + 0.2}] {*}$ys
}

# draw the buses across the slices; vdd leaves on the right edge
set X_GR_L [expr {$XCD + [lindex $dcol 0] - 1.1}]
set X_GR_R [expr {$X_VDD + 0.8}]
rect m2 [expr {$x_sh_start - 0.2}] [expr {$Y_SH - 0.2}] [expr {$x_sh_end + 0.2}] [expr {$Y_SH + 0.2}]
rect m2 [expr {$x_vdd2_start - 0.2}] [expr {$Y_VDD2 - 0.2}] [expr {$X_GR_R + 0.085}] [expr {$Y_VDD2 + 0.2}]
rect m2 $SX0 [expr {$Y_VDD1 - 0.2}] [expr {$X_GR_R + 0.085}] [expr {$Y_VDD1 + 0.2}]
riser $X_VDD [expr {$Y_VDD1 - 0.2}] [expr {$Y_VDD2 + 0.2}] $Y_VDD1 $Y_VDD2
# draw the inverters' n-well and its tap strip on vdd
set xw1 [expr {$SX0 + 0.3}]; set xw2 [expr {$SX0 + 5 * $SP + 2.9}]
rect nwell $xw1 [expr {$yp + $py1 - 0.5}] $xw2 [expr {$Y_VDD1 + 0.085 + 0.25}]
rect nsd [expr {$xw1 + 0.2}] [expr {$Y_VDD1 - 0.085}] [expr {$xw2 - 0.2}] [expr {$Y_VDD1 + 0.085}]
rect li  [expr {$xw1 + 0.2}] [expr {$Y_VDD1 - 0.085}] [expr {$xw2 - 0.2}] [expr {$Y_VDD1 + 0.085}]
rect nsc [expr {$xw1 + 0.5}] [expr {$Y_VDD1 - 0.085}] [expr {$xw2 - 0.5}] [expr {$Y_VDD1 + 0.085}]
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$SX0 + $k * $SP + 2.7}]
    via mcon $x $Y_VDD1; via v1 $x $Y_VDD1
}

# ---- the sign pair: MSP left and MSN (mirrored) right of the array's axis ----
set XC [expr {([X 0] + [X [expr {$NC - 1}]]) / 2.0}]
set DSG 1.2
set YSG [expr {[Y [expr {$NR - 1}]] + 5.9}]
set Y_JSB [expr {[Y [expr {$NR - 1}]] + 2.8}]
set Y_JS  [expr {[Y [expr {$NR - 1}]] + 3.6}]
set Y_TOP [expr {$YSG + 2.0}]
set sg [device sg sky130_fd_pr__nfet_01v8 [list w [expr {double($SG_W) / $SG_NF}] l $SG_L nf $SG_NF m 1 guard 0]]
lassign [cinfo $sg] gcol gy1 gy2 gfing gpads
lassign [pad $gpads -1] gpx gpy                   ;# the gate contact below: finger 0's
lassign [pad $gpads 1] tpx tpy                    ;# the one above: finger 1's
set gf1 [lindex $gfing 1]
set sgx {}
foreach side {-1 1} orient {0 h} net {dp dn} gnet {s s_b} {
    set x0 [expr {$XC + $side * $DSG}]
    place $sg $x0 $YSG $orient
    # join the two fingers' gates below the diffusion by poly; grow the
    # unused contact above to metal 1's least area
    set pt [expr {$YSG + $gpy + 0.085 + 0.08}]
    rect poly [expr {$x0 - $side * $gpx}] [expr {$pt - 0.15}] [expr {$x0 - $side * ($gf1 + 0.075)}] $pt
    set xt [expr {$x0 - $side * $tpx}]
    rect m1 [expr {$xt - 0.145}] [expr {$YSG + $tpy - 0.115}] [expr {$xt + 0.145}] [expr {$YSG + $tpy + 0.25}]
    # take the gate contact down to its riser
    set xgc [expr {$x0 - $side * $gpx}]
    rect m1 [expr {$xgc - 0.145}] [expr {$YSG + $gpy - 0.5}] [expr {$xgc + 0.145}] [expr {$YSG + $gpy}]
    up3 $xgc [expr {$YSG + $gpy - 0.35}]
    dict set sgx $gnet $xgc
    # take the middle column (the drain) up to the top edge
    set xd [expr {$x0 + [lindex $gcol 1]}]
    up3 $xd [expr {$YSG + 0.3}]
    rect m3 [expr {$xd - 0.2}] [expr {$YSG + 0.3 - 0.2}] [expr {$xd + 0.2}] [expr {$Y_TOP + 0.085}]
    dict set sgx $net $xd
    # take the outer columns (the sources) to the sh bar
    foreach cx [list [lindex $gcol 0] [lindex $gcol 2]] { via1v [expr {$x0 + $cx}] [expr {$YSG - 0.3}] }
}
rect m2 [expr {$XC - $DSG + [lindex $gcol 0] - 0.18}] [expr {$YSG - 0.45}] \
        [expr {$XC + $DSG - [lindex $gcol 0] + 0.18}] [expr {$YSG - 0.15}]
# join sh: the sign pair's sources down to the sh bus under the array
riser $XC [expr {$Y_SH - 0.2}] [expr {$YSG - 0.1}] $Y_SH [expr {$YSG - 0.3}]
# take s and s_b up from their inverter, across above the array, up to the gates
set ygs [expr {$YSG + $gpy - 0.35}]
riser $X_S [expr {$Y_BOT - 0.085}] [expr {$Y_JS + 0.2}] $Y_JOG $Y_JS
rect m2 [dict get $sgx s] [expr {$Y_JS - 0.2}] $X_S [expr {$Y_JS + 0.2}]
riser [dict get $sgx s] [expr {$Y_JS - 0.2}] [expr {$ygs + 0.2}] $Y_JS
riser $X_SB [expr {$Y_JOG - 0.2}] [expr {$Y_JSB + 0.2}] $Y_JOG $Y_JSB
rect m2 [dict get $sgx s_b] [expr {$Y_JSB - 0.2}] $X_SB [expr {$Y_JSB + 0.2}]
riser [dict get $sgx s_b] [expr {$Y_JSB - 0.2}] [expr {$ygs + 0.2}] $Y_JSB

# ---- vss and vbn_dac risers left of the array; the substrate taps ----
riser $X_VSS [expr {$Y_VSS1 - 0.2}] [expr {[lmax [bars vss]] + 0.2}] $Y_VSS1 $Y_CDVSS {*}[bars vss]
set vbn_ys [lsort -real $vbn_ys]
riser $X_VBN [expr {[lmin $vbn_ys] - 0.2}] [expr {$Y_TOP + 0.085}] {*}$vbn_ys
# join landings on the vbn_dac riser that sit closer than metal 2's spacing allows
foreach ya [lrange $vbn_ys 0 end-1] yb [lrange $vbn_ys 1 end] {
    if {$yb - $ya < 0.7} { rect m2 [expr {$X_VBN - 0.14}] $ya [expr {$X_VBN + 0.14}] $yb }
}
rect m2 $X_GR_L [expr {$Y_CDVSS - 0.2}] [expr {$X_VSS + 0.2}] [expr {$Y_CDVSS + 0.2}]
rect m2 [expr {$X_GR_L - 0.085}] [expr {$Y_VSS1 - 0.2}] [expr {$X_GR_R + 0.085}] [expr {$Y_VSS1 + 0.2}]
foreach x [list $X_GR_L $X_GR_R] { via mcon $x $Y_VSS1; via v1 $x $Y_VSS1 }
via mcon $X_GR_L $Y_CDVSS; via v1 $X_GR_L $Y_CDVSS
# draw a tap strip beside the array (every n-diffusion within 15 um of a tap)
# and the guard ring
set yt1 [expr {[Y 0] - $upout}]; set yt2 [expr {[Y [expr {$NR - 1}]] + $upout}]
rect li  [expr {$X_TAP - 0.085}] $yt1 [expr {$X_TAP + 0.085}] $yt2
rect psd [expr {$X_TAP - 0.085}] $yt1 [expr {$X_TAP + 0.085}] $yt2
rect psc [expr {$X_TAP - 0.085}] [expr {$yt1 + 0.3}] [expr {$X_TAP + 0.085}] [expr {$yt2 - 0.3}]
guard_ring $X_GR_L $Y_BOT $X_GR_R $Y_TOP

# ---- labels: the ports in the schematic's order ----
pin dp      m3 [dict get $sgx dp] [expr {$Y_TOP - 0.5}] 1
pin dn      m3 [dict get $sgx dn] [expr {$Y_TOP - 0.5}] 2
foreach n $pins x $xm i {3 4 5 6 7 8} { pin $n m3 $x [expr {$Y_BOT + 0.5}] $i }
pin vbn_dac m3 $X_VBN [expr {$Y_TOP - 0.5}] 9
pin vdd     m2 [expr {$X_GR_R - 0.5}] $Y_VDD1 10
pin vss     m2 [expr {$X_GR_L + 1.0}] $Y_VSS1 11

end_cell
quit -noprompt
