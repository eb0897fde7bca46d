# ==============================================================================
# integrator.tcl    integrator core from the kit's device generators
# ==============================================================================

# ------------------------------------------------------------------------------
# Rules and pitches, um
# ------------------------------------------------------------------------------

set grid          0.005
set track_pitch   0.5
set trunk_pitch   0.5
set channel_edge  0.7
set row_space     0.3
set gap_default   0.6
set gap_wells     1.9
set gap_cap       1.0
set guard_side    0.9
set guard_end     0.5
set gate_offset   0.5
set bulk_offset   0.55
set trunk_space   2

# Nets that settle the integrator, the booster nodes, and the bias and
# common-mode lines keep a free track or two trunk slots from their
# neighbours. Magic extracts 0.145 fF/um between Metal3 tracks at the 0.5 um
# pitch and 0.05 fF/um with one free track between them.
set sensitive {sump sumn outp outn c1pt c1nt c1pb c1nb vinp vinn inp inn
               foldp foldn tail gcasp gcasn btp btn bdp bdn vcmfb vbp vbpc vbnc vbn vcmi vcmo
               gate_sample_p gate_sample_n gate_bottom gate_output
               xbsp_top xbsn_top xbbo_top xbos_top xbsp_bottom xbsn_bottom xbbo_bottom xbos_bottom}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / $::grid) * $::grid}]]
}

proc draw {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# One 0.19 um cut with 5 nm of metal around it; the wires give the end cover.
proc cut {layer x y} {
    draw $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell x y flip} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$flip} {
        getcell $cell h child 0 0
    } else {
        getcell $cell child 0 0
    }
}

proc shapes_of {cell} {
    save $cell
    set shapes [dict create]
    set file [open $cell.mag]
    set layer ""
    set unit 0.01
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> n d]} {
            set unit [expr {0.01 * $n / $d}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a * $unit}] [expr {$b * $unit}] \
                                            [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    close $file
    return $shapes
}

proc extent_of {shapes} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer rects} $shapes {
        if {$layer in {checkpaint properties labels}} continue
        foreach r $rects {
            lassign $r a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# A MOS cell holds the generator's device with its own guard ring, gate
# contacts on top only and no Via1 on the gates, so that Metal2 from the
# source and drain fingers can cross the gate strap. The gate is taken out to
# a Via1 left of the fingers and the ring to one right of them. Pins are
# {role x y}, with y where the Metal2 pin starts.
proc mos_cell {model w l nf} {
    set key [string map {. p} "${model}_${w}_${l}_$nf"]
    if {[info exists ::device($key)]} {
        return $::device($key)
    }
    # Source and drain Via1 sit at the top of each finger only. Metal2 along
    # the whole finger more than doubled the coupling between source and
    # drain (1.22 against 0.54 fF per gap of a 10 um finger).
    set via [expr {$w >= 1 ? -1 : 100}]
    set generated [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf \
        guard 1 topc 1 botc 0 viagate 0 conn_gates 1 doports 0 viasrc $via viadrn $via \
        set_x_to_guard $::guard_side set_y_to_guard $::guard_end]
    load $generated
    set shapes [shapes_of $generated]

    set stripes [dict create]
    set stripe_bottom [dict create]
    foreach r [dict get $shapes metal2] {
        lassign $r a b c d
        set x [format %.3f [expr {($a + $c) / 2.0}]]
        if {![dict exists $stripes $x] || [dict get $stripes $x] < $d} {
            dict set stripes $x $d
        }
        if {![dict exists $stripe_bottom $x] || [dict get $stripe_bottom $x] > $b} {
            dict set stripe_bottom $x $b
        }
    }
    set xs [lsort -real [dict keys $stripes]]

    set contact [lindex [dict get $shapes polycont] 0]
    set ygate [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0}]
    set bar_left 1e9
    foreach r [dict get $shapes metal1] {
        lassign $r a b c d
        if {$b < $ygate && $d > $ygate && $a > [lindex $xs 0] - 0.3} {
            set bar_left [expr {min($bar_left, $a)}]
        }
    }
    set ring_layer [expr {[dict exists $shapes psubdiffcont] ? "psubdiffcont" : "nsubdiffcont"}]
    set ring_bottom -1e9
    foreach r [dict get $shapes $ring_layer] {
        set ring_bottom [expr {max($ring_bottom, [lindex $r 1])}]
    }

    set cell "dev_$key"
    cellname create $cell
    load $cell
    place $generated 0 0 0

    # gate out to the left
    set xg [expr {[lindex $xs 0] - $::gate_offset}]
    draw metal1 [expr {$xg - 0.145}] [expr {$ygate - 0.08}] [expr {$bar_left + 0.1}] [expr {$ygate + 0.08}]
    draw metal1 [expr {$xg - 0.145}] [expr {$ygate - 0.105}] [expr {$xg + 0.145}] [expr {$ygate + 0.105}]
    draw metal2 [expr {$xg - 0.1}] [expr {$ygate - 0.15}] [expr {$xg + 0.1}] [expr {$ygate + 0.15}]
    cut via1 $xg $ygate

    # ring out to the right
    set xb [expr {[lindex $xs end] + $::bulk_offset}]
    set yb [expr {$ring_bottom + 0.105}]
    draw metal1 [expr {$xb - 0.145}] $ring_bottom [expr {$xb + 0.145}] [expr {$ring_bottom + 0.21}]
    draw metal2 [expr {$xb - 0.1}] [expr {$yb - 0.15}] [expr {$xb + 0.1}] [expr {$yb + 0.15}]
    cut via1 $xb $yb

    # Narrow fingers get too little Metal1 on their contacts (M1.d).
    if {$w < 0.5} {
        foreach x $xs {
            set y [dict get $stripe_bottom $x]
            draw metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        }
    }
    save $cell

    set pins [list [list g $xg [expr {$ygate - 0.15}]] [list b $xb [expr {$yb - 0.15}]]]
    set index 0
    foreach x $xs {
        lappend pins [list [expr {$index % 2 ? "s" : "d"}] $x [dict get $stripes $x]]
        incr index
    }
    set kind [expr {[string match *pmos $model] ? "pmos" : "nmos"}]
    set ::device($key) [dict create cell $cell pins $pins extent [extent_of $shapes] kind $kind]
    return $::device($key)
}

# A MIM cell takes both plates up to Metal2 pins above the bottom plate. The
# top plate leaves on TopMetal1 and comes down through an island of Metal5.
# Vias step up one pitch a layer rather than stack.
proc via_stair {x y} {
    cut via4 $x $y
    draw metal4 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.75}]
    cut via3 $x [expr {$y + 0.55}]
    draw metal3 [expr {$x - 0.2}] [expr {$y + 0.4}] [expr {$x + 0.2}] [expr {$y + 1.3}]
    cut via2 $x [expr {$y + 1.1}]
    draw metal2 [expr {$x - 0.1}] [expr {$y + 0.95}] [expr {$x + 0.1}] [expr {$y + 1.3}]
    return [expr {$y + 0.95}]
}

proc cap_cell {side} {
    set key [string map {. p} $side]
    if {[info exists ::device(cap_$key)]} {
        return $::device(cap_$key)
    }
    set generated [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    load $generated
    set shapes [shapes_of $generated]
    set half [expr {$side / 2.0}]
    set xt [snap [expr {-$half / 2.0}]]
    set xb [snap [expr {$half / 2.0}]]

    set cell "dev_cap_$key"
    cellname create $cell
    load $cell
    place $generated 0 0 0

    # top plate
    draw metal6 [expr {$xt - 0.82}] [expr {$half - 0.7}] [expr {$xt + 0.82}] [expr {$half + 1.8}]
    draw metal5 [expr {$xt - 0.31}] [expr {$half + 0.86}] [expr {$xt + 0.31}] [expr {$half + 2.2}]
    draw via5 [expr {$xt - 0.31}] [expr {$half + 0.86}] [expr {$xt + 0.31}] [expr {$half + 1.48}]
    set yt [via_stair $xt [expr {$half + 1.95}]]

    # bottom plate
    draw metal5 [expr {$xb - 0.31}] [expr {$half + 0.5}] [expr {$xb + 0.31}] [expr {$half + 2.2}]
    set yb [via_stair $xb [expr {$half + 1.95}]]
    save $cell

    set extent [extent_of $shapes]
    lset extent 3 [expr {$half + 3.25}]
    set ::device(cap_$key) [dict create cell $cell extent $extent kind cap \
        pins [list [list top $xt $yt] [list bottom $xb $yb]]]
    return $::device(cap_$key)
}

# {m name model w l nf d g s b} with w per finger, or {c name side top bottom}
proc device_info {spec} {
    if {[lindex $spec 0] eq "m"} {
        lassign $spec - name model w l nf d g s b
        set info [mos_cell $model $w $l $nf]
        dict set info nets [dict create d $d g $g s $s b $b]
    } else {
        lassign $spec - name side top bottom
        set info [cap_cell $side]
        dict set info nets [dict create top $top bottom $bottom]
    }
    return $info
}

proc gap_between {a b} {
    if {$a eq "pmos" && $b eq "pmos"} {
        return $::gap_wells
    }
    if {$a eq "cap" || $b eq "cap"} {
        return $::gap_cap
    }
    return $::gap_default
}

# ------------------------------------------------------------------------------
# Rows, channels and trunks
# ------------------------------------------------------------------------------

# Net classes, which set the order of the tracks in a channel and the space
# between trunks. Clock edges coupled into vcmfb shift the output common mode
# by tens of millivolts, so switching nets never run beside the quiet nets.
set quiet    {vcmfb vbp vbpc vbn vbnc vcmi vcmo vrh vrl kref fref rtop}
set supplies {vdda vssa}
set analog   {sump sumn outp outn c1pt c1nt c1pb c1nb vinp vinn inp inn foldp foldn tail
              gcasp gcasn topp topn btp btn bdp bdn r1pa r1na r1pb r1nb r2pa r2na r2pb r2nb}

# Mirrored pairs that overlap in one channel are nested, from the outside in
# as listed, and the edge trunks of the array nets run in the order of
# trunk_order from the core outward. Each neighbour on one side is then the
# same node in phase 2 or the other plate of C2, and the two sides meet on
# the C1 bottom plates, which switches drive in both phases.
set nesting {c1pt sump outp gcasp topp foldp c1pb}
set trunk_order {c1pt sump outp c1pb}

# Neighbours that get an extra free track or four free trunk slots.
set apart {{outp c1pb} {outn c1nb} {foldp gcasp} {foldn gcasn}}

proc net_class {net} {
    if {$net in $::supplies} { return $net }
    if {$net in $::quiet} { return quiet }
    if {$net in $::analog} { return analog }
    return switching
}

# free trunk slots between two trunks
proc trunk_gap {a b} {
    set classes [list [net_class $a] [net_class $b]]
    if {[list $a $b] in $::apart || [list $b $a] in $::apart} { return 4 }
    if {"quiet" in $classes && "switching" in $classes} { return 4 }
    if {$a in $::sensitive || $b in $::sensitive} { return $::trunk_space }
    return 0
}

# One row of devices about x = 0, with its bottom at y = 0. The centre group
# is centred, the left group runs outward from it and the right group is its
# mirror image, flipped. Pins are {net x y kind}.
proc place_row {row} {
    lassign $row left center right
    set infos {}
    foreach group {left center right} {
        foreach spec [set $group] {
            dict set infos [lindex $spec 1] [device_info $spec]
        }
    }

    # centre group, placed from 0 and then centred
    set positions {}
    set cursor 0
    set previous ""
    foreach spec $center {
        set info [dict get $infos [lindex $spec 1]]
        lassign [dict get $info extent] x0 - x1
        if {$previous ne ""} {
            set cursor [expr {$cursor + [gap_between $previous [dict get $info kind]]}]
        }
        lappend positions [list $spec [expr {$cursor - $x0}] 0]
        set cursor [expr {$cursor + $x1 - $x0}]
        set previous [dict get $info kind]
    }
    set width $cursor
    set shift [expr {-$width / 2.0}]
    set positions [lmap position $positions {
        lset position 1 [expr {[lindex $position 1] + $shift}]
        set position
    }]
    set center_kind_left  [expr {[llength $center] ? [dict get [dict get $infos [lindex $center 0 1]] kind] : ""}]
    set center_kind_right [expr {[llength $center] ? [dict get [dict get $infos [lindex $center end 1]] kind] : ""}]

    # left group, outward
    set cursor [expr {-$width / 2.0}]
    set previous $center_kind_left
    foreach spec $left {
        set info [dict get $infos [lindex $spec 1]]
        lassign [dict get $info extent] x0 - x1
        set space [expr {$previous ne "" ? [gap_between $previous [dict get $info kind]] : [gap_between [dict get $info kind] [dict get $info kind]] / 2.0}]
        set cursor [expr {$cursor - $space}]
        lappend positions [list $spec [expr {$cursor - $x1}] 0]
        set cursor [expr {$cursor - ($x1 - $x0)}]
        set previous [dict get $info kind]
    }

    # right group, mirrored
    set cursor [expr {$width / 2.0}]
    set previous $center_kind_right
    foreach spec $right {
        set info [dict get $infos [lindex $spec 1]]
        lassign [dict get $info extent] x0 - x1
        set space [expr {$previous ne "" ? [gap_between $previous [dict get $info kind]] : [gap_between [dict get $info kind] [dict get $info kind]] / 2.0}]
        set cursor [expr {$cursor + $space}]
        lappend positions [list $spec [expr {$cursor + $x1}] 1]
        set cursor [expr {$cursor + ($x1 - $x0)}]
        set previous [dict get $info kind]
    }

    # Every device hangs from the top of the row, so that the pins of the
    # short ones stay short. Pins and cells are placed relative to the row's
    # bottom.
    set height 0
    foreach position $positions {
        lassign [dict get [dict get $infos [lindex $position 0 1]] extent] - y0 - y1
        set height [expr {max($height, $y1 - $y0)}]
    }
    set left_edge 0
    set right_edge 0
    set pins {}
    set placed {}
    foreach position $positions {
        lassign $position spec x flip
        set x [snap $x]
        set info [dict get $infos [lindex $spec 1]]
        lassign [dict get $info extent] x0 y0 x1 y1
        set drop [snap [expr {$height - $y1}]]
        set left_edge  [expr {min($left_edge,  $flip ? $x - $x1 : $x + $x0)}]
        set right_edge [expr {max($right_edge, $flip ? $x - $x0 : $x + $x1)}]
        foreach pin [dict get $info pins] {
            lassign $pin role px py
            set net [dict get [dict get $info nets] $role]
            lappend pins [list $net [expr {$flip ? $x - $px : $x + $px}] [expr {$py + $drop}] [dict get $info kind]]
        }
        lappend placed [list [dict get $info cell] $x $drop $flip]
    }
    return [dict create cells $placed pins $pins height $height left $left_edge right $right_edge]
}

# The tracks of one channel by class, and the mirrored pairs that overlap.
proc channel_plan {pins kind_of partner side} {
    # extent of each net in the channel, its trunk taken as far out
    set found {}
    set reach [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {$net ni $found} {
            lappend found $net
            dict set reach $net [list $x $x]
        }
        lassign [dict get $reach $net] x0 x1
        dict set reach $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    }
    foreach net $found {
        lassign [dict get $reach $net] x0 x1
        if {[dict exists $kind_of $net]} {
            switch [dict get $kind_of $net] {
                left    { set x0 -1e4 }
                right   { set x1 1e4 }
                default { set x0 [expr {min($x0, 0)}]; set x1 [expr {max($x1, 0)}] }
            }
        }
        dict set reach $net [list $x0 $x1]
    }

    # lanes by class, mirrored pairs side by side where they do not overlap
    set groups [dict create switching {} vdda {} analog {} vssa {} quiet {}]
    set block {}
    set done {}
    foreach net $found {
        if {$net in $done} continue
        lappend done $net
        set lane [list $net]
        if {[dict exists $partner $net] && [dict get $partner $net] in $found} {
            set other [dict get $partner $net]
            lappend done $other
            lassign [expr {[dict get $side $net] eq "left" ? [list $net $other] : [list $other $net]}] p n
            if {[lindex [dict get $reach $p] 1] + 0.6 <= [lindex [dict get $reach $n] 0]} {
                set lane [list $p $n]
            } else {
                set depth [lsearch $::nesting $p]
                lappend block [list [expr {$depth < 0 ? [llength $::nesting] : $depth}] $p $n]
                continue
            }
        }
        dict lappend groups [net_class $net] $lane
    }
    return [dict create groups $groups block [lsort -integer -index 0 $block]]
}

# Nets that leave a channel run on Metal4 trunks. Mirrored pairs run on the
# edges, P side on the left and N side on the right, and the supplies on the
# side of their pins. Every other net runs near x = 0, so that it reaches the
# two sides alike. A channel has one track for each net, and a mirrored pair
# that does not overlap shares one, P on the left and N on the right.
proc build_block {name rows ports pairs} {
    cellname create $name
    set partner [dict create]
    set side [dict create]
    foreach pair $pairs {
        lassign $pair p n
        dict set partner $p $n
        dict set partner $n $p
        dict set side $p left
        dict set side $n right
    }

    set placed {}
    foreach row $rows {
        lappend placed [place_row $row]
    }
    load $name

    # nets that need a trunk, and where it runs
    set rows_of [dict create]
    set sum [dict create]
    set index 0
    foreach row $placed {
        foreach pin [dict get $row pins] {
            lassign $pin net x
            if {![dict exists $rows_of $net] || [lindex [dict get $rows_of $net] end] != $index} {
                dict lappend rows_of $net $index
            }
            if {![dict exists $sum $net]} { dict set sum $net 0.0 }
            dict set sum $net [expr {[dict get $sum $net] + $x}]
        }
        incr index
    }
    set trunked {}
    dict for {net used} $rows_of {
        if {[llength $used] > 1 || $net in $ports} { lappend trunked $net }
    }
    set kind_of [dict create]
    foreach net $trunked {
        if {[dict exists $partner $net] && [dict get $partner $net] in $trunked} {
            dict set kind_of $net [dict get $side $net]
        } elseif {$net in $::supplies || [dict exists $partner $net]} {
            dict set kind_of $net [expr {[dict get $sum $net] <= 0 ? "left" : "right"}]
        } else {
            dict set kind_of $net centre
        }
    }

    # An overlapping block lies between two vssa tracks unless it recurs an
    # even number of times, when its order alternates instead.
    set plans {}
    set recurs [dict create]
    foreach row $placed {
        set plan [channel_plan [dict get $row pins] $kind_of $partner $side]
        lappend plans $plan
        if {[llength [dict get $plan block]]} { dict incr recurs [dict get $plan block] }
    }

    # rows and their channels, from the bottom
    set y $::row_space
    set channels {}
    set pads {}
    set core_left 0
    set core_right 0
    set rowspans {}
    set flip 0
    foreach row $placed {
        foreach cell [dict get $row cells] {
            lassign $cell cell x dy mirror
            place $cell $x [snap [expr {$y + $dy}]] $mirror
        }
        set core_left  [expr {min($core_left,  [dict get $row left])}]
        set core_right [expr {max($core_right, [dict get $row right])}]
        set top [expr {$y + [dict get $row height]}]
        set row_pins {}
        foreach pin [dict get $row pins] {
            lassign $pin net x py kind
            lappend row_pins [list $net $x [expr {$y + $py}]]
            # Metal4 of the capacitor's via stair, which no trunk may cross
            if {$kind eq "cap"} {
                set base [expr {$y + $py - 0.95}]
                lappend pads [list $x [expr {$base - 0.15}] [expr {$base + 0.75}]]
            }
        }

        set plan [lindex $plans [llength $channels]]
        set groups [dict get $plan groups]
        set block [dict get $plan block]

        # The order of an overlapping block is reversed from one channel to the
        # next, so that each side of a pair sees the same neighbours.
        set lanes [concat [dict get $groups switching] [dict get $groups vdda] [dict get $groups analog]]
        if {[llength $block]} {
            set outer {}
            set inner {}
            foreach item $block {
                lassign $item - p n
                lappend outer $p
                set inner [linsert $inner 0 $n]
            }
            set nested [concat $outer $inner]
            if {$flip} { set nested [lreverse $nested] }
            set flip [expr {!$flip}]
            set shields [expr {[dict get $recurs $block] % 2}]
            if {[llength [dict get $groups vssa]]} {
                lappend lanes vssa
            } elseif {$shields} {
                lappend lanes shield
            }
            foreach net $nested { lappend lanes [list $net] }
            if {$shields} { lappend lanes shield }
        } else {
            set lanes [concat $lanes [dict get $groups vssa]]
        }
        set lanes [concat $lanes [dict get $groups quiet]]

        set tracks {}
        set k 0
        set spaced 1
        set previous {}
        foreach lane $lanes {
            set shielded 0
            foreach net $lane {
                if {$net in $::sensitive} { set shielded 1 }
                foreach other $previous {
                    if {[list $net $other] in $::apart || [list $other $net] in $::apart} { incr k }
                }
            }
            set previous $lane
            if {$shielded && !$spaced} { incr k }
            set ty [expr {$top + $::channel_edge + $k * $::track_pitch}]
            foreach net $lane {
                lappend tracks [list [expr {$net eq "shield" ? "vssa" : $net}] $ty [expr {$net eq "shield"}]]
            }
            incr k
            set spaced 0
            if {$shielded} { incr k; set spaced 1 }
        }
        lappend channels [list $row_pins $tracks]
        puts "$name row [llength $channels]: devices from [snap $y] to [snap $top] um, [llength $tracks] tracks"
        set next [expr {$top + 2 * $::channel_edge + ($k - 1) * $::track_pitch + $::row_space}]
        lappend rowspans [list $y $next [dict get $row left] [dict get $row right]]
        set y $next
    }

    # trunk extents
    set uses [dict create]
    foreach channel $channels {
        foreach track [lindex $channel 1] {
            lassign $track net ty
            if {$net in $trunked} { dict lappend uses $net $ty }
        }
    }
    set span [dict create]
    dict for {net ys} $uses {
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        dict set span $net [list $y0 [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $y0 + 0.75)}]]
    }

    # Edge trunks take the free slot nearest the rows that they pass. The
    # trunks of the summing node, the C1 plates and the output keep the order
    # of trunk_order, so that neighbours are parts of one capacitor.
    set trunk_x [dict create]
    set taken {}
    set order {}
    foreach net $::trunk_order {
        if {[dict exists $kind_of $net] && [dict get $kind_of $net] eq "left"} { lappend order $net }
    }
    foreach pair $pairs {
        set p [lindex $pair 0]
        if {$p ni $order && [dict exists $kind_of $p] && [dict get $kind_of $p] eq "left"
            && [dict get $kind_of [dict get $partner $p]] eq "right"} { lappend order $p }
    }
    foreach net $trunked {
        if {$net ni $order && [dict get $kind_of $net] ne "centre"
            && !([dict exists $partner $net] && [dict get $partner $net] in $order)} { lappend order $net }
    }
    foreach net $order {
        set nets [list $net]
        if {[dict exists $partner $net] && [dict get $partner $net] in $trunked
            && [dict get $kind_of [dict get $partner $net]] ne [dict get $kind_of $net]} {
            lappend nets [dict get $partner $net]
        }
        lassign [dict get $span $net] y0 y1
        set edge 0
        foreach rowspan $rowspans {
            lassign $rowspan ry0 ry1 rx0 rx1
            if {$ry1 < $y0 || $ry0 > $y1} continue
            set edge [expr {max($edge, -$rx0, $rx1)}]
        }
        set base [expr {ceil(($edge + 1.0) / $::trunk_pitch) * $::trunk_pitch}]
        for {set slot 0} {1} {incr slot} {
            set distance [expr {$base + $slot * $::trunk_pitch}]
            set free 1
            foreach one $nets {
                set xt [expr {[dict get $kind_of $one] eq "left" ? -$distance : $distance}]
                foreach other $taken {
                    lassign $other onet ox oy0 oy1
                    if {$oy1 + 0.5 < $y0 || $oy0 - 0.5 > $y1} continue
                    if {abs($ox - $xt) < $::trunk_pitch * (1 + [trunk_gap $one $onet]) - 0.01} { set free 0; break }
                }
            }
            if {$free} break
        }
        foreach one $nets {
            set xt [expr {[dict get $kind_of $one] eq "left" ? -$distance : $distance}]
            dict set trunk_x $one $xt
            lappend taken [list $one $xt {*}[dict get $span $one]]
        }
    }

    # Centre trunks take the free slot nearest x = 0, clear of the Metal4 of
    # the capacitor pins. Quiet nets are placed first.
    set centre {}
    foreach net $trunked {
        if {[dict get $kind_of $net] ne "centre"} continue
        set rank [lsearch {quiet analog switching} [net_class $net]]
        lassign [dict get $span $net] y0 y1
        lappend centre [list $rank [expr {$y0 - $y1}] $net]
    }
    foreach item [lsort -index 0 -integer [lsort -index 1 -real $centre]] {
        set net [lindex $item 2]
        lassign [dict get $span $net] y0 y1
        for {set slot 0} {1} {incr slot} {
            set xt [expr {($slot % 2 ? -1 : 1) * (($slot + 1) / 2) * $::trunk_pitch}]
            set free 1
            foreach other $taken {
                lassign $other onet ox oy0 oy1
                if {$oy1 + 0.5 < $y0 || $oy0 - 0.5 > $y1} continue
                if {abs($ox - $xt) < $::trunk_pitch * (1 + [trunk_gap $net $onet]) - 0.01} { set free 0; break }
            }
            foreach pad $pads {
                lassign $pad px py0 py1
                if {$py1 < $y0 || $py0 > $y1} continue
                if {abs($px - $xt) < 0.6} { set free 0; break }
            }
            if {$free} break
        }
        dict set trunk_x $net $xt
        lappend taken [list $net $xt $y0 $y1]
    }

    # tracks, pins and vias
    foreach channel $channels {
        lassign $channel row_pins tracks
        foreach track $tracks {
            lassign $track net ty shield
            set xs {}
            if {!$shield} {
                foreach pin $row_pins {
                    lassign $pin pnet px py
                    if {$pnet ne $net} continue
                    lappend xs $px
                    draw metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [expr {$ty + 0.15}]
                    cut via2 $px $ty
                }
            }
            if {[llength $xs]} {
                set x0 [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, [tcl::mathfunc::max {*}$xs] - 0.6)}]
                set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x0 + 0.75)}]
            } else {
                set x0 [expr {$core_left - 0.15}]
                set x1 [expr {$core_right + 0.15}]
            }
            if {[dict exists $trunk_x $net]} {
                set xt [dict get $trunk_x $net]
                set x0 [expr {min($x0, $xt - 0.15)}]
                set x1 [expr {max($x1, $xt + 0.15)}]
                cut via3 $xt $ty
            }

            # Nets that are not one of a mirrored pair reach both sides alike.
            if {![dict exists $partner $net]} {
                set x1 [expr {max($x1, -$x0)}]
                set x0 [expr {-$x1}]
            }
            draw metal3 $x0 [expr {$ty - 0.1}] $x1 [expr {$ty + 0.1}]
        }
    }
    dict for {net xt} $trunk_x {
        lassign [dict get $span $net] y0 y1
        draw metal4 [expr {$xt - 0.1}] $y0 [expr {$xt + 0.1}] $y1
        if {$net in $ports} {
            box values [snap [expr {$xt - 0.1}]]um [snap $y0]um [snap [expr {$xt + 0.1}]]um [snap $y1]um
            label $net c metal4
        }
    }
    foreach port $ports {
        if {![dict exists $trunk_x $port]} {
            puts stderr "port $port of $name has no pin"
        }
    }
    save $name
    gds write $name
    puts "$name: [llength [dict keys $trunk_x]] trunks, core from [snap $core_left] to [snap $core_right] um"
}

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# 8 x 6 units of 0.1 pF: C1 and C2 of both sides in the inner 6 x 4 and a ring
# of dummies with both plates on vssa. Rows alternate the two patterns below,
# so each of the four capacitors has its centroid at the array's centre, and
# each row is the mirror image of itself with P and N exchanged.
set unit_side 8
set unit_nets {
    C2P {sump outp}
    C2N {sumn outn}
    C1P {c1pt c1pb}
    C1N {c1nt c1nb}
    D   {vssa vssa}
}
set pattern_a {D C2P C2N C1P C1N C2P C2N D}
set pattern_b {D C2N C2P C1N C1P C2N C2P D}
set pattern_d {D D D D D D D D}

proc cap_row {pattern row} {
    set units {}
    set column 0
    foreach type $pattern {
        lassign [dict get $::unit_nets $type] top bottom
        lappend units [list c "XC${type}_${row}_$column" $::unit_side $top $bottom]
        incr column
    }
    set left [lreverse [lrange $units 0 3]]
    set right [lrange $units 4 7]
    return [list $left {} $right]
}

set caparray_rows {}
foreach {pattern row} [list $pattern_d 0 $pattern_b 1 $pattern_a 2 $pattern_b 3 $pattern_a 4 $pattern_d 5] {
    lappend caparray_rows [cap_row $pattern $row]
}
set signal_pairs {
    {c1pt c1nt} {c1pb c1nb} {sump sumn} {outp outn}
}

build_block caparray $caparray_rows {c1pt c1pb c1nt c1nb sump outp sumn outn vssa} $signal_pairs

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

proc nmos {name w l nf d g s {b vssa}} {
    return [list m $name sg13_lv_nmos $w $l $nf $d $g $s $b]
}

proc pmos {name w l nf d g s {b vdda}} {
    return [list m $name sg13_lv_pmos $w $l $nf $d $g $s $b]
}

proc inverter {name in out} {
    return [list [pmos ${name}_p 1 0.18 1 $out $in vdda] [nmos ${name}_n 0.5 0.13 1 $out $in vssa]]
}

proc driver {name in out} {
    return [list [pmos ${name}_p 1.5 0.18 2 $out $in vdda] [nmos ${name}_n 1.5 0.13 1 $out $in vssa]]
}

proc nand2 {name a b out} {
    return [list [pmos ${name}_pa 1 0.18 1 $out $a vdda] [nmos ${name}_na 1 0.13 1 $out $a ${name}_mid] \
                 [pmos ${name}_pb 1 0.18 1 $out $b vdda] [nmos ${name}_nb 1 0.13 1 ${name}_mid $b vssa]]
}

proc oai21 {name a b c out} {
    return [list [pmos ${name}_pa 2 0.18 1 ${name}_pmid $a vdda] [nmos ${name}_na 1 0.13 1 $out $a ${name}_nmid] \
                 [pmos ${name}_pb 2 0.18 1 $out $b ${name}_pmid] [nmos ${name}_nb 1 0.13 1 $out $b ${name}_nmid] \
                 [pmos ${name}_pc 1 0.18 1 $out $c vdda] [nmos ${name}_nc 1 0.13 1 ${name}_nmid $c vssa]]
}

# The boosted gate and its switch share one row and one short track, since
# every femtofarad on the gate lowers the boost.
proc bootstrap {name in gate on off late switch} {
    set top ${name}_top
    set bottom ${name}_bottom
    return [list \
        $switch \
        [nmos ${name}_ci 1 0.13 1 $bottom $gate $in] \
        [nmos ${name}_gc 1 0.13 1 $gate vdda ${name}_hold] \
        [pmos ${name}_gp 1.5 0.18 1 $gate ${name}_pull $top $top] \
        [nmos ${name}_pg 0.5 0.13 1 ${name}_pull $gate $bottom] \
        [pmos ${name}_pp 0.3 0.5 1 ${name}_pull $gate $top $top] \
        [nmos ${name}_pn 1 0.13 1 ${name}_pull $on $bottom] \
        [pmos ${name}_ct 1 0.13 1 $top $gate vdda $top] \
        [nmos ${name}_go 1 0.13 1 ${name}_hold $off vssa] \
        [nmos ${name}_cb_n 1 0.13 1 $bottom $late vssa] \
        [list c ${name}_cb 7 $top $bottom]]
}

set switch_logic_rows [list \
    [list {} [concat \
        [inverter xrun pd run] [inverter xclamp run clamp] \
        [nand2 xt1n ph1 run top1_off] [inverter xt1d top1_off top1_on] \
        [nand2 xt2n ph2 run top2_off] [driver xt2d top2_off top2_on]] {}] \
    [list {} [concat \
        [nand2 xsan ph1d_samp run sample_off] [inverter xsai sample_off sample_on] \
        [inverter xsal sample_on sample_late] \
        [oai21 xboo ph1d_zero ph2d_shrt run bottom_off] [inverter xboi bottom_off bottom_on] \
        [inverter xbol bottom_on bottom_late]] {}] \
    [list [concat [nand2 xdhp dac_on d vrh_p_gate] [driver xdlp vrh_n_gate vrl_p_gate]] \
          [concat [nand2 xren ph2_rst run reset_off] [inverter xrei reset_off reset_on] \
                  [inverter xrel reset_on reset_late] \
                  [nand2 xdan ph2d_dac run dac_off] [inverter xdai dac_off dac_on]] \
          [concat [nand2 xdhn dac_on db vrh_n_gate] [driver xdln vrh_p_gate vrl_n_gate]]]]

set switch_rows [list \
    [list [list [nmos xmt2p 2 0.13 4 c1pt top2_on sump] [nmos xmt1p 2 0.13 1 c1pt top1_on vcmi] \
                [nmos xmrp 2 0.13 1 sump reset_on vcmi] \
                [pmos xmhp 2 0.13 4 c1pb vrh_p_gate vrh] [nmos xmlp 2.5 0.13 4 c1pb vrl_p_gate vrl]] \
          {} \
          [list [nmos xmt2n 2 0.13 4 c1nt top2_on sumn] [nmos xmt1n 2 0.13 1 c1nt top1_on vcmi] \
                [nmos xmrn 2 0.13 1 sumn reset_on vcmi] \
                [pmos xmhn 2 0.13 4 c1nb vrh_n_gate vrh] [nmos xmln 2.5 0.13 4 c1nb vrl_n_gate vrl]]] \
    [list [list [nmos xmpd1a 0.3 0.13 1 c1pt clamp stack1] [nmos xmpd1b 0.3 0.13 1 stack1 clamp vssa] \
                [nmos xmpd3a 0.3 0.13 1 sump clamp stack3] [nmos xmpd3b 0.3 0.13 1 stack3 clamp vssa] \
                [nmos xmpd5 0.3 0.13 1 c1pb clamp vssa] [nmos xmpd7 0.3 0.13 1 outp clamp vssa]] \
          {} \
          [list [nmos xmpd2a 0.3 0.13 1 c1nt clamp stack2] [nmos xmpd2b 0.3 0.13 1 stack2 clamp vssa] \
                [nmos xmpd4a 0.3 0.13 1 sumn clamp stack4] [nmos xmpd4b 0.3 0.13 1 stack4 clamp vssa] \
                [nmos xmpd6 0.3 0.13 1 c1nb clamp vssa] [nmos xmpd8 0.3 0.13 1 outn clamp vssa]]] \
    [list [bootstrap xbsp vinp gate_sample_p sample_on sample_off sample_late \
               [nmos xmsp 1.5 0.13 2 c1pb gate_sample_p vinp]] {} \
          [bootstrap xbsn vinn gate_sample_n sample_on sample_off sample_late \
               [nmos xmsn 1.5 0.13 2 c1nb gate_sample_n vinn]]] \
    [list [bootstrap xbbo c1pb gate_bottom bottom_on bottom_off bottom_late \
               [nmos xmbo 1.5 0.13 2 c1nb gate_bottom c1pb]] {} \
          [bootstrap xbos outp gate_output reset_on reset_off reset_late \
               [nmos xmos 1.5 0.13 2 outn gate_output outp]]]]
# The output reaches the clamps and the output short, so those rows come
# before the sampling switches.
set switch_rows [concat [lmap index {1 0 3 2} {lindex $switch_rows $index}] $switch_logic_rows]

set switch_ports {vinp vinn vrh vrl vcmi c1pt c1pb c1nt c1nb sump sumn outp outn d db
                  ph1 ph2 ph1d_samp ph1d_zero ph2_rst ph2d_shrt ph2d_dac pd vdda vssa}
set signal_pairs [concat $signal_pairs {
    {vinp vinn} {gate_sample_p gate_sample_n} {vrh_p_gate vrh_n_gate} {vrl_p_gate vrl_n_gate}
    {stack1 stack2} {stack3 stack4} {d db} {gate_bottom gate_output}
}]
foreach part {top bottom pull hold} {
    lappend signal_pairs [list xbsp_$part xbsn_$part] [list xbbo_$part xbos_$part]
}

build_block switches $switch_rows $switch_ports $signal_pairs

# ------------------------------------------------------------------------------
# CMFB
# ------------------------------------------------------------------------------

proc gate_pair {name a b on onb} {
    return [list [nmos ${name}_n 2 0.13 1 $a $on $b] [pmos ${name}_p 4 0.13 1 $a $onb $b vdda]]
}

# The late fall of phase 2, as cmfb_phase
proc late_phase {name ph on onb} {
    return [list [nmos ${name}_in 0.5 0.13 1 ${name}_phb $ph vssa] [pmos ${name}_ip 1 0.13 1 ${name}_phb $ph vdda] \
                 [nmos ${name}_dn 0.3 3 1 ${name}_da $ph vssa] [pmos ${name}_dp 0.6 3 1 ${name}_da $ph vdda] \
                 [nmos ${name}_na 2 0.13 1 $on ${name}_phb ${name}_mid] [nmos ${name}_nb 2 0.13 1 ${name}_mid ${name}_da vssa] \
                 [pmos ${name}_pa 2 0.13 1 $on ${name}_phb vdda] [pmos ${name}_pb 2 0.13 1 $on ${name}_da vdda] \
                 [nmos ${name}_on 2 0.13 1 $onb $on vssa] [pmos ${name}_op 2 0.13 2 $onb $on vdda]]
}

set cmfb_rows [list \
    [list [list [list c xcsp 4.85 vcmfb outp] [list c xcr1p 7.1 r1pa r1pb] [list c xcr2p 7.1 r2pa r2pb]] \
          {} \
          [list [list c xcsn 4.85 vcmfb outn] [list c xcr1n 7.1 r1na r1nb] [list c xcr2n 7.1 r2na r2nb]]] \
    [list [concat [gate_pair xs1 r1pa vcmo ph1 ph1b] [gate_pair xs2 r1pb vbn ph1 ph1b] \
                  [gate_pair xs5 r1pa outp on2 on2b] [gate_pair xs6 r1pb vcmfb on2 on2b]] \
          [concat [late_phase xp2 ph2 on2 on2b] [list [nmos xmpd 1 0.13 1 vcmfb pd vssa]]] \
          [concat [gate_pair xs3 r1na vcmo ph1 ph1b] [gate_pair xs4 r1nb vbn ph1 ph1b] \
                  [gate_pair xs7 r1na outn on2 on2b] [gate_pair xs8 r1nb vcmfb on2 on2b]]] \
    [list [concat [gate_pair xs9 r2pa vcmo on2 on2b] [gate_pair xs10 r2pb vbn on2 on2b] \
                  [gate_pair xs13 r2pa outp ph1 ph1b] [gate_pair xs14 r2pb vcmfb ph1 ph1b]] \
          [list [nmos xmi1n 0.5 0.13 1 ph1b ph1 vssa] [pmos xmi1p 1 0.13 1 ph1b ph1 vdda]] \
          [concat [gate_pair xs11 r2na vcmo on2 on2b] [gate_pair xs12 r2nb vbn on2 on2b] \
                  [gate_pair xs15 r2na outn ph1 ph1b] [gate_pair xs16 r2nb vcmfb ph1 ph1b]]]]

set cmfb_ports {outp outn vcmfb vcmo vbn ph1 ph2 pd vdda vssa}
set signal_pairs [concat $signal_pairs {{r1pa r1na} {r1pb r1nb} {r2pa r2na} {r2pb r2nb}}]

build_block cmfb $cmfb_rows $cmfb_ports $signal_pairs

# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

# Sizes from the OTA's schematic: total w (um), l (um) and ng, and the MIM sides.
array set ota_size {
    tail        {288 1   18}
    input       {90  0.5 9}
    sink        {52  1   13}
    ncascode    {32  0.5 4}
    pcascode    {128 0.5 8}
    psource     {64  1   4}
    ref_source  {16  1   1}
    ref_clamp   {8   0.5 1}
    ref_cascode {6   0.5 1}
    ref_sink    {4   1   1}
    boost_tail  {32  1   2}
    boost_pair  {4   1   2}
    boost_load  {2   2   2}
    follower    {1   0.5 1}
    boost_cap   8.2
    output_cap  5
}

proc ota_device {name size d g s b} {
    lassign $::ota_size($size) w l ng
    set model [expr {$b eq "vssa" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    return [list m $name $model [snap [expr {double($w) / $ng}]] $l $ng $d $g $s $b]
}

# Each input device is drawn as two halves of the same finger count, placed
# crosswise over two rows.
proc input_half {name d g} {
    lassign $::ota_size(input) w l ng
    set fingers [expr {($ng + 1) / 2}]
    return [list m $name sg13_lv_pmos [snap [expr {$w / 2.0 / $fingers}]] $l $fingers $d $g tail tail]
}

# Each booster output, its compensation capacitor, the booster's output
# device and the cascode gate share one row, so that the output needs no trunk.
set ota_rows [list \
    [list [list [ota_device xm5 ncascode outp gcasp foldp vssa] [ota_device xmb4 boost_load gcasp bdp vssa vssa] \
                [ota_device xmk4 follower vdda kref gcasp vssa] [ota_device xmb1 boost_pair gcasp foldp btp vdda] \
                [list c xcbp $ota_size(boost_cap) gcasp vssa]] \
          [list [input_half xm1a foldn inp] [input_half xm2a foldp inn]] \
          [list [ota_device xm6 ncascode outn gcasn foldn vssa] [ota_device xmb8 boost_load gcasn bdn vssa vssa] \
                [ota_device xmk5 follower vdda kref gcasn vssa] [ota_device xmb5 boost_pair gcasn foldn btn vdda] \
                [list c xcbn $ota_size(boost_cap) gcasn vssa]]] \
    [list [list [ota_device xm3 sink foldp vcmfb vssa vssa] [ota_device xmbt1 boost_tail btp vbp vdda vdda] \
                [ota_device xmb2 boost_pair bdp fref btp vdda] [ota_device xmb3 boost_load bdp bdp vssa vssa]] \
          [list [ota_device xmt tail tail vbp vdda vdda]] \
          [list [ota_device xm4 sink foldn vcmfb vssa vssa] [ota_device xmbt2 boost_tail btn vbp vdda vdda] \
                [ota_device xmb6 boost_pair bdn fref btn vdda] [ota_device xmb7 boost_load bdn bdn vssa vssa]]] \
    [list [list [ota_device xm9 psource topp vbp vdda vdda] [ota_device xm7 pcascode outp vbpc topp vdda]] \
          [list [input_half xm2b foldp inn] [input_half xm1b foldn inp]] \
          [list [ota_device xm10 psource topn vbp vdda vdda] [ota_device xm8 pcascode outn vbpc topn vdda]]] \
    [list [list [list c xccp $ota_size(output_cap) outp vssa]] \
          [list [ota_device xmr1 ref_source kref vbp vdda vdda] [ota_device xmr4 ref_clamp kref kref rtop vssa] \
                [ota_device xmr2 ref_cascode rtop vbnc fref vssa] [ota_device xmr3 ref_sink fref rtop vssa vssa]] \
          [list [list c xccn $ota_size(output_cap) outn vssa]]]]

set ota_ports {inp inn outp outn vcmfb vbp vbpc vbnc vdda vssa}
set signal_pairs [concat $signal_pairs {
    {inn inp} {foldp foldn} {topp topn} {gcasp gcasn} {btp btn} {bdp bdn}
}]

build_block ota $ota_rows $ota_ports $signal_pairs

# ------------------------------------------------------------------------------
# Integrator
# ------------------------------------------------------------------------------

proc renamed {rows map} {
    set result {}
    foreach row $rows {
        set groups {}
        foreach group $row {
            set specs {}
            foreach spec $group {
                set first [expr {[lindex $spec 0] eq "m" ? 6 : 3}]
                for {set i $first} {$i < [llength $spec]} {incr i} {
                    if {[dict exists $map [lindex $spec $i]]} {
                        lset spec $i [dict get $map [lindex $spec $i]]
                    }
                }
                lappend specs $spec
            }
            lappend groups $specs
        }
        lappend result $groups
    }
    return $result
}

# The OTA's non-inverting input takes the N-side summing node.
set integrator_rows [concat \
    $caparray_rows \
    [renamed $ota_rows {inp sumn inn sump}] \
    $cmfb_rows \
    $switch_rows]

set integrator_ports {vinp vinn vrh vrl vcmi vcmo vbp vbpc vbn vbnc outp outn d db
                      ph1 ph2 ph1d_samp ph1d_zero ph2_rst ph2d_shrt ph2d_dac pd vdda vssa}

build_block integrator $integrator_rows $integrator_ports $signal_pairs

quit -noprompt
