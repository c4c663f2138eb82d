# ------------------------------------------------------------
# core.tcl  sensor and comparator leaf cells in Magic
# ------------------------------------------------------------

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}
file mkdir $out_dir

# Magic seeds its GDS writer from the clock unless told otherwise.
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
proc mcon {x y {dir default}} {square $x $y 0.085; sky130::mcon_draw $dir}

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
# drain strips can run down into the channel below the row. The shape is
# {diffusion contacts} {gate contacts} relative to the device origin.
proc mos_cell {type w l nf} {
    set cell [generated sky130_fd_pr__$type w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    if {![dict exists $::shapes $cell]} {
        set contact [expr {[string match p* $type] ? "mvpdiffc" : "mvndiffc"}]
        dict set ::shapes $cell [list [extent $cell $contact] [extent $cell polycont]]
    }
    return $cell
}

proc mos {name type w l nf x y} {
    set cell [mos_cell $type $w $l $nf]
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
proc resistors {name count w l x y n_guard {size 2p85}} {
    set cell [generated sky130_fd_pr__res_high_po_$size w $w l $l nx $count m 1 \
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
        ring_right [expr {$x + [lindex $ring 2] - 0.085}] \
        ring_bottom [expr {$y + [lindex $ring 1] + 0.085}] \
        ring_top [expr {$y + [lindex $ring 3] - 0.085}]]
}

# Ring of a single substrate-ring segment, relative to its origin, from
# its contact extent as in resistors
proc resistor_ring {w l size} {
    set cell [generated sky130_fd_pr__res_high_po_$size w $w l $l nx 1 m 1 \
        guard 1 hv_guard 1 n_guard 0]
    lassign [extent $cell mvnsubdiffcont,mvpsubdiffcont] x1 y1 x2 y2
    load $::top
    return [list [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]]
}

# Series string over the listed segments, joined top and bottom in
# turn; returns the side left open on the last segment.
proc string_of {name segments top_y bottom_y prefix {names {}}} {
    set count [llength $segments]
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? "top" : "bottom"}]
        set net [expr {[dict exists $names $k] ? [dict get $names $k] : "$prefix$k"}]
        track $prefix$k $net [expr {$side eq "top" ? $top_y : $bottom_y}]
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
    set ::shield_tracks {}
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

# ------------------------------------------------------------
# Tap straps
# ------------------------------------------------------------
# Every ring and bar carries metal1 over its whole length with an mcon
# at each strap pitch, since the 0.17 um local interconnect of the kit's
# rings is kohms from end to end. A side crossed by metal1 risers is cut
# around them, and a metal2 strap over that side joins its pieces. The
# vertical sides and bars, which the tracks cross, are kept to the
# minimum metal1 over an mcon, since each crossing adds to the track's
# load.
set strap_pitch 0.5
set strap_half  0.2
set strap_narrow 0.115

# Contacts at pitch between a and b along one axis; returns the count
proc contacts_along {axis fixed a b} {
    set intervals [expr {int(floor(($b - $a - 0.17) / $::strap_pitch + 1e-6))}]
    if {$intervals < 0} {return 0}
    set start [expr {($a + $b) / 2.0 - $intervals * $::strap_pitch / 2.0}]
    for {set k 0} {$k <= $intervals} {incr k} {
        set p [snapped [expr {$start + $k * $::strap_pitch}]]
        if {$axis eq "x"} {mcon $p $fixed} else {mcon $fixed $p vert}
    }
    return [expr {$intervals + 1}]
}

# Stretches of a to b left between the gaps, each {centre half}
proc pieces {a b gaps} {
    set result {}
    set start $a
    foreach gap [lsort -real -index 0 $gaps] {
        lassign $gap centre half
        set g1 [expr {$centre - $half}]
        set g2 [expr {$centre + $half}]
        if {$g2 <= $start || $g1 >= $b} {continue}
        if {$g1 - $start >= 0.6} {lappend result [list $start $g1]}
        set start [expr {max($start, $g2)}]
    }
    if {$b - $start >= 0.6} {lappend result [list $start $b]}
    return $result
}

# One horizontal side of a ring; returns its contact count
proc strap_side {x1 x2 y gaps} {
    set h $::strap_half
    set count 0
    set stretches [pieces [expr {$x1 - $h}] [expr {$x2 + $h}] $gaps]
    foreach stretch $stretches {
        lassign $stretch a b
        rect metal1 $a [expr {$y - $h}] $b [expr {$y + $h}]
        incr count [contacts_along x $y [expr {max($a + 0.05, $x1 - 0.085)}] \
            [expr {min($b - 0.05, $x2 + 0.085)}]]
    }
    if {[llength $stretches] > 1} {
        rect metal2 [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
        foreach stretch $stretches {
            lassign $stretch a b
            via1 [expr {($a + $b) / 2.0}] $y
        }
    }
    return $count
}

# Whole ring on its centre lines; gaps is a dict of bottom and top cuts
proc strap_ring {name x1 y1 x2 y2 {gaps {}}} {
    set h $::strap_half
    set count 0
    foreach side {bottom top} y [list $y1 $y2] {
        set cuts [expr {[dict exists $gaps $side] ? [dict get $gaps $side] : {}}]
        incr count [strap_side $x1 $x2 $y $cuts]
    }
    set h $::strap_narrow
    foreach x [list $x1 $x2] {
        rect metal1 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
        incr count [contacts_along y $x [expr {$y1 + 0.4}] [expr {$y2 - 0.4}]]
    }
    puts "ring $name contacts $count"
}

proc strap_bar {name x y1 y2} {
    set h $::strap_narrow
    rect metal1 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    puts "bar $name contacts [contacts_along y $x [expr {$y1 + 0.4}] [expr {$y2 - 0.4}]]"
}

# Ring of a resistor row, cut where each head's riser leaves it
proc strap_resistors {name {extra {}}} {
    set device [dict get $::devices $name]
    set cuts $extra
    foreach centre [dict get $device centers] {lappend cuts [list $centre 0.3]}
    dict with device {
        strap_ring $name $ring_left $ring_bottom $ring_right $ring_top \
            [dict create bottom $cuts top $cuts]
    }
}

# Guard rings from the kit's well and tap procedures; the box gives
# the centre lines of the ring.
proc n_ring {name x1 y1 x2 y2 {gaps {}}} {
    at $x1 $y1 $x2 $y2
    sky130::mvnwell_draw
    strap_ring $name $x1 $y1 $x2 $y2 $gaps
    set ::last_ring [list $x1 $y1 $x2 $y2]
}

# The kit's substrate ring is 0.17 um of tap, whose thick-oxide marker
# comes out 0.54 um wide against a 0.6 um minimum (hvi.1), so each side
# is widened to 0.29 um of tap.
proc p_ring {name x1 y1 x2 y2 {gaps {}}} {
    at $x1 $y1 $x2 $y2
    sky130::mvsubconn_guard_draw
    rect mvpsd [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y1 + 0.145}]
    rect mvpsd [expr {$x1 - 0.145}] [expr {$y2 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    rect mvpsd [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x1 + 0.145}] [expr {$y2 + 0.145}]
    rect mvpsd [expr {$x2 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    strap_ring $name $x1 $y1 $x2 $y2 $gaps
    set ::last_ring [list $x1 $y1 $x2 $y2]
}

# Vertical well tap across a ring, drawn as one side of the kit's ring
proc n_bar {name x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect mvnsc [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect mvnsd [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    strap_bar $name $x $y1 $y2
}

proc p_bar {name x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect mvpsc [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect mvpsd [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    strap_bar $name $x $y1 $y2
}

# Strapped ring tied at x, y to a track
proc tie {x y id} {
    riser $x $y [track_y $id]
    via1 $x [track_y $id]
    reach $id $x
}

# Common-centroid quad of eight equal PMOS units and four dummies in
# one n-well ring, dummy A B B A dummy over dummy B A A B dummy. Each
# side is {gate source drain}; returns the bottom of the ring.
proc quad {prefix x top w l a b dummy ring} {
    set pitch [expr {$l + 2.0}]
    set gap   1.5
    set half  [expr {$l / 2.0 + 0.29}]
    set cell  [mos_cell pfet_g5v0d10v5 $w $l 1]
    lassign [dict get $::shapes $cell] diff pad
    set pad_top [lindex $pad 3]
    set diff_bottom [lindex $diff 1]

    set gates [lsort -unique [list [lindex $a 0] [lindex $b 0] $dummy]]
    set nets  [lsort -unique [list {*}[lrange $a 1 2] {*}[lrange $b 1 2] $dummy $ring]]
    set y [expr {$top - 1.2}]
    foreach net $gates {track ${prefix}_g1_$net $net $y; set y [expr {$y - 0.8}]}
    set row1 [expr {$y - $pad_top}]
    set y [expr {$row1 + $diff_bottom - 1.2}]
    foreach net $nets {track ${prefix}_s1_$net $net $y; set y [expr {$y - 0.8}]}
    foreach net $gates {track ${prefix}_g2_$net $net $y; set y [expr {$y - 0.8}]}
    set row2 [expr {$y - $pad_top}]
    set y [expr {$row2 + $diff_bottom - 1.2}]
    foreach net $nets {track ${prefix}_s2_$net $net $y; set y [expr {$y - 0.8}]}
    set bottom $y

    set unit 0
    foreach row {1 2} kinds {{dummy a b b a dummy} {dummy b a a b dummy}} {
        set column 0
        foreach kind $kinds {
            set name ${prefix}[incr unit]
            set nets [expr {$kind eq "dummy" ? [list $dummy $dummy $dummy] : [set $kind]}]
            mos $name pfet_g5v0d10v5 $w $l 1 \
                [expr {$x + $column * $pitch + ($column >= 3 ? $gap : 0)}] [set row$row]
            gate $name ${prefix}_g${row}_[lindex $nets 0]
            sd $name 0 ${prefix}_s${row}_[lindex $nets 1]
            sd $name 1 ${prefix}_s${row}_[lindex $nets 2]
            incr column
        }
    }
    set left  [expr {$x - $half - 1.4}]
    set right [expr {$x + 5 * $pitch + $gap + $half + 1.4}]
    n_ring ${prefix}_$ring $left $bottom $right $top

    # A central tap keeps every p-diffusion within 15 um of the well tap (LU.3).
    n_bar ${prefix}_bar [expr {$x + 2.5 * $pitch + $gap / 2.0}] $bottom $top
    tie [expr {$left + 0.6}] $bottom ${prefix}_s2_$ring
    return $bottom
}

# Nets in the listed order first, then the rest as they came
proc arranged {nets order} {
    set result {}
    foreach net $order {
        if {$net in $nets || [string index $net 0] eq "+"} {lappend result $net}
    }
    foreach net $nets {if {$net ni $result} {lappend result $net}}
    return $result
}

proc row_track {prefix net y} {
    if {[string index $net 0] ne "+"} {
        track ${prefix}_$net $net $y
        return
    }
    set id ${prefix}_shield[llength $::shield_tracks]
    track $id [string range $net 1 end] $y
    lappend ::shield_tracks $id
}

# Shield tracks run as far as the tracks on either side of them, out to
# those tracks' spines.
proc extend_shields {} {
    foreach id $::shield_tracks {
        set y [track_y $id]
        dict for {other t} $::tracks {
            if {$other eq $id || abs([dict get $t y] - $y) > 0.85} {continue}
            if {[dict get $t x1] > [dict get $t x2]} {continue}
            set net [dict get $t net]
            reach $id [dict get $t x1]
            reach $id [expr {[dict exists $::spines $net] ? [dict get $::spines $net x] : [dict get $t x2]}]
        }
    }
}

# Vertical metal3 shield over the span of the spines of the listed nets,
# tied to a track of its net
proc shield_spine {x nets id} {
    set y1 [track_y $id]
    set y2 $y1
    dict for {other t} $::tracks {
        if {[dict get $t net] in $nets} {
            set y1 [expr {min($y1, [dict get $t y])}]
            set y2 [expr {max($y2, [dict get $t y])}]
        }
    }
    rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.4}] [expr {$x + 0.2}] [expr {$y2 + 0.4}]
    via2 $x [track_y $id]
    reach $id $x
}

# Row of devices in guard rings side by side, gate tracks above and
# source and drain tracks below, all inside the rings. Each group is
# {ring_kind ring_net devices}, and each device {name type w l nf nets},
# where nets holds the gate, then the strips from left to right. The
# tracks follow the order in which their nets first come, unless the
# two order lists give them. An entry +NET in an order list is a shield
# track of the static NET, tied only at its spine. Returns the bottom of
# the rings.
proc device_row {prefix x top groups {gate_order {}} {strip_order {}}} {
    set gates {}
    set nets  {}
    set pad_top 0
    set diff_bottom 0
    foreach group $groups {
        lassign $group kind ring devices
        foreach device $devices {
            lassign $device name type w l nf terminals
            set cell [mos_cell $type $w $l $nf]
            lassign [dict get $::shapes $cell] diff pad
            set pad_top     [expr {max($pad_top, [lindex $pad 3])}]
            set diff_bottom [expr {min($diff_bottom, [lindex $diff 1])}]
            if {[lindex $terminals 0] ni $gates} {lappend gates [lindex $terminals 0]}
            foreach net [lrange $terminals 1 end] {
                if {$net ni $nets} {lappend nets $net}
            }
        }
    }
    foreach group $groups {
        if {[lindex $group 1] ni $nets} {lappend nets [lindex $group 1]}
    }
    set gates [arranged $gates $gate_order]
    set nets  [arranged $nets $strip_order]

    set y [expr {$top - 1.2}]
    foreach net $gates {row_track ${prefix}_g $net $y; set y [expr {$y - 0.8}]}
    set row [expr {$y - $pad_top}]
    set y [expr {$row + $diff_bottom - 1.2}]
    foreach net $nets {row_track ${prefix}_s $net $y; set y [expr {$y - 0.8}]}
    set bottom $y

    foreach group $groups {
        lassign $group kind ring devices
        set left [expr {$x - 1.4}]
        set bars {}
        foreach device $devices {
            lassign $device name type w l nf terminals
            set cell [mos_cell $type $w $l $nf]
            lassign [lindex [dict get $::shapes $cell] 0] dx1 dy1 dx2 dy2
            if {$x > $left + 1.4} {lappend bars [expr {$x - 1.0}]}
            set x [expr {$x - $dx1 + 0.06}]
            mos $name $type $w $l $nf $x $row
            gate $name ${prefix}_g_[lindex $terminals 0]
            set k 0
            foreach net [lrange $terminals 1 end] {
                sd $name $k ${prefix}_s_$net
                incr k
            }
            set x [expr {$x + $dx2 + 0.06 + 2.0}]
        }
        set right [expr {$x - 2.0 + 1.4}]
        ${kind}_ring ${prefix}_$ring $left $bottom $right $top

        # A tap between every two devices keeps each diffusion within
        # 15 um of it (LU.2, LU.3), whatever the number of tracks.
        set k 0
        foreach bar $bars {${kind}_bar ${prefix}_${ring}_bar[incr k] $bar $bottom $top}
        tie [expr {$left + 0.6}] $bottom ${prefix}_s_$ring
        set x [expr {$right + 3.0 + 1.4}]
    }
    return $bottom
}

# Spines for the listed nets in order, then for every other net on more
# than one track, from x to the right; returns the next free x.
proc spines_from {x first} {
    set count [dict create]
    dict for {id t} $::tracks {dict incr count [dict get $t net]}
    set nets $first
    dict for {net n} $count {
        if {$n > 1 && $net ni $nets} {lappend nets $net}
    }
    foreach net $nets {
        if {![dict exists $::spines $net]} {
            spine $net $x
            set x [expr {$x + 1.0}]
        }
    }
    return $x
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
# sensor_output: M3, n-well on A, substrate on GND
# ------------------------------------------------------------
start_cell sensor_output

mos xm3 pfet_g5v0d10v5 25 2 2 0 0
set m3 [dict get $devices xm3]
set m3_left  [expr {[lindex [dict get $m3 strips] 0] - 0.085 - 1.46}]
set m3_right [expr {[lindex [dict get $m3 strips] end] + 0.085 + 1.46}]
set m3_top   [expr {[dict get $m3 gy2] + 2.0}]

track d    D    [expr {[dict get $m3 gy2] + 0.8}]
track a    A    [expr {[dict get $m3 bottom] - 1.2}]
track isns ISNS [expr {[dict get $m3 bottom] - 2.0}]
set m3_bottom [expr {[track_y isns] - 0.8}]

gate xm3 d
sd   xm3 0 a
sd   xm3 2 a
sd   xm3 1 isns
n_ring xm3_A $m3_left $m3_bottom $m3_right $m3_top
tie  [expr {$m3_left + 0.6}] $m3_bottom a

# Substrate ring
# The GND spine runs down the ring's left side, tied at every 2 um.
set sub_left   [expr {$m3_left - 1.6}]
set sub_bottom [expr {$m3_bottom - 1.6}]
set sub_top    [expr {$m3_top + 1.6}]
p_ring xm3_GND $sub_left $sub_bottom [expr {$m3_right + 1.6}] $sub_top
for {set y [expr {$sub_bottom + 1.0}]} {$y < $sub_top - 0.5} {set y [expr {$y + 2.0}]} {
    via1 $sub_left $y
    via2 $sub_left $y
}

set x [expr {$m3_right + 3.6}]
foreach net {A ISNS D} {
    spine $net $x
    set x [expr {$x + 1.0}]
}
spine VIN $x $sub_bottom $sub_top
spine GND $sub_left $sub_bottom $sub_top

finish_cell {VIN A D ISNS GND}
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
strap_resistors xr12

# M1/M2 quad
# A = M1 (diode), B = M2
set q_x -30.0
set q_bottom [quad xq $q_x [expr {$r_bottom - 5.0}] 25 4 {G A G} {G B D} VIN VIN]
set q_row1 [dict get $devices xq1 gy1]

# IS1/IS2 sinks
# The two halves of each long sink sit at the ends and the middle, so
# IS1 and IS2 share one centroid.
device_row xs [expr {$q_x - 2.0}] [expr {$q_bottom - 4.0}] {
    {p GND {
        {xmi1c nfet_g5v0d10v5 1.25  2 1 {VBNC i1_top G}}
        {xmi1a nfet_g5v0d10v5 5    20 1 {VBN  i1_mid i1_top}}
        {xmi2a nfet_g5v0d10v5 5    20 1 {VBN  i2_mid i2_top}}
        {xmi2b nfet_g5v0d10v5 5    20 1 {VBN  GND i2_mid}}
        {xmi1b nfet_g5v0d10v5 5    20 1 {VBN  GND i1_mid}}
        {xmi2c nfet_g5v0d10v5 1.25  2 1 {VBNC i2_top D}}
    }}
}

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
set cap_y [expr {$q_row1 - 12.5}]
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

# ------------------------------------------------------------
# hysteretic_comparator: R4/R5, M10, stages and select logic
# ------------------------------------------------------------
start_cell hysteretic_comparator
set c_x -40.0

# R4/R5 row
# ISNS runs through the 19 segments of R4 to MID and the 2 of R5 to GND,
# with a dummy at each end, all on the substrate.
resistors xr45 23 3 18 0 0 0
set r_top    [expr {[dict get $devices xr45 ring_top] + 1.2}]
set r_bottom [expr {[dict get $devices xr45 ring_bottom] - 1.2}]
track gnd_rt  GND  [expr {$r_top + 0.8}]
track gnd_rb  GND  [expr {$r_bottom - 0.8}]
track isns_rb ISNS [expr {$r_bottom - 1.6}]
foreach k {0 22} {
    head xr45 $k top gnd_rt
    head xr45 $k bottom gnd_rb
}
set segments {}
for {set k 1} {$k <= 21} {incr k} {lappend segments $k}
set r_end [string_of xr45 $segments $r_top $r_bottom rc {18 MID}]
head xr45 1 bottom isns_rb
head xr45 21 $r_end [expr {$r_end eq "top" ? "gnd_rt" : "gnd_rb"}]
tie [expr {[lindex [dict get $devices xr45 centers] 0] + 1.74}] \
    [dict get $devices xr45 ring_bottom] gnd_rb

# M10 beside R5
# M10 stands over R5's top head on MID, between R4's last head and R5's
# head on GND, and its dummy over the MID join, in their own substrate
# ring. Wide metal1 runs straight down from M10's drain to the MID head
# and from its sources, along the ring, to the GND head, so the loop
# through M10 holds no via and no spine.
set centers [dict get $devices xr45 centers]
set mid_x [lindex $centers 20]
set gnd_x [lindex $centers 21]
set head_y [expr {[dict get $devices xr45 head_top] - 0.3}]
set m10_ring_bottom [expr {[track_y gnd_rt] + 1.0}]
set cell [mos_cell nfet_g5v0d10v5 14 0.5 2]
lassign [lindex [dict get $shapes $cell] 0] - m10_diff_bottom
set m10_y [expr {$m10_ring_bottom + 1.5 - $m10_diff_bottom}]
mos xm10  nfet_g5v0d10v5 14 0.5 2 $mid_x $m10_y
mos xm10d nfet_g5v0d10v5 14 0.5 1 [expr {[lindex $centers 19] + 1.0}] $m10_y

set m10_gate_top [dict get $devices xm10 gy2]
track m10_hys  HYS   [expr {$m10_gate_top + 0.8}]
track m10_hysb hys_b [expr {$m10_gate_top + 1.6}]
gate xm10  m10_hys
gate xm10d m10_hysb
sd   xm10d 0 rc18
sd   xm10d 1 rc18

set m10_bottom [expr {[dict get $devices xm10 bottom] + 0.3}]
rect metal1 [expr {$mid_x - 0.25}] $head_y [expr {$mid_x + 0.25}] $m10_bottom
rect metal1 [expr {$gnd_x - 0.25}] $head_y [expr {$gnd_x + 0.25}] $m10_ring_bottom
rect metal1 [expr {$mid_x + 0.55}] [expr {$m10_ring_bottom - 0.4}] \
    [expr {$gnd_x + 0.25}] [expr {$m10_ring_bottom + 0.4}]
foreach k {0 2} {
    set x [lindex [dict get $devices xm10 strips] $k]
    rect metal1 [expr {$x - 0.13}] $m10_ring_bottom [expr {$x + 0.13}] $m10_bottom
}
set m10_cuts [list [list $mid_x 0.55]]
foreach x [dict get $devices xm10d strips] {lappend m10_cuts [list $x 0.3]}
p_ring xm10_GND [expr {[lindex [dict get $devices xm10d strips] 0] - 1.9}] $m10_ring_bottom \
    [expr {$gnd_x + 1.0}] [expr {$m10_gate_top + 2.8}] [dict create bottom $m10_cuts]
strap_resistors xr45 [list [list $mid_x 0.45] [list $gnd_x 0.45]]

# Gate resistors of M10 and its dummy
# xr9 and xr10 stand right of M10's ring with their top heads on M10's
# own gate tracks, so HYS and hys_b run no further than the switch.
# Their lower heads take hys_drive and hys_b_drive out to the spines,
# and their rings are tied to the GND track above R4 and R5.
set ring_gap 1.6
set res_x [expr {[dict get $devices xr45 ring_right] + $ring_gap}]
foreach {name net l id} {xr9 hys_drive 50 r9_drive xr10 hys_b_drive 100 r10_drive} {
    lassign [resistor_ring 0.35 $l 0p35] rx1 ry1 rx2 ry2
    set y [expr {[track_y m10_hys] - 1.2 - $ry2}]
    resistors $name 1 0.35 $l [expr {$res_x - $rx1}] $y 0 0p35
    set ring_bottom [dict get $devices $name ring_bottom]
    track $id $net [expr {$ring_bottom - 1.2}]
    foreach y [list [track_y $id] $ring_bottom] {
        dict for {other t} $tracks {
            if {$other ne $id && abs($y - [dict get $t y]) < 0.8} {error "$name at $y meets $other"}
        }
    }
    head $name 0 bottom $id
    tie [dict get $devices $name ring_left] [expr {[track_y gnd_rt] - 0.5}] gnd_rt
    strap_resistors $name
    set res_x [expr {[dict get $devices $name ring_right] + $ring_gap}]
}
head xr9  0 top m10_hys
head xr10 0 top m10_hysb

# Stage-1 input pair
# xp1s (A) and xp1r (B) as four 25/4 units each
set bottom [quad xi $c_x [expr {$r_bottom - 5.0}] 25 4 {ISNS tail1 pre_sense} {REF tail1 pre_ref} VIN VIN]

# Stage-1 tail, gain bias, standby switches and select logic
# The select nets run out to their spines between shield tracks, since
# the select nodes are light and an edge on one kicked its neighbours
# past the rails.
set select_p_gates  {VBP vbpc_run FORCE_EN +VIN force_en_b +VIN sel_force +VIN COMP +VIN
                     sel_comp +VIN hys_drive +VIN FORCE_VAL run_b RUN}
set select_p_strips {VIN tail1_c tail1 gain_bias_c gain_bias VBPC vbpc_run run_b +VIN
                     force_en_b +VIN sel_force +VIN sel_comp +VIN hys_drive +VIN hys_b_drive +VIN}
set bottom [device_row xf $c_x [expr {$bottom - 3.0}] {
    {n VIN {
        {xp1t  pfet_g5v0d10v5 10   10  1 {VBP        VIN         tail1_c}}
        {xp1c  pfet_g5v0d10v5 10    2  1 {vbpc_run   tail1_c     tail1}}
        {xp3b  pfet_g5v0d10v5 1.5  10  1 {VBP        VIN         gain_bias_c}}
        {xp3bc pfet_g5v0d10v5 1.5   2  1 {vbpc_run   gain_bias_c gain_bias}}
        {xp12p pfet_g5v0d10v5  1  0.5  1 {run_b      VBPC        vbpc_run}}
        {xp12o pfet_g5v0d10v5  1  0.5  1 {RUN        vbpc_run    VIN}}
        {xp11  pfet_g5v0d10v5  1  0.5  1 {RUN        VIN         run_b}}
        {xp6   pfet_g5v0d10v5  1  0.5  1 {FORCE_EN   VIN         force_en_b}}
        {xp7a  pfet_g5v0d10v5  1  0.5  1 {FORCE_EN   VIN         sel_force}}
        {xp7b  pfet_g5v0d10v5  1  0.5  1 {FORCE_VAL  VIN         sel_force}}
        {xp8a  pfet_g5v0d10v5  1  0.5  1 {force_en_b VIN         sel_comp}}
        {xp8b  pfet_g5v0d10v5  1  0.5  1 {COMP       VIN         sel_comp}}
        {xp9a  pfet_g5v0d10v5  1  0.5  1 {sel_force  VIN         hys_drive}}
        {xp9b  pfet_g5v0d10v5  1  0.5  1 {sel_comp   VIN         hys_drive}}
        {xp10  pfet_g5v0d10v5  1  0.5  1 {hys_drive  VIN         hys_b_drive}}
    }}
} $select_p_gates $select_p_strips]

# ------------------------------------------------------------
# Stage 2, gain stage and output inverters
# ------------------------------------------------------------
# These two rows follow the schematic's stage 2, gain stage and output
# chain. A device is {name type w l fingers {gate strips...}}, placed
# left to right. The replica unit sits between the two units of the
# first inverter, which it must match.
set gain_pmos {
    {n VIN {
        {xp3s  pfet_g5v0d10v5 2    0.5  1 {run_b     VIN            replica_source}}
        {xp12m pfet_g5v0d10v5 0.42 0.5  1 {RUN       VIN            gain_mir}}
        {xp2t  pfet_g5v0d10v5 12    10  1 {VBP       VIN            tail2_c}}
        {xp2c  pfet_g5v0d10v5 12     2  1 {run_b     tail2_c        tail2}}
        {xp3m  pfet_g5v0d10v5 2      4  1 {gain_mir  VIN            gain_mir}}
        {xp3o  pfet_g5v0d10v5 2      4  1 {gain_mir  VIN            gain_out}}
        {xp4   pfet_g5v0d10v5 0.42   4  1 {gain_out  VIN            gain_inv}}
        {xp3r  pfet_g5v0d10v5 0.42   4  1 {trip_ref  replica_source trip_ref}}
        {xp4s  pfet_g5v0d10v5 0.42   4  1 {gain_out  VIN            gain_inv}}
        {xp4a  pfet_g5v0d10v5 0.42 0.5  1 {gain_inv  VIN            schmitt_p}}
        {xp4b  pfet_g5v0d10v5 0.42 0.5  1 {gain_inv  schmitt_p      comp_b}}
        {xp4f  pfet_g5v0d10v5 0.42   3  1 {comp_b    schmitt_p      GND}}
        {xp5   pfet_g5v0d10v5 4    0.5  1 {comp_b    VIN            COMP}}
    }}
    {n tail2 {
        {xp2s  pfet_g5v0d10v5 20     4  1 {pre_sense tail2          dec_out}}
        {xp2r  pfet_g5v0d10v5 20     4  1 {pre_ref   tail2          dec_mirror}}
    }}
}
# The tail is drawn as two 8 um fingers to keep the row's height.
set gain_nmos {
    {p GND {
        {xn2r  nfet_g5v0d10v5 4      4  1 {dec_mirror GND        dec_mirror}}
        {xn2s  nfet_g5v0d10v5 4      4  1 {dec_mirror GND        dec_out}}
        {xn2d1 nfet_g5v0d10v5 0.5   20  1 {VIN        dec_out    dec_mirror}}
        {xn3t  nfet_g5v0d10v5 8      2  2 {gain_bias  GND        gain_tail  GND}}
        {xn3   nfet_g5v0d10v5 8      2  1 {dec_out    gain_mir   gain_tail}}
        {xn3o  nfet_g5v0d10v5 8      2  1 {dec_mirror gain_tail  gain_out}}
        {xn12g nfet_g5v0d10v5 0.42 0.5  1 {run_b      gain_out   GND}}
        {xn4   nfet_g5v0d10v5 0.42   4  1 {gain_out   GND        gain_inv}}
        {xn3r  nfet_g5v0d10v5 0.42   4  1 {trip_ref   GND        trip_ref}}
        {xn4s  nfet_g5v0d10v5 0.42   4  1 {gain_out   GND        gain_inv}}
        {xn4a  nfet_g5v0d10v5 0.42 0.5  1 {gain_inv   GND        schmitt_n}}
        {xn4b  nfet_g5v0d10v5 0.42 0.5  1 {gain_inv   schmitt_n  comp_b}}
        {xn4f  nfet_g5v0d10v5 0.42   3  1 {comp_b     schmitt_n  VIN}}
        {xn5   nfet_g5v0d10v5 2    0.5  1 {comp_b     GND        COMP}}
    }}
}

# Track order
# A fast node of the output chain has only quiet neighbours, or ones
# that move the same way at a trip. A neighbour that moves the other way
# kicks the slow gain node back across its threshold, and DRV chattered
# in the trip bench while comp_b ran beside gain_inv.
set pmos_gates  {pre_ref comp_b VBP gain_out trip_ref run_b gain_inv gain_mir pre_sense RUN}
set pmos_strips {gain_mir dec_mirror gain_inv COMP VIN gain_out tail2_c trip_ref
                 tail2 schmitt_p comp_b GND dec_out replica_source}
set nmos_gates  {comp_b VIN dec_out gain_out trip_ref dec_mirror gain_inv gain_bias run_b}
set nmos_strips {gain_mir dec_mirror gain_inv COMP GND gain_out gain_tail trip_ref
                 schmitt_n comp_b VIN dec_out}
set bottom [device_row xg $c_x [expr {$bottom - 3.0}] $gain_pmos $pmos_gates $pmos_strips]
set bottom [device_row xh $c_x [expr {$bottom - 4.0}] $gain_nmos $nmos_gates $nmos_strips]

# Gain shunt
# The five 0.35/50 segments stand left of both rows. Their ends and ring
# tie reach out to the rows' own tracks, since any new track that ran on
# to a spine would cross the rows' tracks. The joins stay local.
set rg_top    [track_y xg_g_trip_ref]
set rg_bottom [track_y xh_s_gain_out]
# The row is raised 0.4 um from the middle of its two end tracks so that
# its lower join clears the GND track below it.
resistors xrg 5 0.35 50 [expr {$c_x - 9.0}] [expr {($rg_top + $rg_bottom) / 2.0 + 0.4}] 0 0p35
set rg_join_top    [expr {[dict get $devices xrg ring_top] + 1.2}]
set rg_join_bottom [expr {[dict get $devices xrg ring_bottom] - 1.2}]
foreach y [list $rg_join_top $rg_join_bottom] {
    foreach id {xg_g_trip_ref xh_s_gain_out xh_s_GND} {
        if {abs($y - [track_y $id]) < 0.8} {error "gain shunt track at $y meets $id"}
    }
}
set rg_end [string_of xrg {0 1 2 3 4} $rg_join_top $rg_join_bottom rg \
    {0 gain_r1 1 gain_r2 2 gain_r3 3 gain_r4}]
head xrg 0 bottom xh_s_gain_out
head xrg 4 $rg_end xg_g_trip_ref
tie [dict get $devices xrg ring_left] [dict get $devices xrg ring_bottom] xh_s_GND
strap_resistors xrg

# ------------------------------------------------------------
# Stage-1 loads, select logic and gain bias
# ------------------------------------------------------------
set select_n_gates  {pre_sense pre_ref +GND FORCE_EN +GND force_en_b +GND sel_force +GND COMP +GND
                     sel_comp +GND hys_drive +GND FORCE_VAL RUN gain_bias}
set select_n_strips {GND pre_sense pre_ref +GND force_en_b +GND sel_force +GND sel_comp +GND
                     hys_drive +GND hys_b_drive +GND nand7 nand8 nand9 run_b gain_bias}
set bottom [device_row xl $c_x [expr {$bottom - 3.0}] {
    {p GND {
        {xn1s  nfet_g5v0d10v5 4     10  1 {pre_sense  GND       pre_sense}}
        {xn1r  nfet_g5v0d10v5 4     10  1 {pre_ref    GND       pre_ref}}
        {xn6   nfet_g5v0d10v5 1    0.5  1 {FORCE_EN   GND       force_en_b}}
        {xn7a  nfet_g5v0d10v5 1    0.5  1 {FORCE_EN   sel_force nand7}}
        {xn7b  nfet_g5v0d10v5 1    0.5  1 {FORCE_VAL  nand7     GND}}
        {xn8a  nfet_g5v0d10v5 1    0.5  1 {force_en_b sel_comp  nand8}}
        {xn8b  nfet_g5v0d10v5 1    0.5  1 {COMP       nand8     GND}}
        {xn9a  nfet_g5v0d10v5 1    0.5  1 {sel_force  hys_drive nand9}}
        {xn9b  nfet_g5v0d10v5 1    0.5  1 {sel_comp   nand9     GND}}
        {xn10  nfet_g5v0d10v5 0.5  0.5  1 {hys_drive  GND       hys_b_drive}}
        {xn11  nfet_g5v0d10v5 0.5  0.5  1 {RUN        GND       run_b}}
        {xn6c  nfet_g5v0d10v5 3      5  1 {force_en_b GND       GND}}
        {xn7c  nfet_g5v0d10v5 3      5  1 {sel_force  GND       GND}}
        {xn8c  nfet_g5v0d10v5 2      5  1 {sel_comp   GND       GND}}
        {xn3b  nfet_g5v0d10v5 4      2  2 {gain_bias  gain_bias GND       gain_bias}}
    }}
} $select_n_gates $select_n_strips]

# Local spines of the output chain
# The first inverter, the replica and the Schmitt stage sit at the right
# end of the p row's VIN ring and the middle of the n row, so their nets
# join on spines between the two, not on the spines beyond the rows. The
# long tracks out to those spines put 57 fF on gain_inv and 75 fF on
# gain_out and made td_low miss on the drawn core. dec_out joins there
# too, since the gain stage's input sits beside the chain. trip_ref,
# gain_out, dec_out and comp_b, which move the same way at a trip, stand
# side by side, and gain_inv, which moves the other way, stands 3 um off
# (4.7 fF to trip_ref at a 1 um pitch, 2.0 fF here, most of it where
# tracks cross).
set chain_x [expr {([dict get $devices xp5 gx2] + [dict get $devices xn4 gx1]) / 2.0}]
spine gain_inv [expr {$chain_x - 3.5}]
spine trip_ref [expr {$chain_x - 0.5}]
spine gain_out [expr {$chain_x + 0.5}]
spine dec_out  [expr {$chain_x + 1.5}]
spine comp_b   [expr {$chain_x + 2.5}]

# Spines
# The preamplifier's outputs stand side by side between the GND and VBP
# spines, so that an edge on a spine couples onto both alike or onto
# neither. The hys_b spine beside pre_ref put 8.3 fF on it against
# 0.3 fF on pre_sense. The other spines keep the gain node and the
# replica between static nets, and the chain's fast nodes beside nets
# that move the same way at a trip, as in the gain rows.
set ports {VIN GND VBP VBPC VBN REF ISNS FORCE_EN FORCE_VAL RUN COMP HYS}
set x -1e9
dict for {id t} $tracks {set x [expr {max($x, [dict get $t x2])}]}
set x [expr {$x + 3.0}]
set spine_order {VIN GND pre_sense pre_ref VBP VBPC VBN REF ISNS FORCE_VAL FORCE_EN RUN
                   force_en_b +GND sel_force run_b COMP +GND sel_comp gain_bias hys_drive +GND
                   hys_b_drive HYS tail1}
foreach net $spine_order {
    if {[string index $net 0] ne "+"} {spine $net $x}
    set x [expr {$x + 1.0}]
}
spines_from $x {vbpc_run gain_mir gain_inv dec_mirror}

# Select spine shields
# Each shield spans the spines on either side of it.
set k 0
foreach net $spine_order {
    if {$net eq "+GND"} {
        set x [dict get $spines [lindex $spine_order [expr {$k - 1}]] x]
        shield_spine [expr {$x + 1.0}] [lrange $spine_order [expr {$k - 1}] [expr {$k + 1}]] xl_s_GND
    }
    incr k
}
extend_shields

finish_cell $ports
write_cell

quit -noprompt
