# out_buffer layout

# ---- sizes: the schematic's (cells/out_buffer.sch) ----
set MF_W 48; set MF_NF 12; set MF_L 0.15   ;# follower, nfet_01v8_lvt
set MT_W 80; set MT_NF 40; set MT_L 0.5    ;# tail, nfet_01v8
set MT_ROWS 2                              ;# MT's fingers split evenly over the rows

source [file join [file dirname [file normalize [info script]]] lib.tcl]
begin_cell out_buffer

set wft [expr {double($MT_W) / $MT_NF}]
set wff [expr {double($MF_W) / $MF_NF}]
set nrow [expr {$MT_NF / $MT_ROWS}]
if {$nrow * $MT_ROWS != $MT_NF || $nrow % 2} { error "MT: $MT_NF fingers do not split into $MT_ROWS rows of pairs" }

# column pitch of the tail's generator cell (fixed by L), and the rows' start
set PT [expr {$MT_L + 0.29}]
set X_W  0.0                    ;# west edge
set X_IN 0.4                    ;# in and vbn_buf risers (one above the other)
set x0   1.3                    ;# first column of the tail rows
# the tail rows' pitch: each row's vss gate bar is shared with the next row's
set hgt [expr {$wft / 2.0 + 0.825 + 0.75}]
set PY [expr {2.0 * $hgt}]

# ---- MT: the tail rows, on the source net vss ----
# a dummy finger at each end (gate, source and drain on vss) keeps the end
# fingers' poly and diffusion surroundings like the inner ones
set pt [concat [list {DUM 1 DS vss vss}] [plain_pattern MT $nrow out vbn_buf] [list {DUM 1 SD vss vss}]]
set rows {}
for {set r 0} {$r < $MT_ROWS} {incr r} {
    lappend rows [mos_row mt$r nfet_01v8 $pt $MT_L $wft vss $x0 [expr {$r * $PY}] \
        {vss -0.45 out 0.45} {vbn_buf vss} {vbn_buf vss} [list vbn_buf [list $X_IN $X_IN]]]
}
set xe [lindex $rows 0 2]
set X_OUT [expr {$xe + 0.45}]
set X_E   [expr {$X_OUT + 0.3}]     ;# east edge
foreach row $rows { extend $row out $X_OUT }
set ybot [expr {-$hgt}]                             ;# lowest bar (vss gates of row 0)
set ytop [expr {($MT_ROWS - 1) * $PY + $hgt}]       ;# highest bar (vss gates of the last row)

# ---- vss: the tap strip and strap above the tail rows ----
set Y_VSS [expr {$ytop + 0.875}]
tap_strip [expr {$X_W + 0.3}] [expr {$X_E - 0.3}] $Y_VSS
rect m2 $X_W [expr {$ytop - 0.2}] $X_E [expr {$Y_VSS + 0.4}]
for {set x [expr {$X_W + 1.0}]} {$x < $X_E - 0.9} {set x [expr {$x + 2.0}]} { stack $x $Y_VSS li m2 }
# join the rows' vss bars (sources and dummy gates) to the strap by risers
# over the rows, at fingers, clear of the vias at the columns
set yv {}
foreach row $rows { lappend yv {*}[bary $row vss] }
set yv [lsort -real -unique $yv]
foreach k [list 3 [expr {$nrow / 2}] [expr {$nrow - 2}]] {
    riser [expr {$x0 + ($k + 0.5) * $PT}] [expr {$ybot - 0.3}] [expr {$Y_VSS + 0.2}] {*}$yv $Y_VSS
}

# ---- vbn_buf: the tail's gate bars, one riser down to the south edge ----
set yg {}
foreach row $rows { lappend yg {*}[bary $row vbn_buf] }
set Y_S [expr {$ybot - 0.6}]          ;# south edge
riser $X_IN $Y_S [expr {[lmax $yg] + 0.3}] {*}$yg

# ---- MF: the follower row, on the source net out; its drain bar is vdd ----
set hf [expr {$wff / 2.0 + 0.825 + 0.2}]
set Y_F [expr {$Y_VSS + 0.4 + 0.3 + $hf}]
set pf [plain_pattern MF $MF_NF vdd in]
set xf $x0                        ;# MF at the west end: the in node stays short
set rowf [mos_row mf nfet_01v8_lvt $pf $MF_L $wff out $xf $Y_F \
    {out -0.9 vdd 0.9} {in} {in} [list in [list $X_W $X_W] out [list $X_OUT $X_OUT]]]

# out: the tail drains and the follower's source on one riser at the east edge
set yo {}
foreach row [concat $rows [list $rowf]] { lappend yo {*}[bary $row out] }
riser $X_OUT [expr {[lmin $yo] - 0.3}] [expr {[lmax $yo] + 0.3}] {*}$yo

# in: the follower's gate bars above and below the row, joined at the west edge
set yi [bary $rowf in]
riser $X_IN [expr {[lmin $yi] - 0.3}] [expr {[lmax $yi] + 0.3}] {*}$yi

# vdd: the follower's drain bar up to the strap across the top, by risers at fingers
set Y_VDD [expr {$Y_F + $hf + 0.3 + 0.4}]
set Y_N [expr {$Y_VDD + 0.4}]         ;# north edge
rect m2 $X_W [expr {$Y_VDD - 0.4}] $X_E $Y_N
set ydd [bary $rowf vdd]
set pf_pitch [expr {$MF_L + 0.33}]
foreach k [list 1 [expr {$MF_NF / 2}] [expr {$MF_NF - 2}]] {
    riser [expr {$xf + ($k + 0.5) * $pf_pitch}] [expr {$ydd - 0.3}] [expr {$Y_VDD + 0.2}] $ydd $Y_VDD
}

# ---- labels: the ports in the schematic's order ----
pin in      m2 [expr {$X_W + 0.9}] [lmin $yi] 1
pin out     m3 $X_OUT [expr {([lmin $yo] + [lmax $yo]) / 2.0}] 2
pin vbn_buf m3 $X_IN [expr {$Y_S + 0.3}] 3
pin vdd     m2 [expr {($X_W + $X_E) / 2.0}] $Y_VDD 4
pin vss     m2 [expr {($X_W + $X_E) / 2.0}] $Y_VSS 5

end_cell
quit -noprompt
