# ------------------------------------------------------------
# core.tcl  sensor and comparator leaf cells in Magic
# ------------------------------------------------------------

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}
file mkdir $out_dir

snap internal
drc off
random seed 4242

# ------------------------------------------------------------
# Geometry helpers (um)
# ------------------------------------------------------------
proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc at {x1 y1 x2 y2} {
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc square {x y half} {
    at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {square $x $y 0.13; sky130::via1_draw}
proc via2 {x y} {square $x $y 0.14; sky130::via2_draw}
proc via3 {x y} {square $x $y 0.16; sky130::via3_draw}
proc mcon {x y} {square $x $y 0.085; sky130::mcon_draw}

# m1 wire of via width between two heights at one x
proc riser {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# Internal database units per micron, read once
box 0 0 1um 1um
set per_um [box width]

proc bbox_um {} {
    set values [select bbox]
    set result {}
    foreach value $values {lappend result [expr {$value / double($::per_um)}]}
    return $result
}

# ------------------------------------------------------------
# Device placement from the kit's generators
# ------------------------------------------------------------
set made   [dict create]
set shapes [dict create]

proc generated {gencell args} {
    set key [list $gencell {*}$args]
    if {![dict exists $::made $key]} {
        dict set ::made $key [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    return [dict get $::made $key]
}

# Extent of one layer inside a generated cell, relative to its origin
proc extent {cell layers} {
    load $cell
    box -500um -500um 500um 500um
    select clear
    select area $layers
    set result [bbox_um]
    select clear
    return $result
}

proc place {cell name x y} {
    load $::top
    at $x $y $x $y
    getcell $cell child 0 0 parent [snapped $x]um [snapped $y]um
    identify $name
    select clear
}

# Transistor with its gate contacts on top only, so the source and
# drain strips can run down into the channel below the row.
proc mos {name type w l nf x y} {
    set cell [generated sky130_fd_pr__$type w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    if {![dict exists $::shapes $cell]} {
        set contact [expr {[string match p* $type] ? "mvpdiffc" : "mvndiffc"}]
        dict set ::shapes $cell [list [extent $cell $contact] [extent $cell polycont]]
    }
    lassign [dict get $::shapes $cell] diff gate
    lassign $diff dx1 dy1 dx2 dy2
    lassign $gate gx1 gy1 gx2 gy2
    set x [snapped $x]
    set y [snapped $y]
    place $cell $name $x $y

    set strips {}
    set pitch [expr {($dx2 - $dx1 - 0.17) / $nf}]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [snapped [expr {$x + $dx1 + 0.085 + $k * $pitch}]]
    }
    dict set ::devices $name [dict create strips $strips \
        bottom [expr {$y + $dy1}] top [expr {$y + $dy2}] \
        gx1 [expr {$x + $gx1}] gx2 [expr {$x + $gx2}] \
        gy1 [expr {$y + $gy1}] gy2 [expr {$y + $gy2}]]
}

# Row of equal resistor segments inside one guard ring
proc resistors {name count w l x y n_guard} {
    set cell [generated sky130_fd_pr__res_high_po_2p85 w $w l $l nx $count m 1 \
        guard 1 hv_guard 1 n_guard $n_guard]
    if {![dict exists $::shapes $cell]} {
        dict set ::shapes $cell [list [extent $cell xpolycontact] [extent $cell ppolyres] \
            [extent $cell mvnsubdiffcont,mvpsubdiffcont]]
    }
    lassign [dict get $::shapes $cell] heads body ring
    lassign $heads hx1 hy1 hx2 hy2
    lassign $body bx1 by1 bx2 by2
    set x [snapped $x]
    set y [snapped $y]
    place $cell $name $x $y

    set pitch [expr {$count > 1 ? ($hx2 - $hx1 - $w) / ($count - 1) : 0}]
    set centers {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centers [snapped [expr {$x + $hx1 + $w / 2.0 + $k * $pitch}]]
    }
    dict set ::devices $name [dict create centers $centers \
        top [expr {$y + $by2}] bottom [expr {$y + $by1}] \
        head_top [expr {$y + $hy2}] head_bottom [expr {$y + $hy1}] \
        ring_left [expr {$x + [lindex $ring 0] + 0.085}] \
        ring_bottom [expr {$y + [lindex $ring 1] + 0.085}] \
        ring_top [expr {$y + [lindex $ring 3] - 0.085}]]
}

# Series string over the listed segments, joined top and bottom in
# turn; returns the side left open on the last segment.
proc string_of {name segments top_y bottom_y prefix} {
    set count [llength $segments]
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? "top" : "bottom"}]
        track $prefix$k $prefix$k [expr {$side eq "top" ? $top_y : $bottom_y}]
        head $name [lindex $segments $k] $side $prefix$k
        head $name [lindex $segments [expr {$k + 1}]] $side $prefix$k
    }
    return [expr {($count - 1) % 2 == 0 ? "top" : "bottom"}]
}

# ------------------------------------------------------------
# Tracks, spines and ties
# ------------------------------------------------------------
# Tracks are horizontal metal2 in the channels between rows. Spines are
# vertical metal3 at the right of the cell, one for each net that joins
# several tracks or is a port.
proc start_cell {name} {
    set ::top $name
    cellname create $name
    load $name
    set ::devices [dict create]
    set ::tracks  [dict create]
    set ::spines  [dict create]
}

proc track {id net y} {
    dict set ::tracks $id [dict create net $net y [snapped $y] x1 1e9 x2 -1e9]
}

proc reach {id x} {
    set t [dict get $::tracks $id]
    dict set t x1 [expr {min([dict get $t x1], $x)}]
    dict set t x2 [expr {max([dict get $t x2], $x)}]
    dict set ::tracks $id $t
}

proc track_y {id} {
    return [dict get $::tracks $id y]
}

proc spine {net x {y1 1e9} {y2 -1e9}} {
    dict set ::spines $net [dict create x [snapped $x] y1 $y1 y2 $y2]
}

# Source or drain strip k down to a track
proc sd {name k id} {
    set device [dict get $::devices $name]
    set x [lindex [dict get $device strips] $k]
    set y [track_y $id]
    riser $x $y [expr {[dict get $device bottom] + 0.2}]
    via1 $x $y
    reach $id $x
}

# Gate contacts joined and taken up to a track
proc gate {name id {offset 0}} {
    set device [dict get $::devices $name]
    dict with device {
        rect metal1 [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]
        set x [snapped [expr {($gx1 + $gx2) / 2.0 + $offset}]]
    }
    set y [track_y $id]
    riser $x [dict get $device gy1] $y
    via1 $x $y
    reach $id $x
}

# Resistor head (top or bottom) of segment k to a track
proc head {name k side id} {
    set device [dict get $::devices $name]
    set x [lindex [dict get $device centers] $k]
    set y [track_y $id]
    if {$side eq "top"} {
        riser $x [expr {[dict get $device head_top] - 0.3}] $y
    } else {
        riser $x [expr {[dict get $device head_bottom] + 0.3}] $y
    }
    via1 $x $y
    reach $id $x
}

# Guard rings from the kit's well and tap procedures; the box gives
# the centre lines of the ring.
proc n_ring {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::mvnwell_draw
}

# The kit's substrate ring is 0.17 um of tap, whose thick-oxide marker
# comes out 0.54 um wide against a 0.6 um minimum (hvi.1), so each side
# is widened to 0.29 um of tap.
proc p_ring {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::mvsubconn_guard_draw
    rect mvpsd [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y1 + 0.145}]
    rect mvpsd [expr {$x1 - 0.145}] [expr {$y2 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    rect mvpsd [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x1 + 0.145}] [expr {$y2 + 0.145}]
    rect mvpsd [expr {$x2 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
}

# Vertical well tap across a ring, drawn as one side of the kit's ring
proc n_bar {x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect mvnsc [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect mvnsd [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Ring (local interconnect) tied at x, y to a track
proc tie {x y id} {
    mcon $x $y
    riser $x $y [track_y $id]
    via1 $x [track_y $id]
    reach $id $x
}

proc finish_cell {ports} {
    dict for {id t} $::tracks {
        dict with t {
            if {$x1 > $x2} {continue}
            set left  [expr {$x1 - 0.3}]
            set right [expr {$x2 + 0.3}]
            if {[dict exists $::spines $net]} {
                set sx [dict get $::spines $net x]
                set left  [expr {min($left, $sx - 0.3)}]
                set right [expr {max($right, $sx + 0.3)}]
                via2 $sx $y
                set s [dict get $::spines $net]
                dict set s y1 [expr {min([dict get $s y1], $y)}]
                dict set s y2 [expr {max([dict get $s y2], $y)}]
                dict set ::spines $net $s
            }
            rect metal2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        }
    }
    dict for {net s} $::spines {
        dict with s {
            if {$y1 > $y2} {set y1 0; set y2 2}
            rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.4}] [expr {$x + 0.2}] [expr {$y2 + 0.4}]
            if {$net in $ports} {
                at [expr {$x - 0.2}] [expr {$y2 - 0.4}] [expr {$x + 0.2}] [expr {$y2 + 0.4}]
                label $net c metal3
                port make
            }
        }
    }
    set index 1
    foreach net $ports {
        port $net index $index
        incr index
    }
}

proc write_cell {} {
    load $::top
    select top cell
    gds write $::out_dir/$::top.gds
    save $::out_dir/$::top.mag
}

# ------------------------------------------------------------
# sensor_output: M3, n-well on A
# ------------------------------------------------------------
start_cell sensor_output

mos xm3 pfet_g5v0d10v5 25 2 2 0 0
n_ring -3.8 -14.2 3.8 14.2

track d    D    15.6
track a    A    -15.6
track isns ISNS -16.6

gate xm3 d
sd   xm3 0 a
sd   xm3 2 a
sd   xm3 1 isns
tie  -3.1 -14.2 a

spine A    6.0
spine ISNS 7.0
spine D    8.0
spine VIN  9.0 -16.6 15.6

finish_cell {VIN A D ISNS}
write_cell

# ------------------------------------------------------------
# sensor_front: R1/R2, M1/M2 quad, IS1/IS2 sinks, compensation
# ------------------------------------------------------------
start_cell sensor_front

# R1/R2 row
# The row holds 19 + 19 segments between two dummies. The halves mirror
# each other about a central A B pair, so the centroids of R1 and R2 lie
# within 1/19 of a pitch.
set order {}
for {set p 0} {$p < 38} {incr p} {
    set mirror [expr {$p < 20 ? $p : 37 - $p}]
    if {$p == 18 || $p == 19} {
        lappend order [expr {$p == 18 ? "a" : "b"}]
    } else {
        lappend order [expr {$mirror % 2 == 0 ? "a" : "b"}]
    }
}
set order [list dummy {*}$order dummy]
resistors xr12 [llength $order] 3 18 0 0 1

set r_top    [expr {[dict get $devices xr12 ring_top] + 1.2}]
set r_bottom [expr {[dict get $devices xr12 ring_bottom] - 1.2}]
track vin_rt  VIN [expr {$r_top + 1.6}]
track vin_rb  VIN [expr {$r_bottom - 1.6}]
track cs_rb   CS  [expr {$r_bottom - 2.4}]

set r1 {}
set r2 {}
set dummies {}
set k 0
foreach kind $order {
    switch $kind {
        a     {lappend r1 $k}
        b     {lappend r2 $k}
        dummy {lappend dummies $k}
    }
    incr k
}
foreach k $dummies {
    head xr12 $k top vin_rt
    head xr12 $k bottom vin_rb
}
set r1_end [string_of xr12 $r1 $r_top $r_bottom ra]
set r2_end [string_of xr12 $r2 [expr {$r_top + 0.8}] [expr {$r_bottom - 0.8}] rb]
head xr12 [lindex $r1 0] bottom vin_rb
head xr12 [lindex $r2 0] bottom cs_rb
track a_r A [expr {$r1_end eq "top" ? $r_top : $r_bottom}]
track b_r B [expr {$r2_end eq "top" ? $r_top + 0.8 : $r_bottom - 0.8}]
head xr12 [lindex $r1 end] $r1_end a_r
head xr12 [lindex $r2 end] $r2_end b_r
tie [expr {[lindex [dict get $devices xr12 centers] 0] + 1.74}] \
    [dict get $devices xr12 ring_bottom] vin_rb

# M1/M2 quad
# Each row is dummy A B B A dummy over dummy B A A B dummy, A = M1, B = M2.
set q_x      -30.0
set q_pitch  6.0
set q_gap    1.5
set q_ring   [expr {$r_bottom - 5.0}]
set q_row1   [expr {$q_ring - 2.8 - 12.725}]
set q_row2   [expr {$q_row1 - 18.6 - 0.8 - 12.725}]
set q_bottom [expr {$q_row2 - 17.8}]

track g_q0    G   [expr {$q_ring - 1.2}]
track vin_q0  VIN [expr {$q_ring - 2.0}]
foreach row {1 2} {
    set base [expr {[set q_row$row] - 13.8}]
    track a_q$row   A   $base
    track b_q$row   B   [expr {$base - 0.8}]
    track g_q$row   G   [expr {$base - 1.6}]
    track d_q$row   D   [expr {$base - 2.4}]
    track vin_q$row VIN [expr {$base - 3.2}]
}
track g_q1b   G   [expr {$q_row1 - 17.8}]
track vin_q1b VIN [expr {$q_row1 - 18.6}]

set quad {
    1 {dummy a b b a dummy}
    2 {dummy b a a b dummy}
}
set unit 0
dict for {row kinds} $quad {
    set gate_track [expr {$row == 1 ? "g_q0" : "g_q1b"}]
    set vin_gate   [expr {$row == 1 ? "vin_q0" : "vin_q1b"}]
    set column 0
    foreach kind $kinds {
        set name xq[incr unit]
        mos $name pfet_g5v0d10v5 25 4 1 [expr {$q_x + $column * $q_pitch + ($column >= 3 ? $q_gap : 0)}] [set q_row$row]
        switch $kind {
            a {
                gate $name $gate_track
                sd $name 0 a_q$row
                sd $name 1 g_q$row
            }
            b {
                gate $name $gate_track
                sd $name 0 b_q$row
                sd $name 1 d_q$row
            }
            dummy {
                gate $name $vin_gate
                sd $name 0 vin_q$row
                sd $name 1 vin_q$row
            }
        }
        incr column
    }
}
set q_left  [expr {$q_x - 2.29 - 1.4}]
set q_right [expr {$q_x + 5 * $q_pitch + $q_gap + 2.29 + 1.4}]
n_ring $q_left $q_bottom $q_right $q_ring

# A central tap keeps every p-diffusion within 15 um of the well tap (LU.3).
n_bar [expr {$q_x + 2.5 * $q_pitch + $q_gap / 2.0}] $q_bottom $q_ring
tie [expr {$q_left + 0.6}] $q_bottom vin_q2

# IS1/IS2 sinks
# The two halves of each long sink sit at the ends and the middle, so
# IS1 and IS2 share one centroid.
set s_ring   [expr {$q_bottom - 4.0}]
set s_row    [expr {$s_ring - 2.8 - 2.705}]
track vbn_s   VBN  [expr {$s_ring - 1.2}]
track vbnc_s  VBNC [expr {$s_ring - 2.0}]
set s_base [expr {$s_row - 3.7}]
foreach {id net} {g_s G d_s D i1t i1_top i1m i1_mid i2t i2_top i2m i2_mid gnd_s GND} {
    track $id $net $s_base
    set s_base [expr {$s_base - 0.8}]
}
set s_bottom [expr {$s_base - 0.4}]

set sinks {
    xmi1c  1.25  2 i1t g_s   vbnc_s
    xmi1a  5    20 i1m i1t   vbn_s
    xmi2a  5    20 i2m i2t   vbn_s
    xmi2b  5    20 gnd_s i2m vbn_s
    xmi1b  5    20 gnd_s i1m vbn_s
    xmi2c  1.25  2 i2t d_s   vbnc_s
}
set x [expr {$q_x - 2.0}]
foreach {name w l source drain gate_track} $sinks {
    set half [expr {$l / 2.0 + 0.29}]
    set x [expr {$x + $half}]
    mos $name nfet_g5v0d10v5 $w $l 1 $x $s_row
    gate $name $gate_track
    sd $name 0 $source
    sd $name 1 $drain
    set x [expr {$x + $half + 2.0}]
}
set s_left  [expr {$q_x - 2.0 - 1.4}]
set s_right [expr {$x - 2.0 + 1.4}]
p_ring $s_left $s_bottom $s_right $s_ring
tie [expr {$s_left + 0.6}] $s_bottom gnd_s

# Spines and compensation capacitor
set x [expr {[lindex [dict get $devices xr12 centers] end] + 6.0}]
foreach net {GND VBNC VBN CS B G A D} {
    spine $net $x
    set x [expr {$x + 1.0}]
}

# The VIN spine runs into the capacitor's bottom plate, and is kept
# 1.34 um of MiM spacing away from the other spines (capm.11).
set x [expr {$x + 1.6}]
spine VIN $x
set cap_x [expr {$x - 0.2 + 7.93}]
set cap_y [expr {$q_row1}]
set cap [generated sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
place $cap xcc $cap_x $cap_y
set d_x [dict get $spines D x]
dict set spines D y1 [expr {$cap_y - 1.0}]
dict set spines D y2 [expr {$cap_y + 1.0}]
dict set spines VIN y1 [expr {$cap_y - 7.0}]
rect metal4 [expr {$d_x - 0.25}] [expr {$cap_y - 0.6}] [expr {$cap_x - 6.5}] [expr {$cap_y + 0.6}]
via3 $d_x $cap_y

finish_cell {VIN CS GND VBN VBNC A D}
write_cell

quit -noprompt
