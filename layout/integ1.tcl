set out build/layout
file mkdir $out
cd $out

# start from nothing, since load would read cells left by an earlier run
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}
box 0 0 0 0
units microns
drc off

# routing grid
set track_pitch 0.66
set track_width 0.3
set stub_width 0.26
set trunk_pitch 1.0
set trunk_width 0.4
set device_gap 0.6
set channel_margin 0.9

proc snap5 {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [snap5 $x0] [snap5 $y0] [snap5 $x1] [snap5 $y1]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal 1 up to metal top, with their landing pads
proc via_stack {x y top} {
    set pads {m1 0.32 m2 0.38 m3 0.5 m4 0.5}
    set cuts {via1 0.26 via2 0.28 via3 0.32}
    for {set level 1} {$level <= $top} {incr level} {
        square m$level $x $y [dict get $pads m$level]
        if {$level < $top} {square via$level $x $y [dict get $cuts via$level]}
    }
}

proc label_at {name layer x y} {
    box values [snap5 [expr {$x - 0.1}]] [snap5 [expr {$y - 0.1}]] [snap5 [expr {$x + 0.1}]] [snap5 [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc bbox_of {instance} {
    select clear
    select cell $instance
    set bounds [select bbox]
    select clear
    return $bounds
}

proc metal1_bbox {x0 y0 x1 y1} {
    select clear
    box values [snap5 $x0] [snap5 $y0] [snap5 $x1] [snap5 $y1]
    select area metal1
    set bounds [select bbox]
    select clear
    return $bounds
}

# move an instance so that its bounding box starts at x, y
proc place_at {instance x y} {
    lassign [bbox_of $instance] x0 y0
    select cell $instance
    set dx [snap5 [expr {$x - $x0}]]
    set dy [snap5 [expr {$y - $y0}]]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# kit generators; every transistor has its gate contacts on top and a ring tied on its left side
proc make_fet {instance type width length fingers} {
    box position -2000 -2000
    magic::gencell sky130::sky130_fd_pr__$type $instance w $width l $length nf $fingers \
        topc 1 botc 0 guard 1 viagl 100
}

proc make_cap {instance width length} {
    box position -2000 -2000
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $width l $length
}

# terminals of a transistor drawn at its final place: stripes alternate between the two
# diffusion nets, gates are strapped on top
proc fet_terminals {instance length fingers net_a net_gate net_b net_body} {
    lassign [bbox_of $instance] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set pitch [expr {$length + 0.29}]
    set first [expr {$cx - $fingers * $pitch / 2.0}]

    lassign [metal1_bbox [expr {$first - 0.02}] $y0 [expr {$first + 0.02}] $y1] - sy0 - sy1
    set gx [expr {$first + $pitch / 2.0}]
    lassign [metal1_bbox [expr {$gx - 0.02}] $y0 [expr {$gx + 0.02}] $y1] gx0 gy0 - gy1
    set sy [expr {($sy0 + $sy1) / 2.0}]
    lassign [metal1_bbox $x0 [expr {$sy - 0.02}] [expr {$x0 + 0.5}] [expr {$sy + 0.02}]] rx0 - rx1

    set terminals {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set net [expr {$i % 2 ? $net_b : $net_a}]
        lappend terminals [list $net [expr {$first + $i * $pitch}] $sy down]
    }
    lappend terminals [list $net_body [expr {($rx0 + $rx1) / 2.0}] $sy down]

    # gate strap and riser
    set gx1 [expr {$gx0 + ($fingers - 1) * $pitch + ($gx - $gx0) * 2}]
    rect m1 $gx0 $gy0 $gx1 $gy1
    lappend terminals [list $net_gate $cx [expr {($gy0 + $gy1) / 2.0}] up]
    return $terminals
}

# terminals of a mim capacitor: the top plate is taken out on metal 4 above the cap and
# brought down to metal 1, the bottom plate is dropped from its bare metal 3 beside the cap
proc cap_terminals {instance net_top net_bottom} {
    lassign [bbox_of $instance] x0 y0 x1 y1
    set tx [expr {$x0 + 2.5}]
    set ty [expr {$y1 + 1.6}]
    rect m4 [expr {$tx - 0.4}] [expr {$y1 - 1.5}] [expr {$tx + 0.4}] [expr {$ty + 0.25}]
    via_stack $tx $ty 4
    set bx [expr {$x1 - 0.9}]
    set by [expr {$y1 - 0.6}]
    via_stack $bx $by 3
    return [list [list $net_top $tx $ty up] [list $net_bottom $bx $by up]]
}

# rows of devices with a channel of metal 2 tracks above (gates) and below (diffusions);
# a device is {instance kind size length fingers nets...}, kind n, nlvt, p or cap
proc draw_rows {rows x_start y_top} {
    global track_pitch device_gap channel_margin
    set terminals {}
    set channels {}
    set y $y_top
    set row_index 0
    foreach row $rows {
        set up_channel [expr {2 * $row_index}]
        set down_channel [expr {2 * $row_index + 1}]
        set gate_nets {}
        set diff_nets {}
        foreach device $row {
            set kind [lindex $device 1]
            if {$kind eq "cap"} {
                lappend gate_nets {*}[lrange $device 3 4]
            } else {
                lappend gate_nets [lindex $device 6]
                lappend diff_nets [lindex $device 5] [lindex $device 7] [lindex $device 8]
            }
        }
        set gate_nets [lsort -unique $gate_nets]
        set diff_nets [lsort -unique $diff_nets]

        # gate channel
        set tracks {}
        set k 0
        foreach net $gate_nets {
            dict set tracks $net [expr {$y - $channel_margin - $k * $track_pitch}]
            incr k
        }
        lappend channels $tracks
        set y [expr {$y - 2 * $channel_margin - ($k - 1) * $track_pitch}]

        # devices, tops aligned
        set x $x_start
        set row_bottom $y
        set nwell_box {}
        foreach device $row {
            lassign $device instance kind
            if {$kind eq "cap"} {
                lassign $device - - size top bottom
                make_cap $instance $size $size
            } else {
                lassign $device - - size length fingers d g s b
                set type [dict get {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8} $kind]
                make_fet $instance $type $size $length $fingers
            }
            lassign [bbox_of $instance] x0 y0 x1 y1
            set height [expr {$y1 - $y0}]
            place_at $instance $x [expr {$y - $height}]
            if {$kind eq "cap"} {
                set found [cap_terminals $instance $top $bottom]
            } else {
                set found [fet_terminals $instance $length $fingers $d $g $s $b]
            }
            foreach terminal $found {
                lassign $terminal net tx ty direction
                set channel [expr {$direction eq "up" ? $up_channel : $down_channel}]
                lappend terminals [list $net $tx $ty $channel]
            }
            if {$kind eq "p"} {
                if {$nwell_box eq ""} {set nwell_box [list $x [expr {$y - $height}] [expr {$x + $x1 - $x0}] $y]}
                lset nwell_box 2 [expr {$x + $x1 - $x0}]
                lset nwell_box 1 [expr {min([lindex $nwell_box 1], $y - $height)}]
            }
            set row_bottom [expr {min($row_bottom, $y - $height)}]
            set x [expr {$x + $x1 - $x0 + $device_gap + ($kind eq "cap" ? 1.8 : 0)}]
        }
        if {$nwell_box ne ""} {rect nwell {*}$nwell_box}
        set y $row_bottom

        # diffusion channel
        set tracks {}
        set k 0
        foreach net $diff_nets {
            dict set tracks $net [expr {$y - $channel_margin - $k * $track_pitch}]
            incr k
        }
        if {$k == 0} {set k 1}
        lappend channels $tracks
        set y [expr {$y - 2 * $channel_margin - ($k - 1) * $track_pitch}]
        incr row_index
    }
    return [list $terminals $channels $y]
}

# stubs, vias and tracks of drawn rows; returns the x extent of every track by net
proc wire_rows {terminals channels} {
    global stub_width
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x y channel
        set ty [dict get [lindex $channels $channel] $net]
        if {$ty < $y} {
            rect m1 [expr {$x - $stub_width / 2}] [expr {$ty - 0.2}] [expr {$x + $stub_width / 2}] $y
        } else {
            rect m1 [expr {$x - $stub_width / 2}] $y [expr {$x + $stub_width / 2}] [expr {$ty + 0.2}]
        }
        square via1 $x $ty 0.26
        set key [list $channel $net]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] a b
            dict set spans $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $key [list $x $x]
        }
    }
    return $spans
}

# tracks and metal 3 trunks; a net seen in more than one channel, or listed in forced,
# gets a trunk at the x given in trunk_x; edges extends tracks of a net to x
proc draw_tracks {spans channels trunk_x forced edges {full {}}} {
    global track_width trunk_width
    set channels_of {}
    dict for {key span} $spans {
        lassign $key channel net
        dict lappend channels_of $net $channel
    }
    dict for {net list} $channels_of {
        set needs_trunk [expr {[llength $list] > 1 || $net in $forced || [dict exists $full $net]}]
        if {$needs_trunk && ![dict exists $trunk_x $net]} {
            error "no trunk place for $net"
        }
        set low 1e9
        set high -1e9
        set edge_done 0
        foreach channel $list {
            lassign [dict get $spans [list $channel $net]] a b
            set ty [dict get [lindex $channels $channel] $net]
            if {$needs_trunk} {
                set tx [dict get $trunk_x $net]
                set a [expr {min($a, $tx)}]
                set b [expr {max($b, $tx)}]
                square via2 $tx $ty 0.28
                set low [expr {min($low, $ty)}]
                set high [expr {max($high, $ty)}]
            }
            if {[dict exists $edges $net] && !$edge_done} {
                set ex [dict get $edges $net]
                set a [expr {min($a, $ex)}]
                set b [expr {max($b, $ex)}]
                set edge_done 1
            }
            rect m2 [expr {$a - 0.2}] [expr {$ty - $track_width / 2}] [expr {$b + 0.2}] [expr {$ty + $track_width / 2}]
        }
        if {[dict exists $full $net]} {
            lassign [dict get $full $net] f0 f1
            set low [expr {min($low, $f0)}]
            set high [expr {max($high, $f1)}]
        }
        if {$needs_trunk} {
            set tx [dict get $trunk_x $net]
            set high [expr {max($high, $low + 0.5)}]
            rect m3 [expr {$tx - $trunk_width / 2}] [expr {$low - 0.2}] [expr {$tx + $trunk_width / 2}] [expr {$high + 0.2}]
        }
    }
    return $channels_of
}

# dac unit switches and logic

set globals {vinp vinn vrefp vrefn vcm p1d p1db p2d p2db vdd vss}

proc dac_rows {refp refn d db} {
    set p_row [list \
        [list mp1 p 4 0.15 1 vinp p1db botp vdd] \
        [list mp2 p 4 0.15 1 vinn p1db botn vdd] \
        [list mp3 p 4 0.15 1 $refp enab botp vdd] \
        [list mp6 p 4 0.15 1 $refp enbb botn vdd] \
        [list mp4 p 4 0.15 1 $refn enbb botp vdd] \
        [list mp5 p 4 0.15 1 $refn enab botn vdd] \
        [list mi3p p 2 0.15 1 ena enab vdd vdd] \
        [list mi4p p 2 0.15 1 enb enbb vdd vdd] \
        [list ma11p p 0.84 0.15 1 enab p2d vdd vdd] \
        [list ma12p p 0.84 0.15 1 enab $d vdd vdd] \
        [list ma13p p 0.84 0.15 1 enab dbn vdd vdd] \
        [list ma21p p 0.84 0.15 1 enbb p2d vdd vdd] \
        [list ma22p p 0.84 0.15 1 enbb $db vdd vdd] \
        [list ma23p p 0.84 0.15 1 enbb dn vdd vdd] \
        [list mi1p p 0.84 0.15 1 dn $d vdd vdd] \
        [list mi2p p 0.84 0.15 1 dbn $db vdd vdd]]
    set n_row [list \
        [list mn1 nlvt 4 0.15 1 vinp p1d botp vss] \
        [list mn2 nlvt 4 0.15 1 vinn p1d botn vss] \
        [list mn3 nlvt 4 0.15 1 $refp ena botp vss] \
        [list mn6 nlvt 4 0.15 1 $refp enb botn vss] \
        [list mn4 nlvt 4 0.15 1 $refn enb botp vss] \
        [list mn5 nlvt 4 0.15 1 $refn ena botn vss] \
        [list mi3n n 1 0.15 1 ena enab vss vss] \
        [list mi4n n 1 0.15 1 enb enbb vss vss] \
        [list ma11n n 0.84 0.15 1 enab p2d enab_1 vss] \
        [list ma12n n 0.84 0.15 1 enab_1 $d enab_2 vss] \
        [list ma13n n 0.84 0.15 1 enab_2 dbn vss vss] \
        [list ma21n n 0.84 0.15 1 enbb p2d enbb_1 vss] \
        [list ma22n n 0.84 0.15 1 enbb_1 $db enbb_2 vss] \
        [list ma23n n 0.84 0.15 1 enbb_2 dn vss vss] \
        [list mi1n n 0.42 0.15 1 dn $d vss vss] \
        [list mi2n n 0.42 0.15 1 dbn $db vss vss]]
    return [list [concat $p_row $n_row]]
}

# one unit cell, its p and n devices in one row: shared nets run as full-height trunks that
# join when cells are stacked, d and db leave on the left edge, botp and botn on the right edge
proc draw_dac_cell {cell refp refn d db {trunk_x {}} {right_edge 0}} {
    global globals trunk_pitch
    load $cell
    box 0 0 0 0
    lassign [draw_rows [dac_rows $refp $refn $d $db] 0 0] terminals channels y_bottom
    set spans [wire_rows $terminals $channels]

    if {$trunk_x eq ""} {
        set right 0
        foreach terminal $terminals {set right [expr {max($right, [lindex $terminal 1])}]}
        set x [expr {$right + 2.0}]
        foreach net $globals {
            dict set trunk_x $net $x
            set x [expr {$x + $trunk_pitch}]
        }
        set seen {}
        dict for {key span} $spans {dict lappend seen [lindex $key 1] [lindex $key 0]}
        foreach net [lsort [dict keys $seen]] {
            if {[llength [dict get $seen $net]] > 1 && ![dict exists $trunk_x $net]} {
                dict set trunk_x $net $x
                set x [expr {$x + $trunk_pitch}]
            }
        }
        set right_edge [expr {$x + 0.5}]
    }

    set edges [dict create botp $right_edge botn $right_edge]
    if {$d eq "d"} {
        dict set edges d -1.0
        dict set edges db -1.0
    }
    set full {}
    foreach net $globals {dict set full $net [list $y_bottom 0.0]}
    set channels_of [draw_tracks $spans $channels $trunk_x {} $edges $full]

    # shared trunks that this unit does not tap still pass through it
    foreach net $globals {
        if {![dict exists $channels_of $net]} {
            set tx [dict get $trunk_x $net]
            rect m3 [expr {$tx - 0.2}] [expr {$y_bottom - 0.2}] [expr {$tx + 0.2}] 0.2
        }
    }
    set exits {}
    foreach net {botp botn d db} {
        if {[dict exists $channels_of $net]} {
            set channel [lindex [dict get $channels_of $net] 0]
            dict set exits $net [dict get [lindex $channels $channel] $net]
        }
    }
    select top cell
    set bounds [select bbox]
    select clear
    return [list $exits [expr {$y_bottom - 0.2}] $trunk_x $right_edge $bounds]
}

# place an instance of cell so that the cell's origin lands on x, y
proc place_cell {cell instance bounds x y} {
    box position 0 0
    getcell $cell
    identify $instance
    lassign [bbox_of $instance] ix iy
    lassign $bounds cx cy
    set dx [snap5 [expr {$x + $cx - $ix}]]
    set dy [snap5 [expr {$y + $cy - $iy}]]
    select cell $instance
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# first integrator

lassign [draw_dac_cell dac_switch vrefp vrefn d db] unit_exits unit_bottom trunk_x right_edge unit_bounds
lassign [draw_dac_cell dac_switch_vcm vcm vcm vdd vss $trunk_x $right_edge] unit15_exits unit15_bottom - - unit15_bounds

load integ1
box 0 0 0 0

# dac switches, unit 0 on top, each cell's top edge at its origin + 0.2
set y 0.2
set bottom_exits {}
for {set k 0} {$k < 16} {incr k} {
    if {$k < 15} {
        lassign [list dac_switch $unit_bottom $unit_exits $unit_bounds] cell bottom exits bounds
    } else {
        lassign [list dac_switch_vcm $unit15_bottom $unit15_exits $unit15_bounds] cell bottom exits bounds
    }
    set origin [expr {$y - 0.2}]
    place_cell $cell xu$k $bounds 0 $origin
    if {$k < 15} {
        foreach net {d db} {
            set ey [expr {$origin + [dict get $exits $net]}]
            rect m2 -2.2 [expr {$ey - 0.15}] -0.9 [expr {$ey + 0.15}]
            label_at $net$k m2 -1.8 $ey
        }
    }
    foreach net {botp botn} {
        lappend bottom_exits [list $k $net [expr {$origin + [dict get $exits $net]}]]
    }
    set y [expr {$origin + $bottom}]
}
set stack_bottom $y
puts "stack bottom $stack_bottom"

# ota, top-plate and reset switches, cmfb; the short switches are single fingers, one per
# unit of m, because the kit staggers the gate contacts of fingers at l = 0.15
proc fingers {name kind count a gate b body} {
    set devices {}
    for {set i 0} {$i < $count} {incr i} {
        lappend devices [list $name$i $kind 4 0.15 1 $a $gate $b $body]
    }
    return $devices
}
proc cmfb_switches {kind clock1 clock2 body} {
    set devices {}
    foreach {name a gate b} [list 1 vcm $clock2 cm_tp  2 vbn $clock2 cm_bp  3 outp $clock1 cm_tp  4 cmo $clock1 cm_bp \
                                 5 vcm $clock2 cm_tn  6 vbn $clock2 cm_bn  7 outn $clock1 cm_tn  8 cmo $clock1 cm_bn] {
        lappend devices [list cm_m$kind$name [expr {$kind eq "p" ? "p" : "nlvt"}] 1 0.15 1 $a $gate $b $body]
    }
    return $devices
}
# the ota's m = 3 is drawn as three copies, each with its own inner nets and a
# common-centroid input pair (m1 m2 m2 m1); the pair's row comes first, so no channel that
# carries an output lies next to the summing-node tracks
set ota_p {}
set ota_pair {}
set ota_n {}
for {set copy 0} {$copy < 3} {incr copy} {
    set inner ota$copy
    lappend ota_p [list ${inner}_m3 p 5 0.5 8 ${inner}_foldn vbp vdd vdd]
    lappend ota_p [list ${inner}_m5 p 5 0.3 4 outn vbpc ${inner}_foldn vdd]
    lappend ota_p [list ${inner}_m6 p 5 0.3 4 outp vbpc ${inner}_foldp vdd]
    lappend ota_p [list ${inner}_m4 p 5 0.5 8 ${inner}_foldp vbp vdd vdd]
    lappend ota_pair [list ${inner}_m1a nlvt 4 0.5 2 ${inner}_foldn sumn ${inner}_tail vss]
    lappend ota_pair [list ${inner}_m2a nlvt 4 0.5 2 ${inner}_foldp sump ${inner}_tail vss]
    lappend ota_pair [list ${inner}_m2b nlvt 4 0.5 2 ${inner}_foldp sump ${inner}_tail vss]
    lappend ota_pair [list ${inner}_m1b nlvt 4 0.5 2 ${inner}_foldn sumn ${inner}_tail vss]
    lappend ota_pair [list ${inner}_m0 n 5 1 4 ${inner}_tail vbn vss vss]
    lappend ota_n [list ${inner}_m7 n 4 0.3 2 outn vbnc ${inner}_botn vss]
    lappend ota_n [list ${inner}_m9 n 7 0.5 1 ${inner}_botn cmc vss vss]
    lappend ota_n [list ${inner}_m10 n 7 0.5 1 ${inner}_botp cmc vss vss]
    lappend ota_n [list ${inner}_m8 n 4 0.3 2 outp vbnc ${inner}_botp vss]
}
set core_rows [list $ota_pair $ota_p $ota_n \
    [fingers tsp_p p 24 topp p2b fbp vdd] \
    [fingers tsn_p p 24 topn p2b fbn vdd] \
    [concat [fingers tvp_p p 8 topp p1b vcm vdd] [fingers tvn_p p 8 topn p1b vcm vdd] \
        [fingers rp_p p 2 fbp rstb outp vdd] [fingers rn_p p 2 fbn rstb outn vdd] [cmfb_switches p p1b p2b vdd]] \
    [fingers tsp_n nlvt 24 topp p2 fbp vss] \
    [fingers tsn_n nlvt 24 topn p2 fbn vss] \
    [concat [fingers tvp_n nlvt 8 topp p1 vcm vss] [fingers tvn_n nlvt 8 topn p1 vcm vss] \
        [fingers rp_n nlvt 2 fbp rst outp vss] [fingers rn_n nlvt 2 fbn rst outn vss] [cmfb_switches n p1 p2 vss]] \
    {
        {cm_c1 cap 6.92 outp cmo}
        {cm_c2 cap 6.92 outn cmo}
    } \
    {
        {cm_c3 cap 9.85 cm_tp cm_bp}
        {cm_c4 cap 9.85 cm_tn cm_bn}
    }]

set core_top [expr {$stack_bottom - 6.0}]
lassign [draw_rows $core_rows 0 $core_top] core_terminals core_channels core_bottom
set core_spans [wire_rows $core_terminals $core_channels]

set core_ports {vcm sump sumn fbp fbn outp outn cmo cmc rst rstb p1 p1b p2 p2b vbn vbp vbnc vbpc vdd vss}
set array_nets {topp topn fbp fbn outp outn vss}

# trunks of the core: shared nets keep the stack's places, the rest follow
set core_trunk_x {}
set x 0
foreach net $globals {
    dict set core_trunk_x $net [dict get $trunk_x $net]
    set x [expr {max($x, [dict get $trunk_x $net])}]
}
set x [expr {$x + $trunk_pitch}]
set seen {}
dict for {key span} $core_spans {dict lappend seen [lindex $key 1] [lindex $key 0]}
foreach net [lsort [dict keys $seen]] {
    set wanted [expr {[llength [dict get $seen $net]] > 1 || $net in $array_nets}]
    if {$wanted && ![dict exists $core_trunk_x $net]} {
        dict set core_trunk_x $net $x
        set x [expr {$x + $trunk_pitch}]
    }
}
set trunk_right $x

# the cmfb caps are metal 3 and must stay clear of every trunk
foreach instance {cm_c1 cm_c2 cm_c3 cm_c4} {
    if {[lindex [bbox_of $instance] 2] > [dict get $trunk_x vinp] - 1.0} {
        error "cmfb caps run into the trunks: [bbox_of $instance]"
    }
}

# mim array, 8 x 8 units and a ring of dummies; columns by top plate net
set unit_size 5.44
set pitch_x 10.3
set pitch_y 8.2
set fan_x0 [expr {max($trunk_right, $right_edge) + 2.0}]
set array_x0 [expr {$fan_x0 + 32 * 1.0 + 6.0}]
set array_top $core_top
proc unit_centre {column row} {
    global array_x0 array_top pitch_x pitch_y
    return [list [expr {$array_x0 + 3.65 + ($column + 1) * $pitch_x}] [expr {$array_top - 3.5 - (8 - $row) * $pitch_y}]]
}
set column_top {topp topn fbp fbn fbn fbp topn topp}
set column_bottom {- - outp outn outn outp - -}
set array_bottom [expr {$array_top - 10 * $pitch_y}]
set bus_y {}
set i 0
foreach net $array_nets {
    dict set bus_y $net [expr {$array_bottom - 3.0 - $i * 3.6}]
    incr i
}

for {set column -1} {$column <= 8} {incr column} {
    for {set row -1} {$row <= 8} {incr row} {
        set instance c_${column}_$row
        regsub -all -- - $instance m instance
        make_cap $instance $unit_size $unit_size
        lassign [bbox_of $instance] x0 y0 x1 y1
        lassign [unit_centre $column $row] ux uy
        place_at $instance [expr {$ux - ($x1 - $x0) / 2.0}] [expr {$uy - ($y1 - $y0) / 2.0}]
    }
}

# parent metal 4 may cover a plate's contact array but must not partly cover the bottom
# plate's via strip, and no via may land on either, so every connection is made beside them

# dummies: plates shorted through a via 3 beside the cap, top plates joined in a ring
for {set column -1} {$column <= 8} {incr column} {
    for {set row -1} {$row <= 8} {incr row} {
        if {$column >= 0 && $column <= 7 && $row >= 0 && $row <= 7} continue
        lassign [unit_centre $column $row] ux uy
        rect m4 [expr {$ux + 1.0}] [expr {$uy - 0.4}] [expr {$ux + 2.8}] [expr {$uy + 0.4}]
        square via3 [expr {$ux + 2.5}] $uy 0.32
        if {$row == -1 || $row == 8} {
            set side [expr {$row == -1 ? -1 : 1}]
            rect m4 [expr {$ux - 1.0}] [expr {$uy + $side * 2.45}] [expr {$ux + 0.5}] [expr {$uy + $side * 3.9}]
            if {$column < 8} {
                rect m4 [expr {$ux - 1.0}] [expr {$uy + $side * 3.2}] [expr {$ux + $pitch_x + 0.5}] [expr {$uy + $side * 3.9}]
            }
        }
        if {($column == -1 || $column == 8) && $row < 8} {
            rect m4 [expr {$ux - 3.0}] $uy [expr {$ux + 1.5}] [expr {$uy + $pitch_y}]
        }
    }
}

# a via 4 pad below row 0 and the metal 5 drop to the net's bus
proc drop_to_bus {x y net} {
    global bus_y
    set by [dict get $bus_y $net]
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.64}] [expr {$x + 0.8}] [expr {$y + 0.64}]
    square via4 $x $y 1.18
    square m5 $x $y 1.6
    rect m5 [expr {$x - 0.8}] [expr {$by - 0.8}] [expr {$x + 0.8}] $y
    square via4 $x $by 1.18
    square m4 $x $by 1.8
}

# columns: top plates joined on metal 4; bottom plates of c_i1 joined on bare metal 3
set bus_columns {}
for {set column 0} {$column <= 7} {incr column} {
    set bottom [lindex $column_bottom $column]
    for {set row 0} {$row < 7} {incr row} {
        lassign [unit_centre $column $row] ux uy
        rect m4 [expr {$ux - 3.0}] [expr {$uy + 2.4}] [expr {$ux + 1.5}] [expr {$uy + $pitch_y - 2.4}]
        if {$bottom ne "-"} {
            rect m3 [expr {$ux + 2.3}] [expr {$uy + 2.0}] [expr {$ux + 2.9}] [expr {$uy + $pitch_y - 2.0}]
        }
    }
    lassign [unit_centre $column 0] ux y0
    set net [lindex $column_top $column]
    rect m4 [expr {$ux - 1.5}] [expr {$y0 - 3.5}] [expr {$ux + 0.1}] [expr {$y0 - 2.45}]
    drop_to_bus [expr {$ux - 0.7}] [expr {$y0 - 3.8}] $net
    dict lappend bus_columns $net [expr {$ux - 0.7}]
    if {$bottom ne "-"} {
        rect m3 [expr {$ux + 2.3}] [expr {$y0 - 3.9}] [expr {$ux + 2.9}] [expr {$y0 - 2.0}]
        square via3 [expr {$ux + 2.6}] [expr {$y0 - 3.6}] 0.32
        drop_to_bus [expr {$ux + 3.1}] [expr {$y0 - 3.8}] $bottom
        dict lappend bus_columns $bottom [expr {$ux + 3.1}]
    }
}
lassign [unit_centre -1 -1] ux uy
drop_to_bus [expr {$ux - 0.7}] [expr {$uy - 4.4}] vss
dict lappend bus_columns vss [expr {$ux - 0.7}]

# buses to the core trunks
foreach net $array_nets {
    set by [dict get $bus_y $net]
    set tx [dict get $core_trunk_x $net]
    set right [tcl::mathfunc::max {*}[dict get $bus_columns $net]]
    rect m4 [expr {$tx - 0.3}] [expr {$by - 0.9}] [expr {$right + 0.9}] [expr {$by + 0.9}]
    square via3 $tx $by 0.32
}

# core tracks and trunks; shared trunks reach up into the stack, array nets down to their buses
set full {}
foreach net $globals {dict set full $net [list $core_bottom $stack_bottom]}
foreach net $array_nets {
    set by [dict get $bus_y $net]
    if {[dict exists $full $net]} {
        lassign [dict get $full $net] f0 f1
        dict set full $net [list [expr {min($f0, $by)}] $f1]
    } else {
        dict set full $net [list $by $by]
    }
}
set core_channels_of [draw_tracks $core_spans $core_channels $core_trunk_x $array_nets {} $full]

# units 2i and 2i+1 sit point-symmetric about the array centre (left columns row i, right
# columns row 7-i), so a linear gradient cancels after every second thermometer step
proc dac_place {unit net} {
    set pair [expr {$unit / 2}]
    if {$unit % 2 == 0} {
        return [list [expr {$net eq "botp" ? 0 : 1}] $pair]
    }
    return [list [expr {$net eq "botp" ? 7 : 6}] [expr {7 - $pair}]]
}

# dac bottom plates: out of the stack on metal 2, down the fan-in on metal 3, into the array
# on metal 2 under the plates of their row
set row_offset {0 -1.5 1 -0.5 6 0.5 7 1.5}
set j 0
foreach exit $bottom_exits {
    lassign $exit k net ey
    lassign [dac_place $k $net] column row
    lassign [unit_centre $column $row] ux uy
    set ty [expr {$uy + [dict get $row_offset $column]}]
    set fx [expr {$fan_x0 + $j * 1.0}]
    rect m2 [expr {$right_edge - 0.2}] [expr {$ey - 0.15}] [expr {$fx + 0.2}] [expr {$ey + 0.15}]
    square via2 $fx $ey 0.28
    rect m3 [expr {$fx - 0.2}] [expr {$ty - 0.2}] [expr {$fx + 0.2}] [expr {$ey + 0.2}]
    square via2 $fx $ty 0.28
    rect m2 [expr {$fx - 0.2}] [expr {$ty - 0.15}] [expr {$ux + 2.7}] [expr {$ty + 0.15}]
    square via2 [expr {$ux + 2.5}] $ty 0.28
    incr j
}

# port labels in the top cell
foreach net $globals {
    if {![dict exists $core_channels_of $net]} {
        set tx [dict get $trunk_x $net]
        rect m3 [expr {$tx - 0.2}] [expr {$stack_bottom - 1.5}] [expr {$tx + 0.2}] [expr {$stack_bottom + 0.2}]
        label_at $net m3 $tx [expr {$stack_bottom - 1.0}]
    }
}
# a port seen in one channel only keeps a short track with its label, since a track run out
# to a trunk would couple the summing nodes to the outputs' tracks
foreach net $core_ports {
    set channels [dict get $core_channels_of $net]
    set ty [dict get [lindex $core_channels [lindex $channels 0]] $net]
    if {[llength $channels] > 1 || $net in $array_nets || $net in $globals} {
        label_at $net m3 [dict get $core_trunk_x $net] $ty
    } else {
        label_at $net m2 [lindex [dict get $core_spans [list [lindex $channels 0] $net]] 0] $ty
    }
}
writeall force
gds write integ1.gds
quit -noprompt
