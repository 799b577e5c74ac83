# Charge integrator leaf cells, run by make layout

# Rows of transistors and of MIM units alternate with routing channels. A
# transistor's gate leaves upwards and its drain and source bars downwards,
# each on a Metal2 riser to a Metal3 track of the channel, and a net that
# needs more than one channel gets a Metal4 spine at the side (p side left,
# n side right). Generated cells are centred on their origin.

proc f {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

# A dry pass records the pins and draws nothing.
set dry 0

proc rect {layer x0 y0 x1 y1} {
    if {$::dry} return
    box values [f $x0] [f $y0] [f $x1] [f $y1]
    paint $layer
}

array set made {}
proc gen {args} {
    global made
    if {![info exists made($args)]} {
        set made($args) [magic::gencell_makecell {*}$args]
    }
    return $made($args)
}

proc put {cell x y} {
    if {$::dry} return
    box values 0 0 0 0
    getcell $cell child 0 0 parent [f $x] [f $y]
}

proc via {bottom top x y} {
    put [gen sg13g2::via metalbot $bottom metaltop $top] $x $y
}

# pins: net x y direction row
proc pin {net x y direction} {
    global pins row_index
    lappend pins [list $net $x $y $direction $row_index]
}

# one transistor, diffusion from x to the right, bottom edge at yb
proc device {type w l nf net_d net_g net_s x yb} {
    set pitch [expr {$l + 0.38}]
    set xc [expr {$x + 0.15 + $nf * $pitch / 2.0}]
    put [gen sg13g2::sg13_lv_${type}mos w $w l $l nf $nf botc 0 conn_gates 1 \
             viasrc 0 viadrn 0 viagate 0] $xc [expr {$yb + $w / 2.0 + 0.095}]
    set yd [expr {$yb - 0.45}]
    set ys [expr {$yb - 1.0}]
    set strip_bottom [expr {$yb + 0.07}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            rect metal1 [expr {$xs - 0.13}] [expr {$yd - 0.105}] [expr {$xs + 0.13}] $strip_bottom
            via metal1 metal2 $xs $yd
            set drain_end $xs
        } else {
            rect metal1 [expr {$xs - 0.13}] [expr {$ys - 0.105}] [expr {$xs + 0.13}] $strip_bottom
            set source_end $xs
        }
    }
    set x0 [expr {$xc - $nf * $pitch / 2.0}]
    set x1 [expr {$x0 + $pitch}]
    rect metal2 [expr {$x0 - 0.1}] [expr {$yd - 0.145}] [expr {$drain_end + 0.1}] [expr {$yd + 0.145}]
    rect metal1 [expr {$x1 - 0.13}] [expr {$ys - 0.105}] [expr {$source_end + 0.13}] [expr {$ys + 0.105}]
    via metal1 metal2 $x1 $ys
    set yg [expr {$yb + $w + 0.25}]
    via metal1 metal2 $xc $yg
    pin $net_d $x0 $yd down
    pin $net_s $x1 $ys down
    pin $net_g $xc $yg up
    return [expr {$x + 0.3 + $nf * $pitch}]
}

# one MIM unit, plate bottom at yb; top plate on the left stack, bottom on
# the right, or the other way round on the n side
proc capacitor {w net_top net_bottom x yb} {
    global right
    set xc [expr {$x + 0.6 + $w / 2.0}]
    put [gen sg13g2::cap_cmim w $w l $w] $xc [expr {$yb + 0.6 + $w / 2.0}]
    set ystack [expr {$yb - 1.5}]
    set xtop [expr {$x + 1.6}]
    set xbottom [expr {$x + $w + 0.3}]
    if {$net_top in $right || $net_bottom in $right} {
        set xtop [expr {$x + $w - 0.4}]
        set xbottom [expr {$x + 0.9}]
    }
    via metal2 metal6 $xtop $ystack
    rect metal6 [expr {$xtop - 0.82}] [expr {$ystack - 0.82}] [expr {$xtop + 0.82}] [expr {$yb + 1.6}]
    via metal2 metal5 $xbottom $ystack
    rect metal5 [expr {$xbottom - 0.5}] [expr {$ystack - 0.15}] [expr {$xbottom + 0.5}] [expr {$yb + 0.1}]
    pin $net_top $xtop $ystack down
    pin $net_bottom $xbottom $ystack down
    return [expr {$x + $w + 1.2}]
}

# substrate or well tap strip along a row, tied on the left
proc tap {type net x0 x1 y} {
    if {$::dry} {
        pin $net [expr {$x0 + 0.4}] [expr {$y + 0.08}] up
        return
    }
    box values [f $x0] [f $y] [f $x1] [f [expr {$y + 0.16}]]
    if {$type eq "n"} {
        sg13g2::subconn_draw
    } else {
        paint nsc
        box grow c 0.07
        paint nsd
        box values [f [expr {$x0 - 0.05}]] [f $y] [f [expr {$x1 + 0.05}]] [f [expr {$y + 0.16}]]
        paint metal1
    }
    via metal1 metal2 [expr {$x0 + 0.4}] [expr {$y + 0.08}]
    pin $net [expr {$x0 + 0.4}] [expr {$y + 0.08}] up
}

# row extents below yb and above yb + tallest device
proc row_extent {row} {
    lassign $row kind gap items
    set wmax 0
    foreach item $items {
        set wmax [expr {max($wmax, [lindex $item 0])}]
    }
    switch $kind {
        cap  { return [list 2.5 [expr {$wmax + 1.2}]] }
        tail { return [list 3.0 [expr {$wmax + 2.4}]] }
        p    { return [list 1.2 [expr {$wmax + 1.5}]] }
        default { return [list 1.2 [expr {$wmax + 1.3}]] }
    }
}

proc row_nets {row} {
    lassign $row kind gap items
    set down {}
    set up {}
    foreach item $items {
        if {$kind eq "cap"} {
            lappend down [lindex $item 1] [lindex $item 2]
        } else {
            lassign $item w l nf d g s
            lappend down $d $s
            lappend up $g
        }
    }
    switch $kind {
        n    { lappend up vss }
        p    { lappend up vdd }
        tail { lappend up tail vss }
    }
    return [list [lsort -unique $down] [lsort -unique $up]]
}

proc row_width {row} {
    lassign $row kind gap items
    set width [expr {-$gap}]
    foreach item $items {
        if {$kind eq "cap"} {
            set width [expr {$width + [lindex $item 0] + 1.2 + $gap}]
        } else {
            lassign $item w l nf
            set width [expr {$width + 0.3 + $nf * ($l + 0.38) + $gap}]
        }
    }
    return $width
}

# one row from x; items are {w l nf d g s} or, in a capacitor row, {w top bottom}
proc draw_row {row x yb} {
    lassign $row kind gap items
    set wmax 0
    foreach item $items {
        set wmax [expr {max($wmax, [lindex $item 0])}]
    }
    set x0 $x
    foreach item $items {
        if {$kind eq "cap"} {
            lassign $item w top bottom
            set x [expr {[capacitor $w $top $bottom $x $yb] + $gap}]
        } else {
            lassign $item w l nf d g s
            set type [expr {$kind eq "n" ? "n" : "p"}]
            set x [expr {[device $type $w $l $nf $d $g $s $x $yb] + $gap}]
        }
    }
    set xend [expr {$x - $gap + 0.3}]
    set yt [expr {$yb + $wmax + 0.9}]
    set xtap [expr {$x0 - 1.3}]
    switch $kind {
        n { tap n vss $xtap $xend $yt }
        p {
            tap p vdd $xtap $xend $yt
            rect nwell [expr {$xtap - 0.5}] [expr {$yb - 0.5}] [expr {$xend + 0.5}] [expr {$yt + 0.55}]
        }
        tail {
            # n-well ring on tail inside, substrate ring outside
            box values [f $xtap] [f [expr {$yb - 1.55}]] [f [expr {$xend + 0.6}]] [f $yt]
            sg13g2::nwell_draw
            via metal1 metal2 [expr {$x0 - 0.7}] $yt
            pin tail [expr {$x0 - 0.7}] $yt up
            box values [f [expr {$x0 - 2.5}]] [f [expr {$yb - 2.75}]] [f [expr {$xend + 1.8}]] [f [expr {$yt + 1.2}]]
            sg13g2::subconn_guard_draw
            via metal1 metal2 [expr {$x0 - 0.1}] [expr {$yt + 1.2}]
            pin vss [expr {$x0 - 0.1}] [expr {$yt + 1.2}] up
        }
    }
    return $xend
}

# Nets of a channel: only from the row above, from both rows, only from below
proc channel_groups {down_above up_below} {
    set both {}
    set above {}
    set below {}
    foreach net $down_above {
        if {$net in $up_below} { lappend both $net } else { lappend above $net }
    }
    foreach net $up_below {
        if {$net ni $down_above} { lappend below $net }
    }
    return [list $above $both $below]
}

# Track order in a channel: nets coming down from the row above, nets from
# both sides, then nets coming up from the row below, so that risers from
# the two rows never run side by side. The p-side nets of the first list
# go on top and their n-side twins, in mirror order, at the bottom of the
# nets from above. Empty tracks keep the two sides apart where nothing else
# lies between them, and keep both apart from the gates below.
proc channel_order {down_above up_below first} {
    lassign [channel_groups $down_above $up_below] above both below
    set top {}
    set bottom {}
    foreach {p n} $first {
        if {$p in $above} { lappend top $p }
        if {$n in $above} { set bottom [linsert $bottom 0 $n] }
    }
    set order $top
    foreach net $above {
        if {$net ni $top && $net ni $bottom} { lappend order $net }
    }
    if {[llength $order] == [llength $top] && $top ne {} && $bottom ne {}} {
        lappend order {}
    }
    set order [concat $order $bottom]
    if {[llength $above] > 0 && [llength [concat $both $below]] > 0} {
        lappend order {}
    }
    return [concat $order $both $below]
}

# Levels of a channel in a mirrored cell. Twins whose tracks stay on their
# own halves share a level, so the channel is its own mirror image and a
# shared net couples to both sides alike. Other twins span the whole width
# and go p on top and n at the bottom, as far as each other from the busy
# shared nets in the middle, with the level pairs and quiet nets split
# between the two sides.
proc mirrored_levels {nets k twins quiet} {
    global extent
    set top {}
    set pairs {}
    set bottom {}
    set sided {}
    foreach {p n} $twins {
        lappend sided $p $n
        if {$p in $nets && $n in $nets &&
            [lindex $extent($k,$p) 1] + 0.6 < [lindex $extent($k,$n) 0]} {
            lappend pairs [list $p $n]
            continue
        }
        if {$p in $nets} { lappend top $p }
        if {$n in $nets} { set bottom [linsert $bottom 0 $n] }
    }
    set calm {}
    foreach net $quiet {
        if {$net in $nets} { lappend calm $net }
    }
    set busy {}
    foreach net [lsort $nets] {
        if {$net ni $sided && $net ni $quiet} { lappend busy $net }
    }
    set half_pairs [expr {[llength $pairs] / 2}]
    set half_calm [expr {[llength $calm] / 2}]
    return [concat $top [lrange $calm 0 [expr {$half_calm - 1}]] \
                [lrange $pairs 0 [expr {$half_pairs - 1}]] $busy \
                [lrange $pairs $half_pairs end] [lreverse [lrange $calm $half_calm end]] $bottom]
}

proc mirrored_order {down_above up_below k twins quiet} {
    lassign [channel_groups $down_above $up_below] above both below
    set order [mirrored_levels $above $k $twins $quiet]
    if {[llength $above] > 0 && [llength [concat $both $below]] > 0} {
        lappend order {}
    }
    return [concat $order [mirrored_levels $both $k $twins $quiet] \
                [mirrored_levels $below $k $twins $quiet]]
}

# Track ends over the sorted pin and spine positions. A short track grows
# away from the axis on the n side, to mirror its p twin.
proc track_ends {xs grow_right} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$grow_right} {
        return [list [expr {$first - 0.145}] [expr {max($last, $first + 1.0) + 0.145}]]
    }
    return [list [expr {min($first, $last - 1.0) - 0.145}] [expr {$last + 0.145}]]
}

# twins lists p and n nets in pairs for a cell drawn as its own mirror
# image, and quiet the reference nets that go next to the twins
proc draw_cell {name rows ports first right_side {twins {}} {quiet {}}} {
    global pins row_index right dry extent
    set right $right_side
    load $name
    set width 0
    foreach row $rows {
        set width [expr {max($width, [row_width $row])}]
    }
    set axis [expr {1.6 + $width / 2.0}]
    set nrows [llength $rows]
    set device_left {}
    set device_right {}
    for {set k 0} {$k < $nrows} {incr k} {
        set row [lindex $rows $k]
        set row_x($k) [expr {1.6 + round(($width - [row_width $row]) * 50.0) / 100.0}]
        if {[lindex $row 0] ne "cap"} {
            lappend device_left $row_x($k)
            lappend device_right [expr {$row_x($k) + [row_width $row]}]
            set device_channel [expr {$k + 1}]
        }
    }

    # Spines for nets in more than one channel. Nets that stay among the
    # transistors get theirs beside the transistor rows, the rest go
    # outside the capacitor rows.
    set inner_left [expr {[::tcl::mathfunc::min {*}$device_left] - 1.5}]
    set inner_right [expr {[::tcl::mathfunc::max {*}$device_right] + 3.5}]
    set edge_left -1.2
    set edge_right [expr {$width + 4.1}]
    set sided {}
    array unset twin
    foreach {p n} $twins {
        lappend sided $p $n
        set twin($p) $n
    }

    # mirrored cell: pins first, then spines and track ends, before any y is known
    if {$twins ne ""} {
        set dry 1
        set pins {}
        for {set k 0} {$k < $nrows} {incr k} {
            set row_index $k
            draw_row [lindex $rows $k] $row_x($k) 0.0
        }
        set dry 0
        foreach p $pins {
            lassign $p net x ypin direction k
            if {$direction eq "up"} { incr k }
            lappend dry_channels($net) $k
            lappend dry_x($k,$net) $x
        }

        # A shared net gets a spine on each side, a p net on the left and
        # its twin at the mirror place on the right.
        foreach net [lsort [array names dry_channels]] {
            set list [lsort -unique -integer $dry_channels($net)]
            if {[llength $list] < 2 || ($net in $sided && ![info exists twin($net)])} continue
            set reach [expr {[lindex $list end] <= $device_channel ? "inner" : "outer"}]
            lappend group($reach) $net
        }
        set x $inner_left
        foreach reach {inner outer} {
            if {$reach eq "outer"} { set x [expr {min($x, $edge_left)}] }
            foreach net [expr {[info exists group($reach)] ? $group($reach) : {}}] {
                set mirror [expr {2.0 * $axis - $x}]
                if {[info exists twin($net)]} {
                    set spine_x($net) $x
                    set spine_x($twin($net)) $mirror
                } else {
                    set spine_x($net) [list $x $mirror]
                }
                set x [expr {$x - 0.6}]
            }
        }
        foreach key [array names dry_x] {
            lassign [split $key ,] k net
            set xs $dry_x($key)
            if {[info exists spine_x($net)]} { lappend xs {*}$spine_x($net) }
            set extent($key) [track_ends [lsort -real $xs] [expr {$net in $sided && ![info exists twin($net)]}]]
        }
    }

    # channels and rows from the bottom up
    set pins {}
    set y 0.0
    set up_below {}
    for {set k 0} {$k <= $nrows} {incr k} {
        set down_above {}
        if {$k < $nrows} {
            set down_above [lindex [row_nets [lindex $rows $k]] 0]
        }
        if {$twins ne ""} {
            set order [mirrored_order $down_above $up_below $k $twins $quiet]
        } else {
            set order [channel_order $down_above $up_below $first]
        }
        # In a mirrored cell the channel above a capacitor row gets 1.5 um
        # more at its bottom. Otherwise its lowest track runs 0.5 um from the
        # bottom plate below and takes more of that plate's coupling than the
        # top track takes from the via stacks above.
        if {$twins ne "" && $k > 0 && [lindex $rows $k-1 0] eq "cap"} {
            set y [expr {$y + 1.5}]
        }
        set ytrack [expr {$y + 0.6 + 0.5 * ([llength $order] - 1)}]
        foreach level $order {
            foreach net $level {
                set track($k,$net) $ytrack
            }
            set ytrack [expr {$ytrack - 0.5}]
        }
        set y [expr {$y + 0.7 + 0.5 * [llength $order]}]
        if {$k < $nrows} {
            set row [lindex $rows $k]
            lassign [row_extent $row] below above
            set row_index $k
            set yb [expr {$y + $below}]
            draw_row $row $row_x($k) $yb
            set y [expr {$yb + $above}]
            set up_below [lindex [row_nets $row] 1]
        }
    }

    # risers
    foreach p $pins {
        lassign $p net x ypin direction k
        if {$direction eq "up"} { incr k }
        set yt $track($k,$net)
        rect metal2 [expr {$x - 0.1}] [expr {min($ypin, $yt)}] [expr {$x + 0.1}] [expr {max($ypin, $yt)}]

        # a riser from the other side that lands next to this one shares its via
        set near {}
        foreach xv [expr {[info exists span($k,$net)] ? $span($k,$net) : {}}] {
            if {abs($xv - $x) < 0.5} { set near $xv }
        }
        if {$near eq ""} {
            via metal2 metal3 $x $yt
        } else {
            rect metal2 [expr {min($x, $near) - 0.1}] [expr {$yt - 0.145}] [expr {max($x, $near) + 0.1}] [expr {$yt + 0.145}]
        }
        lappend span($k,$net) $x
        lappend channels($net) $k
        if {![info exists label_at($net)]} {
            set label_at($net) [list $x [expr {($ypin + $yt) / 2.0}]]
        }
    }

    # spines on the p side left, on the n side right
    set spines {}
    foreach net [lsort [array names channels]] {
        set list [lsort -unique -integer $channels($net)]
        if {[llength $list] < 2} continue
        lappend spines $net
        if {$twins ne ""} continue
        set side [expr {$net in $right ? "right" : "left"}]
        set reach [expr {[lindex $list end] <= $device_channel ? "inner" : "outer"}]
        lappend group($reach,$side) $net
    }
    if {$twins eq ""} {
        foreach side {left right} sign {-1 1} {
            set x [set inner_$side]
            foreach reach {inner outer} {
                if {$reach eq "outer"} {
                    set edge [set edge_$side]
                    set x [expr {$sign < 0 ? min($x, $edge) : max($x, $edge)}]
                }
                foreach net [expr {[info exists group($reach,$side)] ? $group($reach,$side) : {}}] {
                    set spine_x($net) $x
                    set x [expr {$x + 0.6 * $sign}]
                }
            }
        }
    }
    foreach net $spines {
        set list [lsort -unique -integer $channels($net)]
        foreach xs $spine_x($net) {
            set ys {}
            foreach k $list {
                lappend span($k,$net) $xs
                lappend ys $track($k,$net)
                via metal3 metal4 $xs $track($k,$net)
            }
            rect metal4 [expr {$xs - 0.1}] [::tcl::mathfunc::min {*}$ys] [expr {$xs + 0.1}] [::tcl::mathfunc::max {*}$ys]
        }
    }

    # tracks, those of shared nets in a mirrored cell as wide as their mirror image
    foreach key [array names span] {
        lassign [split $key ,] k net
        set grow_right [expr {$twins ne "" && $net in $sided && ![info exists twin($net)]}]
        lassign [track_ends [lsort -real $span($key)] $grow_right] x0 x1
        if {$twins ne "" && $net ni $sided} {
            lassign [list [expr {min($x0, 2.0 * $axis - $x1)}] [expr {max($x1, 2.0 * $axis - $x0)}]] x0 x1
        }
        rect metal3 $x0 [expr {$track($key) - 0.1}] $x1 [expr {$track($key) + 0.1}]
    }

    # ports, labelled on a riser
    set index 1
    foreach net $ports {
        lassign $label_at($net) x y
        box values [f $x] [f $y] [f $x] [f $y]
        label $net FreeSans 1 0 0 0 c metal2
        port make $index
        incr index
    }

    # inner nets, labelled so that the extracted netlist keeps the schematic's names
    foreach net [lsort [array names label_at]] {
        if {$net in $ports} continue
        lassign $label_at($net) x y
        box values [f $x] [f $y] [f $x] [f $y]
        label $net FreeSans 1 0 0 0 c metal2
    }
    puts "$name: [llength $pins] pins, [llength $spines] spines"
    gds write build/gds/$name.gds
}

file mkdir build/gds

# cint_ota

set pair_a {5 0.4 2 foldn inp tail}
set pair_b {5 0.4 2 foldp inn tail}
set pair_dummy {5 0.4 2 tail tail tail}
set sink_a {4 2 2 foldp bias_n vss}
set sink_b {4 2 2 foldn bias_n vss}
set sink_dummy {4 2 2 vss vss vss}

draw_cell cint_ota [list \
    [list n 0.8 [list \
        {4 2 1 bias_n bias_n vss} $sink_dummy \
        $sink_a $sink_b $sink_b $sink_a $sink_a $sink_b $sink_b $sink_a $sink_a $sink_b $sink_b $sink_a \
        $sink_dummy {4 2 1 cascode_p bias_n vss}]] \
    [list n 0.8 { \
        {1 0.13 1 sample_p p1 outp} {1 0.13 1 sample_p p3 vcmc} \
        {5 0.5 4 outp cascode_n foldp} {5 0.5 1 cascode_n cascode_n replica} \
        {1 1 1 replica cascode_n vss} {5 0.5 4 outn cascode_n foldn} \
        {1 0.13 1 sample_n p3 vcmc} {1 0.13 1 sample_n p1 outn}}] \
    [list p 0.8 { \
        {2 0.13 1 sample_b p1b cmfb_sense} {2 0.13 1 sample_b p3b ib_cint} \
        {1 2 1 cascode_p cascode_p vdd} {3 0.5 4 ib_cint ib_cint vdd} \
        {3 0.5 2 bias_n ib_cint vdd} {3 0.5 2 cascode_n ib_cint vdd} \
        {3 0.5 6 topp cmfb_gate vdd} {5 0.3 2 outp cascode_p topp} \
        {5 0.3 2 outn cascode_p topn} {3 0.5 6 topn cmfb_gate vdd} \
        {3 0.5 36 tail ib_cint vdd}}] \
    [list tail 0.8 [list \
        $pair_dummy $pair_a $pair_b $pair_b $pair_a $pair_a $pair_b $pair_b $pair_a $pair_a $pair_b $pair_b $pair_a $pair_dummy]] \
    [list cap 1.0 { \
        {9.95 cmfb_sense outp} {12.86 sample_p sample_b} \
        {12.86 sample_n sample_b} {9.95 cmfb_sense outn}}] \
    ] {inp inn outp outn vcmc ib_cint p1 p1b p3 p3b cmfb_sense cmfb_gate vdd vss} \
    {outp outn sample_p sample_n} {outn foldn topn sample_n}

# cint_switches

# The n side is the p side mirrored, device for device.
proc mirrored {left centre right} {
    return [concat $left $centre [lreverse $right]]
}

set cf {12.87}
set cds {15.785}
set cx {18.23}

draw_cell cint_switches [list \
    [list n 0.8 [mirrored { \
        {1 0.13 1 stator_top cal vrl} {0.5 0.13 1 pull_top fb_bottomb vrl} \
        {2 0.13 2 pull_top fb_bottom vss} {2 0.13 2 stator_top fb_bottom pull_top} \
        {2 0.13 2 dummy_top chopb dummy1} {2 0.13 2 dummy_top chop dummy2} \
        {2 0.13 2 electrode_top cal dummy_top} {2 0.13 2 electrode_top stator_link stator_top}} { \
        {2 0.13 2 vss rotor_vss rotor_drive} {2 0.13 1 rotor_drive p1 vrl} \
        {2 0.13 1 rotor_drive p23 vrh} {1 0.13 1 rotor cal vrl} {1 0.13 1 dummy_rotor calb vrl}} { \
        {1 0.13 1 stator_bottom cal vrl} {0.5 0.13 1 pull_bottom fb_topb vrl} \
        {2 0.13 2 pull_bottom fb_top vss} {2 0.13 2 stator_bottom fb_top pull_bottom} \
        {2 0.13 2 dummy_bottom chopb dummy2} {2 0.13 2 dummy_bottom chop dummy1} \
        {2 0.13 2 electrode_bottom cal dummy_bottom} {2 0.13 2 electrode_bottom stator_link stator_bottom}}]] \
    [list n 0.8 [mirrored { \
        {2 0.13 1 electrode_top electrode_reset vrl} {2 0.13 1 electrode_top p23 sp} \
        {2 0.13 1 sp p1 vrl} {2 0.13 2 gp p1 vp}} { \
        {2 0.13 1 vrh p1 cx_drive} {2 0.13 2 rotor_drive calb rotor} \
        {2 0.13 2 rotor_drive cal dummy_rotor} {2 0.13 2 vrl p2 cx_drive}} { \
        {2 0.13 1 electrode_bottom electrode_reset vrl} {2 0.13 1 electrode_bottom p23 sn} \
        {2 0.13 1 sn p1 vrl} {2 0.13 2 gn p1 vn}}]] \
    [list p 0.8 [mirrored { \
        {2 0.13 2 stator_top fb_topb vfb} {4 0.13 1 electrode_top p23b sp} \
        {4 0.13 1 sp p1b vrl} {4 0.13 2 gp p1b vp}} { \
        {4 0.13 1 vrl p1b rotor_drive} {4 0.13 4 rotor_drive p23b vrh} \
        {4 0.13 4 rotor_drive cal rotor} {4 0.13 4 rotor_drive calb dummy_rotor} \
        {4 0.13 4 cx_drive p1b vrh} {2 0.13 2 vrl p2b cx_drive}} { \
        {2 0.13 2 stator_bottom fb_bottomb vfb} {4 0.13 1 electrode_bottom p23b sn} \
        {4 0.13 1 sn p1b vrl} {4 0.13 2 gn p1b vn}}]] \
    [list cap 1.0 [list "$cf sp vp" "$cf sn vn"]] \
    [list cap 1.0 [list "$cf sn vn" "$cf sp vp"]] \
    [list cap 1.0 [list "$cds gp sp" "$cds gn sn" "$cds gp sp" "$cds gn sn"]] \
    [list cap 1.0 [list "$cds gn sn" "$cds gp sp" "$cds gn sn" "$cds gp sp"]] \
    [list cap 1.0 [list "$cx sp cx_drive" "$cx sn cx_drive" "$cx sp cx_drive" "$cx sn cx_drive"]] \
    [list cap 1.0 [list "$cx sn cx_drive" "$cx sp cx_drive" "$cx sn cx_drive" "$cx sp cx_drive"]] \
    [list cap 1.0 [list "$cx dummy1 dummy_rotor" "$cx dummy2 dummy_rotor" "$cx dummy1 dummy_rotor" "$cx dummy2 dummy_rotor"]] \
    [list cap 1.0 [list "$cx dummy2 dummy_rotor" "$cx dummy1 dummy_rotor" "$cx dummy2 dummy_rotor" "$cx dummy1 dummy_rotor"]] \
    ] {rotor stator_top stator_bottom sp sn gp gn vp vn vrl vrh vfb \
       p1 p1b p2 p2b p23 p23b rotor_vss fb_top fb_topb fb_bottom fb_bottomb \
       stator_link electrode_reset cal calb chop chopb vdd vss} \
    {sp sn gp gn vp vn dummy1 dummy2} \
    {sn gn vn electrode_bottom stator_bottom dummy_bottom pull_bottom dummy2 fb_top fb_bottomb} \
    {sp sn gp gn vp vn dummy1 dummy2 electrode_top electrode_bottom stator_top stator_bottom \
     dummy_top dummy_bottom pull_top pull_bottom fb_bottom fb_top fb_topb fb_bottomb} \
    {vss vrl vrh vfb vdd}

quit -noprompt
