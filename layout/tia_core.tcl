# tia_core layout

# ---- sizes: the schematic's (cells/tia_core.sch); a change is one edit here ----
# Mirror devices: total W, fingers, L. A mirror's two devices share the finger
# width and L, and sit in one common-centroid array.
set M1_W 120; set M1_NF 20
set M0_W 72;  set M0_NF 12;  set M10_L 0.3
set M2_W 120; set M2_NF 20
set M3_W 72;  set M3_NF 12;  set M23_L 0.2
set MC1_W 120; set MC1_NF 24; set MC1_L 0.15   ;# cascode of M1, nfet_01v8_lvt
set MC2_W 60; set MC2_NF 12; set MC2_L 0.15    ;# cascode of M2, nfet_01v8
set MRB_W 3;  set MRB_L 0.5          ;# MRB1, MRB1R (pfet) and MRB2, MRB2R (nfet)
set RS_W 2;   set RS_L 8.6
set RD_W 4;   set RD_L 63.9; set RD_SEG 2   ;# each RD as RD_SEG series bars
set CC_W 39;   set CC_L 39
set MSR1P_W 2; set MSR1N_W 0.42     ;# RB1's hold switch; MSR1P 2 um so that g1 catches up with g0
set NDUM 1                           ;# dummy finger pairs at each end of a mirror array

# ---- the shared drawing procedures (layout/lib.tcl); the cell's folder ----
source [file join [file dirname [file normalize [info script]]] lib.tcl]
begin_cell tia_core

# riser x positions (um)
set X_IRB1 -0.8
set X_IB1  7.7
set X_G1   8.5
set Y_CAP  12.4    ;# risers that feed a capacitor stop here, 1.6 um below the plates
# the device row reaches this far from y = 0 (widest finger, three gate bars)
set wfmax [tcl::mathfunc::max [expr {double($M1_W) / $M1_NF}] [expr {double($M2_W) / $M2_NF}] \
    [expr {double($MC1_W) / $MC1_NF}] [expr {double($MC2_W) / $MC2_NF}] $MRB_W]
set hrow [expr {$wfmax / 2.0 + 0.825 + 2 * 0.75 + 0.2}]
set Y_TAP [expr {min(-7.0, -$hrow - 1.5)}]   ;# substrate tap strip under the row
set Y_VSS [expr {$Y_TAP - 2.0}]             ;# vss rail (metal 2)

# MRB1 and its replica MRB1R: one two-finger pfet strip in its own n-well, whose
# tap ring is on ib1 (columns g1 | ib1 | irb1; both gates irb1)
set wf $MRB_W
set mrb1 [device mrb1 sky130_fd_pr__pfet_01v8 [list w $wf l $MRB_L nf 2 m 1 guard 1 viagl 100]]
set xm 1.65
place $mrb1 $xm 0
set dxm [expr {$MRB_L + 0.29}]
set ring_l [expr {$xm - 1.36}]   ;# the n-well tap ring's left side (generator geometry)
foreach c {0 1 2} n {g1 ib1 irb1} dy {-0.8 0 0.8} { via1v [expr {$xm + ($c - 1) * $dxm}] $dy }
rect m2 [expr {$xm - $dxm}] -1.05 $X_G1 -0.55        ;# g1
rect m2 $ring_l -0.25 $X_IB1 0.25                  ;# ib1, from the tap ring
via v1 $ring_l 0
rect m2 $X_IRB1 0.55 [expr {$xm + $dxm}] 1.05      ;# irb1
# an RB strip's two gates (both on its replica's bias net): each gate's pad
# above and below the fingers up on metal 1, across on metal 2 to the bias
# riser at xr; xc is the strip's centre, w its finger width
proc rb_gates {xc w xr} {
    global dxm
    set ypm [expr {$w / 2.0 + 0.825}]
    foreach k {0 1} side {-1 1} {
        set x [expr {$xc + ($k - 0.5) * $dxm}]
        rect m1 [expr {$x - 0.115}] [expr {$side * ($w / 2.0 + 0.25)}] [expr {$x + 0.115}] [expr {$side * $ypm}]
        via1v $x [expr {$side * $ypm}]
        rect m2 $xr [expr {$side * $ypm - 0.2}] [expr {$xc + 0.5}] [expr {$side * $ypm + 0.2}]
    }
    riser $xr [expr {-$ypm - 0.3}] [expr {$ypm + 0.3}] [expr {-$ypm}] 0.8 $ypm
}
rb_gates $xm $wf $X_IRB1

# Rs beside M1: a vertical bar, top end on in, bottom end on vss
set rs [device rs sky130_fd_pr__res_generic_po [list w $RS_W l $RS_L nx 1 m 1 guard 0]]
set xr 6.0
place $rs $xr 0
set yrs [expr {$RS_L / 2.0 + 1.1}]
# the metal-2 wire from Rs' top end to the in riser runs along the M1/M0
# row, at least 1.3 um above its outermost bars (hrow): at 0.5 um it took
# 1.3 fF more from the ib1 gate bar; a shorter Rs reaches it by a metal-1 lead
set yin [expr {max($yrs, $hrow + 1.3)}]

# M1/M0: one common-centroid row on the source net in; the M1 drain bar xm1
# at the row's middle height, as M2's drain bar x in the M2/M3 row
set p10 [cc_pattern M1 $M1_NF xm1 g1 M0 $M0_NF ib1 ib1 in $NDUM]
set wf10 [expr {double($M1_W) / $M1_NF}]
if {abs($wf10 - double($M0_W) / $M0_NF) > 1e-6} { error "M1 and M0 need one finger width" }
set row10 [mos_row m10 nfet_01v8 $p10 $M10_L $wf10 in 9.0 0 \
    {in -1.45 xm1 0 ib1 1.45} {in g1 ib1} {in g1 ib1} \
    [list ib1 [list $X_IB1 $X_IB1] g1 [list $X_G1 $X_G1]]]
set x10_end [lindex $row10 2]
# the risers right of the M1/M0 row, and the blocks after it, follow its length
set X_IN   [expr {$x10_end + 0.7}]
extend $row10 in $X_IN

# a cascode beside its mirror: one row on its source net src, whose bar
# continues the mirror's drain bar from xfrom at the row's middle height, its
# drain bar under it, and its gates taken down a riser 0.5 um past its right
# end (the gate net's port); returns {row right-end gate-riser-x}
proc cascode {cell model name nf w l drain gate src x xfrom} {
    set wf [expr {double($w) / $nf}]
    set row [mos_row $cell $model [plain_pattern $name $nf $drain $gate] $l $wf $src $x 0 \
        [list $drain -1.45 $src 0] [list $gate] [list $gate] [list $src [list $xfrom $xfrom]]]
    set xend [lindex $row 2]
    set xg [expr {$xend + 0.5}]
    set yg [expr {$wf / 2.0 + 0.825}]
    riser $xg [expr {-$yg - 0.3}] [expr {$yg + 0.3}] [expr {-$yg}] $yg
    rect m2 [expr {$xend - 0.3}] [expr {$yg - 0.2}] $xg [expr {$yg + 0.2}]
    rect m2 [expr {$xend - 0.3}] [expr {-$yg - 0.2}] $xg [expr {-$yg + 0.2}]
    return [list $row $xend $xg]
}

# Mc1 beside M1, past the in riser: its source bar xm1 continues the M1 drain
# bar at the same height (passing under the in riser), its drain bar dp under
# it; its gates on a line of their own, vcas1, taken by the vcas1 riser and
# port at its right end (Mc2 keeps vcas: no track joins the two any more)
set xc1 [expr {$X_IN + 1.3}]
lassign [cascode mc1 nfet_01v8_lvt Mc1 $MC1_NF $MC1_W $MC1_L dp vcas1 xm1 $xc1 $x10_end] rowc1 xc1_end X_VC1
set X_DP [expr {$xc1 + 0.5}]      ;# the dp riser, up to Mc1's drain bar at its left end

# the macro lands each south-edge pin's metal-4 feed on its riser: vcas1 and
# irb2 1 um apart
set X_IRB2 [expr {$X_VC1 + 1.0}]
set xm2    [expr {$X_IRB2 + 1.5}]
set X_G2   [expr {$xm2 + 1.9}]
set X_IB2  [expr {$X_G2 + 0.8}]
set x23    [expr {$X_IB2 + 1.0}]

# MRB2 and its replica MRB2R beside M3: columns g2 | ib2 | irb2, both gates irb2
set mrb2 [device mrb2 sky130_fd_pr__nfet_01v8 [list w $MRB_W l $MRB_L nf 2 m 1 guard 0]]
place $mrb2 $xm2 0
foreach c {0 1 2} dy {-0.8 0 0.8} { via1v [expr {$xm2 + ($c - 1) * $dxm}] $dy }
rect m2 [expr {$xm2 - $dxm}] -1.05 $X_G2 -0.55               ;# g2
rect m2 $xm2 -0.25 $X_IB2 0.25                                ;# ib2
rect m2 $X_IRB2 0.55 [expr {$xm2 + $dxm}] 1.05                ;# irb2
rb_gates $xm2 $MRB_W $X_IRB2

# M2/M3: one common-centroid row on the source net vss
set p23 [cc_pattern M2 $M2_NF x g2 M3 $M3_NF ib2 ib2 vss $NDUM]
set wf23 [expr {double($M2_W) / $M2_NF}]
if {abs($wf23 - double($M3_W) / $M3_NF) > 1e-6} { error "M2 and M3 need one finger width" }
set row23 [mos_row m23 nfet_01v8 $p23 $M23_L $wf23 vss $x23 0 \
    {vss -1.45 x 0 ib2 1.45} {g2 vss ib2} {g2 vss ib2} \
    [list g2 [list $X_G2 $X_G2] ib2 [list $X_IB2 $X_IB2]]]
set x23_end [lindex $row23 2]

# Mc2 beside M2: its source bar x continues the M2 drain bar at the same height
set X_VSS2 [expr {$x23_end + 0.5}]
set xc2 [expr {$x23_end + 1.6}]
lassign [cascode mc2 nfet_01v8 Mc2 $MC2_NF $MC2_W $MC2_L dn vcas x $xc2 $x23_end] rowc2 xc2_end X_VCAS
set X_DN [expr {$xc2 + 0.5}]

# ---- capacitors: Cc2 (left) and Cc1 (right), side by side above the row ----
# Generator geometry (cell origin at the plate centre, here turned by 180
# degrees): bottom plate (metal 3) +-(CC_W/2 + 0.93) x +-(CC_L/2 + 0.2); the
# generator brings it up to a metal-4 strip at its side, CC_W/2 + 0.67 left of
# the centre; the top plate (metal 4) runs from CC_W/2 - 0.925 left of the
# centre to CC_W/2 + 0.535 right of it. Every connection is made on metal 4:
# metal 3 keeps 1.34 um clear of a MIM.
set ycap [expr {14.0 + $CC_L / 2.0 + 0.2}]
set xcc1 [expr {$X_IN + $CC_W / 2.0 + 0.4}]   ;# Cc1's bottom-plate strip over the in riser
set xcc2 [expr {$xcc1 - $CC_W - 3.5}]   ;# MIM to the other bottom plate >= 1.34 um
set cap [device ccap sky130_fd_pr__cap_mim_m3_1 [list w $CC_W l $CC_L nx 1 ny 1]]
place $cap $xcc2 $ycap 180
place $cap $xcc1 $ycap 180
set ycb [expr {$ycap - $CC_L / 2.0 - 0.2}]     ;# bottom edge of the bottom plates
set xs1 [expr {$xcc1 - $CC_W / 2.0 - 0.67}]     ;# Cc1's bottom-plate strip (in)
set xs2 [expr {$xcc2 - $CC_W / 2.0 - 0.67}]     ;# Cc2's bottom-plate strip (vss)
set X_CAPB [expr {min($xs2, $X_IRB1 - 1.5)}]
if {$X_G1 < $xcc2 - $CC_W / 2.0 + 2.0} { error "the g1 riser misses Cc2's top plate: the M1/M0 row is too long for this floor plan" }
if {$X_G2 > $xcc1 + $CC_W / 2.0 - 1.0} { error "the g2 riser misses Cc1's top plate: Mc1 and MRB2 are too long for this floor plan" }

# ---- the nets between blocks ----
set yb10 [dict get [lindex $row10 0] in]
# in: the M1/M0 sources and dummy gates, Rs' top end, Cc1's bottom plate
set ys [bary $row10 in]
set ylo [lmin $ys]
riser $X_IN [expr {$ylo - 0.3}] $Y_CAP {*}$ys $yin
via v3 $X_IN [expr {$Y_CAP - 0.2}]
rect m4 [expr {$X_IN - 0.3}] [expr {$Y_CAP - 0.4}] [expr {$xs1 + 0.24}] [expr {$Y_CAP}]
rect m4 [expr {$xs1 - 0.24}] [expr {$Y_CAP - 0.4}] [expr {$xs1 + 0.24}] [expr {$ycb + 1.0}]
rect m2 $xr [expr {$yin - 0.25}] $X_IN [expr {$yin + 0.25}]
if {$yin > $yrs} { rect m1 [expr {$xr - 0.15}] $yrs [expr {$xr + 0.15}] $yin }
via v1 $xr $yin
# a gate net's riser from its bars up to the MIMs, and onto a top plate by metal 4
proc cap_feed {x ys} {
    global Y_CAP ycap
    riser $x [expr {[lmin $ys] - 0.3}] $Y_CAP {*}$ys -0.8
    via v3 $x [expr {$Y_CAP - 0.2}]
    rect m4 [expr {$x - 0.3}] [expr {$Y_CAP - 0.4}] [expr {$x + 0.3}] [expr {$ycap - 12.0}]
}
# g1: the M1 gates, MRB1's drain, Cc2's top plate
cap_feed $X_G1 [bary $row10 g1]
# ib1: the M0 drains and gates, MRB1's source and n-well
set ys [bary $row10 ib1]
riser $X_IB1 [expr {[lmin $ys] - 0.3}] [expr {[lmax $ys] + 0.3}] {*}$ys 0
# g2: Cc1's top plate straight down to the M2 gates, and MRB2's drain
cap_feed $X_G2 [bary $row23 g2]
# ib2: the M3 drains and gates, MRB2's source
set ys [bary $row23 ib2]
riser $X_IB2 [expr {[lmin $ys] - 0.3}] [expr {[lmax $ys] + 0.3}] {*}$ys 0
# vss: the M2/M3 sources and dummies down to the rail; Rs' bottom end; Cc2's bottom plate
set ys [bary $row23 vss]
riser $X_VSS2 [expr {$Y_VSS - 0.3}] [expr {[lmax $ys] + 0.3}] {*}$ys $Y_VSS
foreach y $ys { rect m2 [expr {$x23_end - 0.3}] [expr {$y - 0.2}] $X_VSS2 [expr {$y + 0.2}] }
via v1 $xr [expr {-$yrs}]
rect m2 $xr [expr {-$yrs}] [expr {$xr + 0.4}] $Y_VSS
set X_GR_L [expr {min(-10.0, $xcc2 - $CC_W / 2.0 - 2.5)}]
set X_GR_R [expr {max($xcc1 + $CC_W / 2.0 + 2.75, $X_VCAS + 2.0)}]
rect m2 $X_GR_L [expr {$Y_VSS - 0.3}] $X_GR_R [expr {$Y_VSS + 0.3}]
riser $X_CAPB $Y_VSS $Y_CAP $Y_VSS
via v3 $X_CAPB [expr {$Y_CAP - 0.2}]
rect m4 [expr {$X_CAPB - 0.3}] [expr {$Y_CAP - 0.4}] [expr {$xs2 + 0.24}] [expr {$Y_CAP}]
rect m4 [expr {$xs2 - 0.24}] [expr {$Y_CAP - 0.4}] [expr {$xs2 + 0.24}] [expr {$ycb + 1.0}]

# ---- RD1 / RD2: RD_SEG series bars each, interdigitated, a dummy bar at each end ----
# Rows from the top: dummy, then A B B A (RD_SEG 2) or A B A B ... , dummy.
# RD1 runs dp -> vdd, RD2 dn -> vdd; the bars join at alternate ends.
set segl [expr {double($RD_L) / $RD_SEG}]
set rd [device rd sky130_fd_pr__res_generic_po [list w $RD_W l $segl nx 1 m 1 guard 0]]
set hl [expr {$segl / 2.0 + 2.15}]      ;# half length of a bar with its heads
set xe [expr {$segl / 2.0 + 1.1}]       ;# end contact's centre from the bar's centre
set xrd [expr {$X_DP + $xe}]            ;# RD1's dp end under the dp riser
if {$xrd + $xe > $X_DN - 1.0} { error "RD2's dn end runs past the dn riser: Mc1 to Mc2 is too short for RD" }
set pitch [expr {$RD_W + 1.0}]
set order {}
for {set i 0} {$i < $RD_SEG} {incr i} {
    if {$i % 2 == 0} { lappend order A B } else { lappend order B A }
}
# a dummy bar is plain poly tied to its nearest rail at its middle (polytie):
# a floating dummy would be a net of its own, coupled to the dp and dn bars beside it
set y [expr {$Y_VSS - 4.0}]
rect poly [expr {$xrd - $hl}] [expr {$y - $RD_W / 2.0}] [expr {$xrd + $hl}] [expr {$y + $RD_W / 2.0}]
polytie $xrd [expr {$y + $RD_W / 2.0 - 0.4}] $Y_VSS   ;# the top dummy to vss
set ya {}; set yb {}
foreach u $order {
    set y [expr {$y - $pitch}]
    place $rd $xrd $y 90
    if {$u eq "A"} { lappend ya $y } else { lappend yb $y }
}
set y [expr {$y - $pitch}]
rect poly [expr {$xrd - $hl}] [expr {$y - $RD_W / 2.0}] [expr {$xrd + $hl}] [expr {$y + $RD_W / 2.0}]
set Y_VDD [expr {$y - $RD_W / 2.0 - 2.0}]   ;# vdd rail (metal 2), under the last dummy bar
polytie $xrd [expr {$y - $RD_W / 2.0 + 0.4}] $Y_VDD   ;# the bottom dummy to vdd
set XL [expr {$xrd - $xe}]
set XR [expr {$xrd + $xe}]
# a string of bars: the first bar's `first` end is the terminal, joins alternate
# ends; joins on the right use metal 2 (they pass over the other string's ends)
proc rd_string {ys first XL XR term_net} {
    set side $first
    set ends {}
    for {set i 0} {$i < [llength $ys]} {incr i} {
        set y [lindex $ys $i]
        if {$i == 0} { lappend ends [list [expr {$side eq "L" ? $XL : $XR}] $y] }
        set other [expr {$side eq "L" ? "R" : "L"}]
        if {$i + 1 < [llength $ys]} {
            set y2 [lindex $ys [expr {$i + 1}]]
            set xj [expr {$other eq "L" ? $XL : $XR}]
            via v1 $xj $y; via v1 $xj $y2
            rect m2 [expr {$xj - 0.2}] $y [expr {$xj + 0.2}] $y2
        } else {
            lappend ends [list [expr {$other eq "L" ? $XL : $XR}] $y]
        }
        set side $other
    }
    return $ends
}
set ea [rd_string $ya L $XL $XR dp]
set eb [rd_string $yb R $XL $XR dn]
# RD1: dp at the top-left end, up the dp riser into the Mc1 drain bar
lassign [lindex $ea 0] x y
via v1 $x $y; via v2 $x $y
set ydp [bary $rowc1 dp]
rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ydp
rect m3 [expr {$x - 0.2}] [expr {$ydp - 0.2}] [expr {$x + 0.2}] [expr {$ydp + 0.2}]
via v2 $x $ydp
# RD2: dn at the right end of its first bar, by metal 1 to the dn riser under Mc2
lassign [lindex $eb 0] x y
rect m1 [expr {$x - 0.3}] [expr {$y - 0.2}] $X_DN [expr {$y + 0.2}]
via v1 $X_DN $y; via v2 $X_DN $y
set ydn [bary $rowc2 dn]
riser $X_DN $y $ydn $ydn
# vdd: the other ends, down to the vdd rail; an end on the right steps out on
# metal 1 first, clear of the joins' metal 2 at the bars' ends
set vx {}
foreach e [list [lindex $ea 1] [lindex $eb 1]] {
    lassign $e x y
    if {$x > $xrd} {
        rect m1 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 1.5}] [expr {$y + 0.2}]
        set x [expr {$x + 1.5}]
    }
    via v1 $x $y
    rect m2 [expr {$x - 0.2}] $Y_VDD [expr {$x + 0.2}] $y
    lappend vx $x
}
rect m2 [expr {[lmin $vx] - 0.2}] [expr {$Y_VDD - 0.3}] [expr {[lmax $vx] + 0.2}] [expr {$Y_VDD + 0.3}]
set Y_BOT [expr {$Y_VDD - 1.5}]

# ---- substrate taps: one strip under the device row (every n-diffusion within
# 15 um of a tap), and one guard ring around everything, both on vss ----
set x1 [expr {$X_GR_L + 1.0}]; set x2 [expr {$X_GR_R - 1.0}]
# the strip stops short of Rs' poly on either side
tap_strip $x1 [expr {$xr - $RS_W / 2.0 - 0.7}] $Y_TAP
tap_strip [expr {$xr + $RS_W / 2.0 + 0.7}] $x2 $Y_TAP
foreach x [list [expr {$x1 + 1.0}] [expr {($X_IN + $X_IRB2) / 2.0}] $X_VSS2 [expr {$x2 - 1.0}]] {
    via mcon $x $Y_TAP
    rect m1 [expr {$x - 0.15}] $Y_TAP [expr {$x + 0.15}] $Y_VSS
    via v1 $x $Y_VSS
}
set Y_TOP [expr {$ycap + $CC_L / 2.0 + 1.5}]
guard_ring $X_GR_L $Y_BOT $X_GR_R $Y_TOP
foreach x [list $X_GR_L $X_GR_R] {
    via mcon $x $Y_VSS
    via v1 $x $Y_VSS
}

# ---- the hold switches: MSR1P and MSR1N across RB1 (g0 = ib1 to g1), left of
# MRB1; MSR2 across RB2 (g3 = ib2 to g2), above the M2/M3 row ----
# draw a one-finger switch at xc yc: its left column joins net a by a metal-2
# line at yc + 1.3 (or yc - 1.3, ydir -1), its right column net b at yc, its
# gate (pad on side gside) a metal-2 pad at yc + gside (wf/2 + 1.0); the lines
# run right to x (risers), each given as {net x}
proc holdsw {name model wf xc yc gside ax bx} {
    set cell [device $name sky130_fd_pr__$model [list w $wf l 0.15 nf 1 m 1 guard 0]]
    place $cell $xc $yc
    # columns out sideways on metal 1
    rect m1 [expr {$xc - 1.05}] [expr {$yc - 0.15}] [expr {$xc - 0.105}] [expr {$yc + 0.15}]
    rect m1 [expr {$xc + 0.105}] [expr {$yc - 0.15}] [expr {$xc + 1.05}] [expr {$yc + 0.15}]
    via1v [expr {$xc - 0.9}] $yc
    via1v [expr {$xc + 0.9}] $yc
    # left column: up (or down) to its line, then right to its riser
    set ya [expr {$yc - $gside * 1.3}]
    rect m2 [expr {$xc - 1.08}] [expr {min($yc, $ya) - 0.2}] [expr {$xc - 0.72}] [expr {max($yc, $ya) + 0.2}]
    rect m2 [expr {$xc - 1.08}] [expr {$ya - 0.2}] [lindex $ax 1] [expr {$ya + 0.2}]
    via v2 [lindex $ax 1] $ya
    # right column: straight to its riser
    rect m2 [expr {$xc + 0.72}] [expr {$yc - 0.2}] [lindex $bx 1] [expr {$yc + 0.2}]
    via v2 [lindex $bx 1] $yc
    # gate: a metal-1 stub from its pad to a via
    set yp [expr {$yc + $gside * ($wf / 2.0 + 0.275)}]
    set yg [expr {$yc + $gside * ($wf / 2.0 + 1.0)}]
    rect m1 [expr {$xc - 0.145}] [expr {min($yp, $yg)}] [expr {$xc + 0.145}] [expr {max($yp, $yg)}]
    via1v $xc $yg
    # grow the unused pad on the other side to metal 1's least area
    set yu1 [expr {$yc - $gside * ($wf / 2.0 + 0.16)}]
    set yu2 [expr {$yc - $gside * ($wf / 2.0 + 0.56)}]
    rect m1 [expr {$xc - 0.145}] $yu1 [expr {$xc + 0.145}] $yu2
    return $yg
}
set X_RG1 -1.7; set X_RIB1 -2.5; set X_HOLD -3.3; set X_HOLDB -4.1
set xsw -6.5
# extend the g1 and ib1 lines of MRB1 to the switches' risers
rect m2 $X_RG1 -1.05 [expr {$xm - $dxm}] -0.55
via v2 $X_RG1 -0.8
rect m2 $X_RIB1 -0.25 $ring_l 0.25
via v2 $X_RIB1 0
# MSR1P in an n-well joined to MRB1's (on ib1), gate hold_b
set yg [holdsw msr1p pfet_01v8 $MSR1P_W $xsw 4.0 -1 [list g1 $X_RG1] [list ib1 $X_RIB1]]
rect nwell [expr {$xsw - 0.75}] 2.0 [expr {$ring_l + 0.6}] 4.65
rect m2 [expr {$xsw - 0.18}] [expr {$yg - 0.2}] $X_HOLDB [expr {$yg + 0.2}]
via v2 $X_HOLDB $yg
# the hold_b pin stays at 3.3 um whatever MSR1P's width: the macro runs
# hold_b's feed east at the pin's height, clear of hold's track at 2.4 um
set Y_HOLDB 3.3
riser $X_HOLDB [expr {$yg - 0.3}] [expr {max($yg + 1.0, $Y_HOLDB + 0.5)}]
# MSR1N, gate hold
set yg [holdsw msr1n nfet_01v8 $MSR1N_W $xsw -3.5 -1 [list g1 $X_RG1] [list ib1 $X_RIB1]]
rect m2 [expr {$xsw - 0.18}] [expr {$yg - 0.2}] $X_HOLD [expr {$yg + 0.2}]
via v2 $X_HOLD $yg
riser $X_RG1 -2.5 5.5
riser $X_RIB1 -3.8 4.2
# MSR2 (lvt) above the M2/M3 row, gate hold on the metal-2 line at its top;
# its left column on ib2 (the riser carried up), its right column on g2
set xs2w [expr {$X_IB2 + 2.0}]
set ys2w 7.0
rect m3 [expr {$X_IB2 - 0.2}] 0 [expr {$X_IB2 + 0.2}] [expr {$ys2w + 0.2}]
set cell [device msr2 sky130_fd_pr__nfet_01v8_lvt [list w 1 l 0.15 nf 1 m 1 guard 0]]
place $cell $xs2w $ys2w
rect m1 [expr {$xs2w - 1.05}] [expr {$ys2w - 0.15}] [expr {$xs2w - 0.105}] [expr {$ys2w + 0.15}]
rect m1 [expr {$xs2w + 0.105}] [expr {$ys2w - 0.15}] [expr {$xs2w + 1.05}] [expr {$ys2w + 0.15}]
via1v [expr {$xs2w - 0.9}] $ys2w
via1v [expr {$xs2w + 0.9}] $ys2w
rect m2 $X_IB2 [expr {$ys2w - 0.2}] [expr {$xs2w - 0.72}] [expr {$ys2w + 0.2}]
via v2 $X_IB2 $ys2w
rect m2 [expr {$xs2w + 0.72}] 5.8 [expr {$xs2w + 1.08}] [expr {$ys2w + 0.2}]
rect m2 $X_G2 5.8 [expr {$xs2w + 1.08}] 6.2
via v2 $X_G2 6.0
set yhold [expr {$ys2w + 1.5}]
rect m1 [expr {$xs2w - 0.145}] [expr {$ys2w - 1.06}] [expr {$xs2w + 0.145}] [expr {$ys2w - 0.66}]
rect m1 [expr {$xs2w - 0.145}] [expr {$ys2w + 0.775}] [expr {$xs2w + 0.145}] $yhold
via1v $xs2w $yhold
rect m2 $X_HOLD [expr {$yhold - 0.2}] [expr {$xs2w + 0.18}] [expr {$yhold + 0.2}]
riser $X_HOLD -5.0 [expr {$yhold + 0.3}] $yhold

# ---- labels: the ports in the schematic's order, and the inner nets probed by the benches ----
set ymid [expr {($Y_CAP + 6.0) / 2.0}]
pin in    m2 [expr {$X_IN - 3.0}] $yin 1
pin dp    m3 $X_DP [expr {$Y_VSS - 2.0}] 2
pin dn    m3 $X_DN [expr {$Y_VSS - 2.0}] 3
pin ib1   m3 $X_IB1 0 4
pin ib2   m3 $X_IB2 0 5
pin irb1  m3 $X_IRB1 0 6
pin irb2  m3 $X_IRB2 0 7
pin vcas  m3 $X_VCAS 0 8
pin vcas1 m3 $X_VC1 0 9
pin hold  m3 $X_HOLD 0 10
pin hold_b m3 $X_HOLDB $Y_HOLDB 11
pin vdd   m2 [expr {$xrd}] $Y_VDD 12
pin vss   m2 [expr {$X_GR_L + 2.0}] $Y_VSS 13
pin g1    m3 $X_G1 $ymid
pin g2    m3 $X_G2 $ymid
pin x     m2 [expr {$x23_end + 0.8}] 0
pin xm1   m2 [expr {$X_IN + 0.65}] 0

end_cell
quit -noprompt
