# bias_tree layout

# ---- sizes: the schematic's (cells/bias_tree.sch) ----
# small devices: {name model W L nf drain gate source}, W the total width
# the matched NMOS group: MNp beside MN0, MN1u next, each under its lvt
# cascode on iref, the cascode beside its own device
set ROW_N0 {
    {MNpc   nfet_01v8_lvt 32  1    8 vpc     iref    xnp}
    {MNp    nfet_01v8     32  1    16 xnp    iref    vss}
    {MN0    nfet_01v8     32  1    16 xn0    iref    vss}
    {MN0c   nfet_01v8_lvt 32  1    8 iref    iref    xn0}
    {MN1u   nfet_01v8     2   1    1 xn1u    iref    vss}
    {MN1uc  nfet_01v8_lvt 2   1    1 vp1u    iref    xn1u}
}
set ROW_N1 {
    {MSiref nfet_01v8     2   0.15 1 iref    pd      vss}
    {MIpdN  nfet_01v8     0.5 0.15 1 pd_b    pd      vss}
    {MSib1  nfet_01v8     1   0.15 1 ib1     pd      vss}
    {MSib2  nfet_01v8     1   0.15 1 ib2     pd      vss}
    {MSvcas nfet_01v8     0.42 0.15 1 vcas   pd      vss}
    {MSbuf  nfet_01v8     0.42 0.15 1 vbn_buf pd     vss}
    {MSdac  nfet_01v8     0.42 0.15 1 vbn_dac pd     vss}
    {MSnsub nfet_01v8     0.42 0.15 1 nsub   pd      vss}
    {MSga   nfet_01v8     0.42 0.15 1 ga     pd      vss}
    {MNhr   nfet_01v8     0.42 0.15 1 tdel   pd      vss}
    {MNh1   nfet_01v8     0.42 1    1 hold1  tdel    vss}
    {MNh2   nfet_01v8     0.5 0.15 1 hold_b  hold1   vss}
    {MNh3   nfet_01v8     0.5 0.15 1 hold    hold_b  vss}
    {MSRf   nfet_01v8_lvt 1   0.15 1 vbpf    hold    vbp}
    {MNv1   nfet_01v8     16  0.5  4 vmid    vmid    vss}
    {MNv2   nfet_01v8     16  0.5  4 vcas    vcas    vmid}
    {MNb    nfet_01v8     8   0.5  4 vbn_buf vbn_buf vss}
    {MNd    nfet_01v8     4   1    1 vbn_dac vbn_dac vss}
    {MN1d   nfet_01v8     16  2    8 nsub    nsub    vss}
    {MNrb1  nfet_01v8     1   16   1 irb1    nsub    vss}
    {MNa    nfet_01v8     4   1    1 ga      vr      vss}
    {MNf    nfet_01v8_lvt 8   0.5  2 pdd     ga      vr}
    {MNd2   nfet_01v8_lvt 16  0.5  4 vd2     vd2     ib2}
}
# MCf (24/16, nf 6) as two cells of three fingers
set ROW_P1 {
    {MIpdP   pfet_01v8 1    0.15 1 pd_b   pd     vdd}
    {MPSvbp  pfet_01v8 1    0.15 1 vbp    pd_b   vdd}
    {MPSvp1u pfet_01v8 0.42 0.15 1 vp1u   pd_b   vdd}
    {MPSpdd  pfet_01v8 0.42 0.15 1 pdd    pd_b   vdd}
    {MPh1    pfet_01v8 0.42 1    1 hold1  tdel   vdd}
    {MPh2    pfet_01v8 1    0.15 1 hold_b hold1  vdd}
    {MPh3    pfet_01v8 1    0.15 1 hold   hold_b vdd}
    {MCf     pfet_01v8 12   16   3 vdd    vbpf   vdd}
    {MCf     pfet_01v8 12   16   3 vdd    vbpf   vdd}
}
set ROW_P2 {
    {MPh    pfet_01v8     2  2 1  tdel    vp1u vdd}
    {MP1u   pfet_01v8     24 2 12 vp1u    vp1u vdd}
    {MPdd   pfet_01v8_lvt 32 4 8  pdd     pdd  vdd}
    {MPm    pfet_01v8_lvt 32 4 8  vbn_dac pdd  vdd}
}
# MPv1 | MPv | MPv2: the three 10 uA sources side by side, MPv1 and MPv2
# (ib1's and ib2's shares) either side of MPv, alike in their surroundings
set ROW_P3 {
    {MP1m  pfet_01v8 24 2   12 nsub    vp1u vdd}
    {MPrb2 pfet_01v8 1  16  1  irb2    vp1u vdd}
    {MPr   pfet_01v8 32 0.5 8  xr      vbp  vdd}
    {MPcr  pfet_01v8 32 0.5 8  vbp     vpc  xr}
    {MPd   pfet_01v8 16 0.5 4  xd      vbp  vdd}
    {MPcd  pfet_01v8 16 0.5 4  ga      vpc  xd}
    {MPv1  pfet_01v8 16 0.5 4  vcas1   vbp  vdd}
    {MPv   pfet_01v8 16 0.5 4  vcas    vbp  vdd}
    {MPv2  pfet_01v8 16 0.5 4  vd2     vbp  vdd}
    {MPb   pfet_01v8 64 0.5 16 xb      vbp  vdd}
    {MPcb  pfet_01v8 64 0.5 16 vbn_buf vpc  xb}
}
# the feeds: MP1, MP2 (W 576 L 0.5 nf 144 each) in ARR_ROWS rows; MPc1, MPc2 (W 192 L 0.25 nf 48)
set MP_NF 144; set MP_WF 4; set MP_L 0.5; set ARR_ROWS 4; set NDUM 1
set MPC_NF 48; set MPC_WF 4; set MPC_L 0.25
# poly resistors: {name W bars bar-length end-a end-b}, L = bars x bar-length
set RES {
    {Rdac 1   28 50 vss  vr}
    {Rf   0.5 20 50 vbpf vbp}
    {Rcb  0.5 2  32.5 vpc vbp}
}
# Rls east of the PMOS rows' n-well, both ends down into channel 1, where ib1
# and vcas1 run (in the block above it would cost two tracks in the top channel);
# 6 bars of 34 end under the top channel, where the block's resistor ends come down
set RES_E {
    {Rls  0.5 6  34   vcas1 ib1}
}
# MIMs: {name side top-plate bottom-plate}
set CAPS {
    {Ch  17 tdel vss}
    {Cc  16 vcas vss}
    {Cga 8  ga   vss}
}
set CVPC_W 31      ;# Cvpc, vpc (top plate) to vdd, over the MP1/MP2 array
set CV1_W 20       ;# Cv1, vcas1 (top plate) to vss, east of the NMOS rows (its top over MCf's end)

# ---- the shared drawing procedures (layout/lib.tcl); the cell's folder ----
source [file join [file dirname [file normalize [info script]]] lib.tcl]
begin_cell bias_tree

set TP 0.6          ;# channel track pitch (metal 2, 0.3 wide)
set RP 0.9          ;# riser pitch (metal 3, 0.4 wide)
set GAP 0.9         ;# diffusion to diffusion between devices in a row
set X0 0.0          ;# the rows start here

# read a saved cell: its columns' x and the bottom of their contacts, its
# diffusion's extent, its gate contacts {x y} and a MIM's plate contacts
# {layer x1 y1 x2 y2} (top plate: mimcapcontact; bottom plate: via3), in um
proc dinfo {cell} {
    set cx {}; set cy1 1e9; set d {1e9 1e9 -1e9 -1e9}; set pads {}; set m4 {}
    foreach r [mag_rects $cell] {
        lassign $r layer a b c e
        if {$layer in {ndiffc pdiffc}} {
            lappend cx [expr {($a + $c) / 2.0}]; set cy1 [expr {min($cy1, $b)}]
        }
        if {$layer in {ndiff pdiff ndiffc pdiffc}} {
            lassign $d p q r2 s2
            set d [list [expr {min($p,$a)}] [expr {min($q,$b)}] [expr {max($r2,$c)}] [expr {max($s2,$e)}]]
        }
        if {$layer eq "polycont"} { lappend pads [list [expr {($a + $c) / 2.0}] [expr {($b + $e) / 2.0}]] }
        if {$layer in {mimcapcontact via3}} { lappend m4 [list $layer $a $b $c $e] }
    }
    return [list [uniq_x $cx] $cy1 $d $pads $m4]
}

# ---- rows of small devices: cells, x places and terminals (y from the row's base) ----
# a row item: {cell x oy}; a terminal: {net x y} (down: a column; up: a gate contact)
proc build_row {devs x0} {
    global GAP
    set items {}; set down {}; set up {}; set x $x0; set htop 0; set prevlvt 0
    foreach dv $devs {
        lassign $dv name model W L nf dn gn sn
        set wf [expr {double($W) / $nf}]
        set cell [device [string map {. p} ${model}_${wf}_${L}_$nf] sky130_fd_pr__$model \
            [list w $wf l $L nf $nf m 1 guard 0 topc 1 botc 0]]
        lassign [dinfo $cell] cols cy1 d pads
        lassign $d dx1 dy1 dx2 dy2
        set lvt [string match *lvt $model]
        if {$x > $x0} { set x [expr {$x + (($lvt || $prevlvt) ? 0.4 : 0)}] }
        set ox [expr {$x - $dx1}]
        lappend items [list $cell $ox [expr {-$dy1}]]
        set i 0
        foreach c $cols {
            lappend down [list [expr {$i % 2 ? $dn : $sn}] [expr {$ox + $c}] [expr {$cy1 - $dy1 + 0.1}]]
            incr i
        }
        if {[llength $cols] != $nf + 1} { error "$name: [llength $cols] columns for $nf fingers" }
        set np 0
        foreach p $pads {
            lassign $p px py
            if {$py < $dy2} { error "$name: a gate contact below the diffusion" }
            lappend up [list $gn [expr {$ox + $px}] [expr {$py - $dy1}]]
            set htop [expr {max($htop, $py - $dy1)}]
            incr np
        }
        if {$np != $nf} { error "$name: $np gate contacts for $nf fingers" }
        set x [expr {$ox + $dx2 + $GAP}]
        set prevlvt $lvt
    }
    return [list $items $down $up [expr {$x - $GAP}] $htop]
}
set rows {}
foreach r [list $ROW_N0 $ROW_N1 $ROW_P1 $ROW_P2 $ROW_P3] { lappend rows [build_row $r [expr {$X0 + 1.5}]] }
set NR [llength $rows]   ;# the rows, bottom up
set NP 2                 ;# the first PMOS row: the rows under it are NMOS, each on a p-tap strip
set XR_END [lmax [lmap r $rows {lindex $r 3}]]

# list the nets of a terminal list in order of first appearance
proc nets_of {terms} { set n {}; foreach t $terms { if {[lindex $t 0] ni $n} { lappend n [lindex $t 0] } }; return $n }

# ---- poly resistors: a RES row's bar cell and its bars' x from x (the first bar) ----
proc res_bars {r x} {
    lassign $r name w nb bl
    set cell [device [string map {. p} res_${w}_$bl] sky130_fd_pr__res_generic_po [list w $w l $bl nx 1 m 1 guard 0]]
    # space the bars as the generator's nx does: the bar's width plus the poly spacing
    set pitch [expr {$w + 0.21}]
    set xs {}
    for {set i 0} {$i < $nb} {incr i} { lappend xs [expr {$x + $i * $pitch}] }
    return [list $cell $xs $bl [expr {[lindex $xs end] + $pitch}]]
}
# place the bars, their bodies' bottom at yb; join bar i to bar i+1 at the top
# for even i, at the bottom for odd i (both ends at the bottom)
proc res_draw {cell xs bl yb} {
    set yc [expr {$yb + $bl / 2.0}]
    foreach x $xs { place $cell $x $yc 0 }
    for {set i 0} {$i + 1 < [llength $xs]} {incr i} {
        set ye [expr {$i % 2 ? $yb - 1.3 : $yb + $bl + 1.3}]
        rect m1 [expr {[lindex $xs $i] - 0.2}] [expr {$ye - 0.2}] [expr {[lindex $xs $i+1] + 0.2}] [expr {$ye + 0.2}]
    }
}

# ---- the resistor block (top right): bar cells, joins, and the end terminals ----
set X_RES [expr {$X0 + 72.0}]
set resitems {}; set resdown {}; set x $X_RES; set RH 0
foreach r $RES {
    lassign [res_bars $r $x] cell xs bl xn
    lappend resitems [list $cell $xs $bl]
    lappend resdown [list [lindex $r 4] [lindex $xs 0] 0] [list [lindex $r 5] [lindex $xs end] 0]
    set RH [expr {max($RH, $bl + 4.3)}]
    set x [expr {$xn + 1.0}]
}
set X_RES_END $x

# ---- the east resistors (Rls): 1.5 um clear of the PMOS rows' n-well; their
# ends are row 1's terminals (y from row 1's base), the bodies RLS_DY over it ----
set RLS_DY 2.5
set resitems_e {}; set resdown_e {}; set x [expr {$XR_END + 1.0 + 1.5}]
foreach r $RES_E {
    lassign [res_bars $r $x] cell xs bl xn
    lappend resitems_e [list $cell $xs $bl]
    foreach n [lrange $r 4 5] xe [list [lindex $xs 0] [lindex $xs end]] { lappend resdown_e [list $n $xe [expr {$RLS_DY - 1.0}]] }
    set x [expr {$xn + 1.0}]
}
set X_RES_E_END $x

# ---- channel heights and the rows' y, bottom up ----
# channel k: gates of row k-1 (lower half), columns of row k (upper half)
set chans {}
set ups {{}}; set downs {}
foreach r $rows { lappend downs [lindex $r 1]; lappend ups [lindex $r 2] }
lset downs 1 [concat [lindex $downs 1] $resdown_e]
lappend downs $resdown
# tracks that two nets share, their spans far apart (checked before the tracks
# are drawn): {channel net net-that-takes-its-y}, both in one half of the channel;
# they keep the channels as high as before vcas1's branch
set SHARE {
    {1 hold1 vd2}
    {1 tdel  vr}
    {2 vmid  vd2}
    {4 nsub  vcas1}
    {4 xr    vd2}
}
# set one half's tracks from yt up: a net that takes another's y gets no track of its own
proc half_tracks {k nets yt} {
    global SHARE TP
    set tr {}; set takes {}
    foreach s $SHARE { lassign $s c a b; if {$c == $k && $b in $nets} { dict set takes $b $a } }
    foreach n $nets { if {![dict exists $takes $n]} { lappend tr [list $n $yt]; set yt [expr {$yt + $TP}] } }
    dict for {b a} $takes {
        set i [lsearch -index 0 $tr $a]
        if {$i < 0} { error "channel $k: $b shares the track of $a, which is not in its half" }
        lappend tr [list $b [lindex $tr $i 1]]
    }
    return [list $tr $yt]
}
set Y_CH0 3.0
set y $Y_CH0
set bases {}
for {set k 0} {$k <= $NR} {incr k} {
    set lo [nets_of [lindex $ups $k]]
    set hi [nets_of [lindex $downs $k]]
    if {$k == 0} { set hi [concat [lsearch -all -inline -not -exact $hi vss] vss] }
    # vcas1's track right over vcas's: their west pins side by side
    if {"vcas1" in $hi && "vcas" in $hi} {
        set hi [lsearch -all -inline -not -exact $hi vcas1]
        set hi [linsert $hi [expr {[lsearch $hi vcas] + 1}] vcas1]
    }
    lassign [half_tracks $k $lo [expr {$y + 0.4}]] tr yt
    if {[llength $lo]} { set yt [expr {$yt + 0.3}] }
    lassign [half_tracks $k $hi $yt] trh yt
    lappend chans [concat $tr $trh]
    # leave room for the row's tap strip, then set its diffusion's base
    set base [expr {$yt + 1.1}]
    lappend bases $base
    if {$k < $NR} { set y [expr {$base + [lindex $rows $k 4] + 0.5}] }
}
set Y_TOPBLK [lindex $bases $NR]     ;# the resistor ends' heads, and the top blocks' floor

# ---- place the rows and their tap strips ----
set i 0
foreach r $rows base [lrange $bases 0 end-1] {
    foreach it [lindex $r 0] { lassign $it cell ox oy; place $cell $ox [expr {$base + $oy}] }
    set yt [expr {$base - 0.6}]
    set xe [expr {[lindex $r 3] + 0.5}]
    if {$i < $NP} {
        tap_strip [expr {$X0 - 0.2}] $xe $yt
    } else {
        rect li [expr {$X0 - 0.2}] [expr {$yt - 0.085}] $xe [expr {$yt + 0.085}]
        rect nsd [expr {$X0 - 0.2}] [expr {$yt - 0.085}] $xe [expr {$yt + 0.085}]
        rect nsc [expr {$X0 + 0.1}] [expr {$yt - 0.085}] [expr {$xe - 0.3}] [expr {$yt + 0.085}]
    }
    via mcon [expr {$X0 + 0.4}] $yt
    lset downs $i end+1 [list [expr {$i < $NP ? "vss" : "vdd"}] [expr {$X0 + 0.4}] [expr {$yt - $base}]]
    incr i
}
# cover the PMOS rows with one n-well
set Y_NW1 [expr {[lindex $bases $NP] - 1.1}]
set Y_NW2 [expr {[lindex $bases end-1] + [lindex $rows end 4] + 0.5}]
rect nwell [expr {$X0 - 0.8}] $Y_NW1 [expr {$XR_END + 1.0}] $Y_NW2

# ---- the resistors ----
set RB [expr {$Y_TOPBLK + 2.5}]     ;# bottom of the bars' bodies
foreach it $resitems { lassign $it cell xs bl; res_draw $cell $xs $bl $RB }
foreach it $resitems_e {
    lassign $it cell xs bl
    set yb [expr {[lindex $bases 1] + $RLS_DY}]
    if {$yb + $bl + 2.15 > [lindex $chans $NR 0 1] - 0.5} { error "the east resistors reach the top channel" }
    res_draw $cell $xs $bl $yb
}
# take the resistor ends from their heads down into the top channel
set tmp {}
foreach t $resdown { lassign $t n x y; lappend tmp [list $n $x [expr {$RB - 1.0 - $Y_TOPBLK}]] }
lset downs $NR $tmp

# ---- an n-tap ring on the box x1 y1 x2 y2 (for an n-well of its own) ----
proc guard_ring_n {x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    sky130::guard_ring_draw nsc nsd
}

# ---- the tracks: a net's track in a channel spans its terminals, risers and pins ----
# grow a track's span as terminals, risers and pins are added; draw it at the end
set span {}
proc track_y {k net} {
    global chans
    foreach t [lindex $chans $k] { if {[lindex $t 0] eq $net} { return [lindex $t 1] } }
    return ""
}
proc grow {k net x} {
    global span
    if {[dict exists $span $k,$net]} {
        lassign [dict get $span $k,$net] a b
        dict set span $k,$net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else { dict set span $k,$net [list $x $x] }
}
# join the terminals to their tracks: down ones from row k (and the resistors, k = NR) into channel k,
# up ones from row k into channel k+1
for {set k 0} {$k <= $NR} {incr k} {
    set base [lindex $bases $k]
    foreach t [lindex $downs $k] {
        lassign $t n x y
        set yt [track_y $k $n]
        rect m1 [expr {$x - 0.115}] $yt [expr {$x + 0.115}] [expr {$base + $y}]
        via1v $x $yt
        grow $k $n $x
    }
    if {$k < $NR} {
        foreach t [lindex $ups $k+1] {
            lassign $t n x y
            set yt [track_y [expr {$k + 1}] $n]
            rect m1 [expr {$x - 0.115}] [expr {$base + $y}] [expr {$x + 0.115}] $yt
            via1v $x $yt
            grow [expr {$k + 1}] $n $x
        }
    }
}

# ---- metal-3 risers: used places {x y1 y2}, blocks {x1 y1 x2 y2} (a MIM's
# bottom plate, which keeps other metal 3 1.2 um away: capm.2b); a free x near
# the wanted one ----
set used {}; set blocks {}
proc free_x {want y1 y2} {
    global used blocks RP X0 XR_END
    for {set d 0} {$d < 200} {incr d} {
        foreach x [list [expr {$want + $d * $RP}] [expr {$want - $d * $RP}]] {
            set x [g $x]
            if {$x < $X0 || $x > $XR_END} continue
            set ok 1
            foreach u $used {
                lassign $u ux uy1 uy2
                if {abs($x - $ux) < $RP - 0.01 && $y1 < $uy2 + 0.6 && $y2 > $uy1 - 0.6} { set ok 0; break }
            }
            foreach b $blocks {
                lassign $b bx1 by1 bx2 by2
                if {$x > $bx1 - 1.45 && $x < $bx2 + 1.45 && $y1 < $by2 + 1.25 && $y2 > $by1 - 1.25} { set ok 0; break }
            }
            if {$ok} { return $x }
        }
    }
    error "no free riser place near $want"
}
# list the tracks of a net: {k y}
proc tracks_of {net} {
    global chans NR
    set r {}
    for {set k 0} {$k <= $NR} {incr k} {
        set y [track_y $k $net]
        if {$y ne ""} { lappend r [list $k $y] }
    }
    return $r
}
# ---- the MP1/MP2 array (top left) ----
set XA0 [expr {$X0 + 6.0}]           ;# the array's first column
set RPITCH 9.2                       ;# row to row
set YA0 [expr {$Y_TOPBLK + 4.5}]     ;# the lowest row's centre
set nrow [expr {$MP_NF / $ARR_ROWS}]
set pat [cc_pattern MP1 $nrow x1 vbpf MP2 $nrow x2 vbpf vdd $NDUM]
# measure a strip's length, its first column to its last (mos_row's generator cell)
proc strip_len {model L wf nf} {
    set cell [device ${model}_[string map {. p} $L]_[string map {. p} $wf]_$nf \
        sky130_fd_pr__$model [list w $wf l $L nf $nf m 1 guard 0]]
    set cx [xcentres $cell {ndiffc pdiffc}]
    return [expr {[lindex $cx end] - [lindex $cx 0]}]
}
set XAm [expr {$XA0 - 0.3}]
set XA1 [expr {$XA0 + [strip_len pfet_01v8 $MP_L $MP_WF [expr {2 * $nrow + 4 * $NDUM}]] + 0.3}]
set XAc [expr {($XAm + $XA1) / 2.0}]
foreach {n d} {x1 0.7 vbpf 1.6 vdd 2.5 ib1 3.4 vpc 4.3} { set XL($n) [expr {$XAm - $d}] }
foreach {n d} {x2 0.7 vbpf 1.6 ib2 2.5 vpc 3.4} { set XR($n) [expr {$XA1 + $d}] }
set ys_vbpf {}; set ys_vdd {}; set ys_x1 {}; set ys_x2 {}
for {set r 0} {$r < $ARR_ROWS} {incr r} {
    set yc [expr {$YA0 + $r * $RPITCH}]
    set row [mos_row mp$r pfet_01v8 $pat $MP_L $MP_WF vdd $XA0 $yc {x1 -1.45 vdd 0 x2 1.45} {vbpf vdd} {vbpf vdd} \
        [list x1 [list $XL(x1) $XA1] x2 [list $XAm $XR(x2)] vbpf [list $XL(vbpf) $XR(vbpf)] vdd [list $XL(vdd) $XA1]]]
    lappend ys_vbpf {*}[bary $row vbpf]; lappend ys_vdd {*}[bary $row vdd]
    lappend ys_x1 {*}[bary $row x1]; lappend ys_x2 {*}[bary $row x2]
}
# tap the n-well on vdd under, between and over the rows, each tap out to the vdd riser
for {set r 0} {$r <= $ARR_ROWS} {incr r} {
    set yt [expr {$YA0 + ($r - 0.5) * $RPITCH}]
    rect li [expr {$XAm - 0.2}] [expr {$yt - 0.085}] [expr {$XA1 + 0.2}] [expr {$yt + 0.085}]
    rect nsd [expr {$XAm - 0.2}] [expr {$yt - 0.085}] [expr {$XA1 + 0.2}] [expr {$yt + 0.085}]
    rect nsc [expr {$XAm + 0.1}] [expr {$yt - 0.085}] [expr {$XA1 - 0.1}] [expr {$yt + 0.085}]
    via mcon [expr {$XAm + 0.2}] $yt; via v1 [expr {$XAm + 0.2}] $yt
    rect m2 $XL(vdd) [expr {$yt - 0.2}] [expr {$XAm + 0.2}] [expr {$yt + 0.2}]
    lappend ys_vdd $yt
}
set YA_B [expr {$YA0 - 0.5 * $RPITCH - 0.5}]
set YA_T [expr {$YA0 + ($ARR_ROWS - 0.5) * $RPITCH + 0.5}]
rect nwell [expr {$XAm - 0.6}] $YA_B [expr {$XA1 + 0.6}] $YA_T

# ---- MPc1 | MPc2 over the array, each in its own n-well, ringed by an n-tap on its source ----
set YC [expr {$YA_T + 1.6 + 4.3}]
set pc1 [plain_pattern MPc1 $MPC_NF ib1 vpc]
set LC [expr {[strip_len pfet_01v8 $MPC_L $MPC_WF $MPC_NF] + 0.6}]
set GC 5.0                                  ;# MPc1's last column to MPc2's first
set xc1 [expr {$XAc - $GC / 2.0 - $LC + 0.3}]
set xc2 [expr {$XAc + $GC / 2.0 + 0.3}]
set rc1 [mos_row mpc1 pfet_01v8 $pc1 $MPC_L $MPC_WF x1 $xc1 $YC {x1 -1.45 ib1 1.45} {vpc} {vpc} \
    [list x1 [list $XL(x1) $xc1] ib1 [list $XL(ib1) $xc1] vpc [list $XL(vpc) $XR(vpc)]]]
set rc2 [mos_row mpc2 pfet_01v8 [plain_pattern MPc2 $MPC_NF ib2 vpc] $MPC_L $MPC_WF x2 $xc2 $YC {x2 -1.45 ib2 1.45} {vpc} {vpc} \
    [list x2 [list $xc2 $XR(x2)] ib2 [list $xc2 $XR(ib2)] vpc [list $XL(vpc) $XR(vpc)]]]
foreach rc [list $rc1 $rc2] net {x1 x2} side {-1 1} {
    lassign $rc bars a b
    set x1 [expr {$a - 1.2}]; set x2 [expr {$b + 1.2}]
    guard_ring_n $x1 [expr {$YC - 3.7}] $x2 [expr {$YC + 3.7}]
    rect nwell [expr {$x1 - 0.5}] [expr {$YC - 4.2}] [expr {$x2 + 0.5}] [expr {$YC + 4.2}]
    set xv [expr {$side < 0 ? $x1 : $x2}]
    via mcon $xv [expr {$YC - 1.45}]; via v1 $xv [expr {$YC - 1.45}]
}
set YC_T [expr {$YC + 4.2}]
# join the array's drains up to the cascodes' sources and wells (x1, x2)
riser $XL(x1) [expr {[lmin $ys_x1] - 0.3}] [expr {$YC - 1.15}] {*}$ys_x1 [expr {$YC - 1.45}]
riser $XR(x2) [expr {[lmin $ys_x2] - 0.3}] [expr {$YC - 1.15}] {*}$ys_x2 [expr {$YC - 1.45}]
if {$XR(vpc) + 2.0 > $X_RES} { error "the resistors overlap the array's risers: X_RES >= [expr {$XR(vpc) + 2.0}]" }

# run a riser from a block above (x, from ytop) down to the net's highest track,
# or to its track in channel k, with a via onto each listed bar of the block
proc ext_riser {net x ytop args} {
    set tr [tracks_of $net]
    if {[llength $tr] == 0} { error "$net: no track" }
    riser_to $net [lindex $tr end 0] $x $ytop {*}$args
}
proc riser_to {net k x ytop args} {
    global used
    set y [track_y $k $net]
    if {$y eq ""} { error "$net: no track in channel $k" }
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $ytop
    via v2 $x $y
    foreach yb $args { via v2 $x $yb }
    grow $k $net $x
    lappend used [list $x [expr {$y - 0.2}] $ytop]
}
# bring the array's and the cascodes' nets down to the channels
set t [expr {[lmax $ys_vbpf] + 0.3}]
ext_riser vbpf $XL(vbpf) $t {*}$ys_vbpf
ext_riser vbpf $XR(vbpf) $t {*}$ys_vbpf
ext_riser vdd $XL(vdd) [expr {[lmax $ys_vdd] + 0.3}] {*}$ys_vdd
ext_riser ib1 $XL(ib1) [expr {$YC + 1.75}] [expr {$YC + 1.45}]
ext_riser ib2 $XR(ib2) [expr {$YC + 1.75}] [expr {$YC + 1.45}]
set yg [expr {$MPC_WF / 2.0 + 0.825}]
ext_riser vpc $XL(vpc) [expr {$YC + $yg + 0.3}] [expr {$YC - $yg}] [expr {$YC + $yg}]
ext_riser vpc $XR(vpc) [expr {$YC + $yg + 0.3}] [expr {$YC - $yg}] [expr {$YC + $yg}]
lappend used [list $XL(x1) 0 1e9] [list $XR(x2) 0 1e9]

# ---- MIMs: a cap cell placed at x y; its plates on metal 4 down to y_lead, a via3 there ----
# (returns {x_top x_bottom y}: where the top and the bottom plate come down)
proc mim {name w x y ylead} {
    set cell [device $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $w nx 1 ny 1]]
    place $cell $x $y
    lassign [dinfo $cell] - - - - m4
    set xt ""; set xb ""
    foreach r $m4 {
        lassign $r l a b c d
        if {$l eq "mimcapcontact"} {
            set xt [expr {$x + ($a + $c) / 2.0}]; set yt [expr {$y + $b}]
        } else {
            set xb [expr {$x + ($a + $c) / 2.0}]; set yb [expr {$y + $b}]
        }
    }
    if {$xt eq "" || $xb eq ""} { error "$name: plates not found" }
    rect m4 [expr {$xt - 0.3}] $ylead [expr {$xt + 0.3}] [expr {$yt + 0.5}]
    rect m4 [expr {$xb - 0.3}] $ylead [expr {$xb + 0.3}] [expr {$yb + 0.5}]
    via v3 $xt [expr {$ylead + 0.2}]
    via v3 $xb [expr {$ylead + 0.2}]
    return [list $xt $xb [expr {$ylead + 0.4}]]
}
# place Cvpc over the array, its leads below the array
set ylead [expr {$YA_B - 1.2}]
set ycv [expr {$YA_B + 1.6 + $CVPC_W / 2.0 + 0.5}]
lassign [mim cvpc $CVPC_W $XAc $ycv $ylead] xt xb yl
ext_riser vpc $xt $yl
ext_riser vdd $xb $yl
set Y_TOP [expr {max($ycv + $CVPC_W / 2.0 + 1.0, $YC_T)}]
# place Ch, Cc, Cga over the resistors, their leads below the resistors' bottom heads
set x [expr {$X_RES + 1.5}]
set ylead [expr {$Y_TOPBLK + 0.3}]
foreach c $CAPS {
    lassign $c name w nt nb
    set x [expr {$x + $w / 2.0}]
    set yc [expr {$RB + $w / 2.0 + 3.0}]
    lassign [mim [string tolower $name] $w $x $yc $ylead] xt xb yl
    ext_riser $nt $xt $yl
    ext_riser $nb $xb $yl
    set x [expr {$x + $w / 2.0 + 4.0}]
    set Y_TOP [expr {max($Y_TOP, $yc + $w / 2.0 + 1.0)}]
}
set Y_TOP [expr {max($Y_TOP, $RB + $RH)}]
# place Cv1 between row 1's east end and Rls, its leads just over row 1's base:
# vcas1 down to channel 1, vss to channel 0's track (tied to the ring)
set xlo [expr {[lindex $rows 1 3] + 1.0}]
set xhi [expr {[lindex $resitems_e 0 1 0] - 1.5}]
set w2 [expr {$CV1_W / 2.0 + 0.93}]            ;# the cell's metal 3 either side of its centre
if {$xhi - $xlo < 2 * $w2} { error "Cv1: [expr {2 * $w2}] um wide in a [expr {$xhi - $xlo}] um gap" }
set xcv1 [expr {($xlo + $xhi) / 2.0}]
set ylead [expr {[lindex $bases 1] + 0.3}]
set ycv1 [expr {$ylead + 2.7 + $CV1_W / 2.0}]
lassign [mim cv1 $CV1_W $xcv1 $ycv1 $ylead] xt xb yl
riser_to vcas1 1 $xt $yl
riser_to vss 0 $xb $yl
lappend blocks [list [expr {$xcv1 - $w2}] [expr {$ycv1 - $CV1_W / 2.0 - 0.2}] [expr {$xcv1 + $w2}] [expr {$ycv1 + $CV1_W / 2.0 + 0.2}]]

# ---- the nets' own risers: one per net with tracks in two channels or more ----
set Y_S [expr {$Y_CH0 - 0.9}]       ;# the south pins' ends
set SOUTH {iref pd}
set allnets {}
for {set k 0} {$k <= $NR} {incr k} { foreach t [lindex $chans $k] { if {[lindex $t 0] ni $allnets} { lappend allnets [lindex $t 0] } } }
set RX {}
foreach n $allnets {
    set tr [tracks_of $n]
    if {[llength $tr] < 2 && $n ni $SOUTH} continue
    set ys [lmap t $tr {lindex $t 1}]
    set y1 [expr {[lmin $ys] - 0.2}]; set y2 [expr {[lmax $ys] + 0.2}]
    if {$n in $SOUTH} { set y1 $Y_S }
    # aim for the middle of the net's terminals
    set xs {}
    for {set k 0} {$k <= $NR} {incr k} { if {[dict exists $span $k,$n]} { lappend xs {*}[dict get $span $k,$n] } }
    set x [free_x [expr {([lmin $xs] + [lmax $xs]) / 2.0}] $y1 $y2]
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach t $tr { lassign $t k y; via v2 $x $y; grow $k $n $x }
    lappend used [list $x $y1 $y2]
    dict set RX $n $x
}

# ---- the guard ring, and the pins' tracks out to the edges ----
set X_GR_L [expr {$X0 - 2.5}]
set X_GR_R [expr {max($XR_END, $X_RES_END, $X_RES_E_END) + 2.0}]
set Y_GR_B [expr {$Y_CH0 - 2.0}]
set Y_GR_T [expr {$Y_TOP + 1.5}]
guard_ring $X_GR_L $Y_GR_B $X_GR_R $Y_GR_T
set XW [expr {$X_GR_L + 1.0}]; set XE [expr {$X_GR_R - 1.0}]
# carry the lowest track of each pin's net to its edge: west or east
foreach n {ib1 ib2 irb1 irb2 vcas vcas1 hold hold_b vdd} { grow [lindex [tracks_of $n] 0 0] $n $XW }
foreach n {vbn_buf vbn_dac} { grow [lindex [tracks_of $n] 0 0] $n $XE }
# tie vss's channel-0 track to the ring on both sides
set yv [track_y 0 vss]
grow 0 vss $X_GR_L; grow 0 vss $X_GR_R
foreach x [list $X_GR_L $X_GR_R] { via mcon $x $yv; via v1 $x $yv }

# ---- draw the tracks (a shared one's two spans at least 1 um apart) ----
foreach s $SHARE {
    lassign $s k a b
    lassign [dict get $span $k,$a] a1 a2
    lassign [dict get $span $k,$b] b1 b2
    if {$a1 < $b2 + 1.0 && $b1 < $a2 + 1.0} { error "channel $k: $a ($a1 to $a2) and $b ($b1 to $b2) overlap on their shared track" }
}
dict for {key s} $span {
    lassign [split $key ,] k n
    lassign $s a b
    set y [track_y $k $n]
    rect m2 [expr {$a - 0.25}] [expr {$y - 0.15}] [expr {$b + 0.25}] [expr {$y + 0.15}]
}

# ---- labels: the ports in the schematic's order, and the inner nets the benches probe ----
set order {iref ib1 ib2 irb1 irb2 vcas vcas1 vbn_buf vbn_dac pd hold hold_b vdd vss}
foreach n $order {
    set p [expr {[lsearch $order $n] + 1}]
    if {$n in $SOUTH} {
        pin $n m3 [dict get $RX $n] [expr {$Y_S + 0.2}] $p
    } elseif {$n in {vbn_buf vbn_dac}} {
        pin $n m2 [expr {$XE - 0.1}] [track_y [lindex [tracks_of $n] 0 0] $n] $p
    } elseif {$n eq "vss"} {
        pin $n m2 [expr {$XW + 0.5}] [track_y 0 vss] $p
    } else {
        pin $n m2 [expr {$XW + 0.1}] [track_y [lindex [tracks_of $n] 0 0] $n] $p
    }
}
foreach n {vr ga vbpf vbp vpc tdel} {
    lassign [lindex [tracks_of $n] 0] k y
    pin $n m2 [lindex [dict get $span $k,$n] 0] $y
}
puts "bias_tree: [g [expr {$X_GR_R - $X_GR_L + 0.17}]] x [g [expr {$Y_GR_T - $Y_GR_B + 0.17}]] um"

end_cell
quit -noprompt
