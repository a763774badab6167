# ============================================================================
# castor_lib.tcl   Drawing procedures shared by the filter layouts
# ============================================================================

# ----------------------------------------------------------------------------
# Cell sizes
# ----------------------------------------------------------------------------

# Binary cells of one transconductor side, largest first: fingers and the
# code line that enables them
set gm_cells {
    {12 EN4}
    {8  EN3}
    {4  EN2}
    {2  EN1}
    {1  EN0}
}

# Transconductor widths as multiples of the integrator's, for the blocks
# drawn in the core and on their own. The crossed damping is drawn in the
# core only.
set gm_scales {
    gin         1.0
    gd          1.38
    gdx         2.0
    gc_self     0.72
    gc_cross    0.83
}

# Unit length of the inverter and dummy devices. 0.39 um rather than 0.5 um
# raises gm by about 18% at 2.72 mW at tt and code 15, which puts the drawn
# core's code 15 at ss_hot and code 0 at ff_cold inside the cutoff window.
set unit_length  0.39

# Dummy gate width a finger, by cell. Each switched cell loads its input with
# a fixed part (gate-net wiring and the input gates' outer junctions) besides
# its per-finger part, so its dummy carries 1.5 um more in all.
#   fingers  width   reason
set dummy_widths {
    12       0.6     {g_H is on while the filter runs, so its dummy is only precharge load}
    8        1.1375  {0.95 a finger and the fixed part, which evens the carry into 8}
    4        1.325   {0.95 a finger and the fixed part}
    2        1.7     {0.95 a finger and the fixed part}
    1        2.45    {0.95 a finger and the fixed part}
}

# Least dummy that the kit draws, a finger. The crossed damping's cells are
# off in normal mode, so each of its cells takes this one in place of its own.
set least_dummy  0.15

proc dummy_width {nf} {
    foreach {fingers width reason} $::dummy_widths {if {$fingers == $nf} {return $width}}
    error "dta_devices: no dummy width for a $nf-finger cell"
}

# castor_dta devices. A width with ws scales with the transconductor and is
# per finger; the others are one fixed finger. lu is the unit length and
# dummy the cell's own dummy width, or the least one. Each tile stacks its
# PMOS and its NMOS in this order from the signal rows up, so MTPN comes
# first to keep the GP line short.
#   name   model          drain  gate  source  width       length  fingers
set dta_devices {
    MN     sg13_lv_nmos   OUT    GN    VSS     {0.21 ws}   lu      nf
    MP     sg13_lv_pmos   OUT    GP    VDD     {0.74 ws}   lu      nf
    MTPN   sg13_lv_nmos   IN     EN    GP      {0.9 ws}    0.13    nf
    MTNN   sg13_lv_nmos   IN     EN    GN      {0.9 ws}    0.13    nf
    MTNP   sg13_lv_pmos   IN     ENB   GN      {0.9 ws}    0.13    nf
    MTPP   sg13_lv_pmos   IN     ENB   GP      {0.9 ws}    0.13    nf
    MKN    sg13_lv_nmos   GN     ENB   VSS     0.15        0.13    1
    MKP    sg13_lv_pmos   GP     EN    VDD     0.15        0.13    1
    MDN    sg13_lv_nmos   EN     IN    EN      {dummy ws}  lu      nf
    MDP    sg13_lv_pmos   ENB    IN    ENB     {dummy ws}  lu      nf
    MEN    sg13_lv_nmos   ENB    EN    VSS     0.3         0.13    1
    MEP    sg13_lv_pmos   ENB    EN    VDD     0.6         0.13    1
}

# One device as the drawing takes it
proc device {name model drain gate source w l fingers} {
    dict create name $name model $model drain $drain gate $gate source $source \
        w [format %g [snap $w]] l $l fingers $fingers
}

proc dta_devices {ws nf {dummy own}} {
    set result {}
    foreach {name model drain gate source width length fingers} $::dta_devices {
        if {[lindex $width 0] eq "dummy"} {
            lset width 0 [expr {$dummy eq "least" ? $::least_dummy / $ws : [dummy_width $nf]}]
        }
        if {[llength $width] == 2} {set width [expr {[lindex $width 0] * $ws}]}
        if {$length eq "lu"} {set length $::unit_length}
        set fingers [expr {$fingers eq "nf" ? $nf : $fingers}]
        lappend result [device $name $model $drain $gate $source $width $length $fingers]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

set mirror 0
set parts  ""

proc snap {value} {expr {round($value / 0.005) * 0.005}}

proc rect {layer x0 y0 x1 y1} {
    lassign [list [expr {min($x0, $x1)}] [expr {max($x0, $x1)}]] x0 x1
    lassign [list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]] y0 y1
    if {$::mirror} {lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1}
    box values [format %.3fum [snap $x0]] [format %.3fum [snap $y0]] \
               [format %.3fum [snap $x1]] [format %.3fum [snap $y1]]
    paint $layer
}

# M1 strips, M3 and M5 lines are vertical, M2 tracks and M4 lines horizontal.
# Wires are 0.2 um and end 0.05 um past a via, so one cut needs no pad.
proc strip {x y0 y1} {rect metal1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]}
proc track {y x0 x1} {rect metal2 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.1}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.1}]}
proc line {x y0 y1} {rect metal3 [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.15}]}
proc line4 {y x0 x1} {rect metal4 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.1}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.1}]}
proc line5 {x y0 y1} {rect metal5 [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.15}]}
proc via {name x y} {rect $name [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}

# Stacked vias from metal first to metal last. Pads meet the area rules on
# the levels named; the other levels are a rail, track or line already.
proc stack {x y first last pads} {
    for {set level $first} {$level < $last} {incr level} {via via$level $x $y}
    foreach level $pads {rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
}

proc place {cellname x y} {
    if {$::mirror} {set x [expr {-$x}]}
    box values [format %.3fum [snap $x]] [format %.3fum [snap $y]] [format %.3fum [snap $x]] [format %.3fum [snap $y]]
    getcell $cellname child 0 0
}

proc net_label {net layer x y {port 0}} {
    if {$::mirror} {set x [expr {-$x}]}
    box values [format %.3fum [snap $x]] [format %.3fum [snap $y]] [format %.3fum [snap $x]] [format %.3fum [snap $y]]
    label $net FreeSans 0.2 0 0 0 c $layer
    if {$port} {port make}
}

proc port_label {net layer x y} {net_label $net $layer $x $y 1}

# Substrate and well ties along a rail. The metal is wide enough to take a via
# anywhere along it.
proc tie_rail {kind x0 x1 y} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] diffusion contact
    rect $diffusion $x0 $y $x1 [expr {$y + 0.36}]
    rect $contact [expr {$x0 + 0.1}] [expr {$y + 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.26}]
    rect metal1 [expr {$x0 + 0.05}] [expr {$y + 0.03}] [expr {$x1 - 0.05}] [expr {$y + 0.33}]
}

# ----------------------------------------------------------------------------
# Fingers from the kit's generator
# ----------------------------------------------------------------------------

# One finger per cell, gate contact on one side. Fingers placed one pitch
# apart share their diffusion contacts exactly as the generator's own
# multi-finger devices do.
set fingers [dict create]

proc finger {model w l gate} {
    set key [list $model $w $l $gate]
    if {[dict exists $::fingers $key]} {return [dict get $::fingers $key]}
    set name [string map {. p} "castor_[string index [lindex [split $model _] end] 0]_${w}_${l}_$gate"]
    set top [expr {$gate eq "top"}]

    # The generator draws widths on a 10 nm grid. A width between grid
    # points is drawn one step narrower, and the diffusion then grows by
    # 5 nm on the edge away from the gate contact.
    set drawn [expr {floor($w * 100.0 + 1e-6) / 100.0}]
    set extra [snap [expr {$w - $drawn}]]
    set params [dict merge [sg13g2::${model}_defaults] [list w $drawn l $l topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 0 viagate 0 doports 0]]
    lassign [expr {[kind $model] eq "n" ? {ndiff nfet} : {pdiff pfet}}] diffusion channel
    set extent {}
    foreach count {2 1} {
        load $name$count
        sg13g2::${model}_draw [dict merge $params [list nf $count]]
        if {$extra > 0 && $count == 1} {
            set outline [dict create]
            foreach layer [list $diffusion $channel poly nwell] {
                select top cell
                select clear
                select area $layer
                dict set outline $layer [select bbox]
            }
            lassign [dict get $outline $diffusion] dx0 dy0 dx1 dy1
            lassign [dict get $outline $channel] gx0 gy0 gx1 gy1
            lassign [dict get $outline poly] px0 py0 px1 py1
            set edge [expr {$top ? $gy0 - $extra : $gy1}]
            set end  [expr {$top ? $py0 - $extra : $py1}]
            box values ${dx0}um ${edge}um ${dx1}um [expr {$edge + $extra}]um
            paint $diffusion
            box values ${gx0}um ${end}um ${gx1}um [expr {$end + $extra}]um
            paint poly
            if {$diffusion eq "pdiff"} {
                lassign [dict get $outline nwell] wx0 wy0 wx1 wy1
                box values ${wx0}um [expr {$wy0 - ($top ? $extra : 0)}]um ${wx1}um [expr {$wy1 + ($top ? 0 : $extra)}]um
                paint nwell
            }
            select top cell
            select clear
            select area $channel
            lassign [select bbox] gx0 gy0 gx1 gy1
            if {abs(($gy1 - $gy0) - $w) > 0.001} {error "finger: $name channel is [expr {$gy1 - $gy0}] um wide"}
        }
        select top cell
        lappend extent [box values]
    }
    set bbox [lindex $extent 1]
    set contact [expr {[string match *nmos $model] ? "ndiffc" : "pdiffc"}]
    select clear
    select area $contact
    set contacts [select bbox]
    select top cell
    select clear
    select area polycont
    set pad [select bbox]
    select clear
    cellname rename $name$count $name
    set pitch [snap [expr {[lindex $extent 0 2] - [lindex $extent 0 0] - [lindex $bbox 2] + [lindex $bbox 0]}]]
    if {abs([lindex $contacts 2] - [lindex $contacts 0] - $pitch - 0.16) > 0.006} {
        error "finger: $name contacts are not one pitch apart"
    }
    set geometry [dict create cell $name pitch $pitch bbox $bbox \
        contact_y [list [lindex $contacts 1] [lindex $contacts 3]] pad $pad]
    set gap [expr {$top ? [lindex $pad 3] - [lindex $contacts 3] : [lindex $contacts 1] - [lindex $pad 1]}]
    if {$gap < 0.18} {error "finger: $name gate bar would come too close to its contacts"}
    dict set ::fingers $key $geometry
    load $::parts
    return $geometry
}

proc kind {model} {expr {[string match *nmos $model] ? "n" : "p"}}

# ----------------------------------------------------------------------------
# Common-centroid order
# ----------------------------------------------------------------------------

# Mirrored pairs of slots, filled from the middle of the half row outwards.
# A cell with an odd count puts its last finger in the middle. Cells of up
# to small_cell fingers take the slots nearest the middle, smallest first,
# so their gate tracks stay short; the larger cells share the outer slots,
# interleaved.
set small_cell 4

proc centroid_order {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set order [lrepeat $total -1]
    set ranks [lsearch -all $counts *]
    set singles {}
    foreach count $counts rank $ranks {if {$count % 2} {lappend singles $rank}}
    set middle [expr {($total - [llength $singles]) / 2}]
    foreach rank [lsort -command [list by_count $counts] $singles] {lset order $middle $rank; incr middle}

    set sequence {}
    foreach rank [lsort -command [list by_count $counts] $ranks] {
        set count [lindex $counts $rank]
        if {$count <= $::small_cell} {
            for {set pair 0} {$pair < $count / 2} {incr pair} {lappend sequence $rank}
        }
    }
    set pairs {}
    foreach count $counts {lappend pairs [expr {$count > $::small_cell ? $count / 2 : 0}]}
    set used [lrepeat [llength $counts] 0]
    while {1} {
        set best -1
        foreach need $pairs have $used rank $ranks {
            if {$have >= $need} continue
            set key [expr {($have + 0.5) / $need}]
            if {$best < 0 || $key < $best_key} {set best $rank; set best_key $key}
        }
        if {$best < 0} break
        lset used $best [expr {[lindex $used $best] + 1}]
        lappend sequence $best
    }

    set slot [expr {($total - [llength $singles]) / 2 - 1}]
    foreach rank $sequence {
        lset order $slot $rank
        lset order [expr {$total - 1 - $slot}] $rank
        incr slot -1
    }
    return $order
}

proc by_count {counts a b} {expr {[lindex $counts $a] - [lindex $counts $b]}}

# ----------------------------------------------------------------------------
# Tiles: stacks of slices with a vertical line for each net
# ----------------------------------------------------------------------------

set pitch_line 0.5

# One slice per device: a gate bar over its gate track, the fingers, and a
# track for each of its source and drain nets. NMOS slices have the gate bar
# at the bottom and the tracks on top, PMOS slices the other way round.
# Offsets are from the bottom of the slice.
proc slice_shape {device} {
    set model [dict get $device model]
    set nmos  [expr {[kind $model] eq "n"}]
    set geometry [finger $model [dict get $device w] [dict get $device l] [expr {$nmos ? "bottom" : "top"}]]
    set tracks [lsort -unique [list [dict get $device source] [dict get $device drain]]]
    lassign [dict get $geometry bbox] bx0 by0 bx1 by1
    lassign [dict get $geometry pad] px0 py0 px1 py1
    set track_y [dict create]
    if {$nmos} {
        set bar    0.15
        set origin [expr {0.3 - $py0}]
        set y      [expr {$origin + $by1 + 0.4}]
        foreach net $tracks {dict set track_y $net $y; set y [expr {$y + 0.5}]}
        set height [expr {$y - 0.5 + 0.15 + 0.2}]
    } else {
        set y 0.35
        foreach net $tracks {dict set track_y $net $y; set y [expr {$y + 0.5}]}
        set origin [expr {$y - 0.5 + 0.4 - $by0}]
        set bar    [expr {$origin + $py1 + 0.15}]
        set height [expr {$bar + 0.15 + 0.1}]
    }
    set width [expr {($bx1 - $bx0) + ([dict get $device fingers] - 1) * [dict get $geometry pitch] + 0.3}]
    return [dict create geometry $geometry track_y $track_y bar $bar origin $origin height $height width $width]
}

# Draws one slice from its lower left corner and records, a net at a time,
# the track heights and ends that its tile line must reach
proc draw_slice {device x y vias_name} {
    upvar $vias_name vias
    set shape    [slice_shape $device]
    set geometry [dict get $shape geometry]
    set pitch    [dict get $geometry pitch]
    lassign [dict get $geometry bbox] bx0 by0 bx1 by1
    lassign [dict get $geometry pad] px0 py0 px1 py1
    lassign [dict get $geometry contact_y] cy0 cy1
    set nmos   [expr {[kind [dict get $device model]] eq "n"}]
    set count  [dict get $device fingers]
    set origin [expr {$y + [dict get $shape origin]}]
    set bar    [expr {$y + [dict get $shape bar]}]
    set first  [expr {$x + 0.3 - $bx0}]
    set last   [expr {$first + ($count - 1) * $pitch}]

    for {set index 0} {$index < $count} {incr index} {
        place [dict get $geometry cell] [expr {$first + $index * $pitch}] $origin
    }

    # gate bar, touching the gate pads, and its via
    if {$nmos} {rect metal1 $x [expr {$bar - 0.15}] [expr {$last + $px1}] [expr {$origin + $py0}]} \
        else {rect metal1 $x [expr {$origin + $py1}] [expr {$last + $px1}] [expr {$bar + 0.15}]}
    via via1 [expr {$x + 0.15}] $bar
    dict lappend vias [dict get $device gate] [list $bar [expr {$x + 0.15}]]

    # source and drain strips
    set contact_edge [expr {$origin + ($nmos ? $cy0 : $cy1)}]
    for {set index 0} {$index <= $count} {incr index} {
        set net [expr {$index % 2 ? [dict get $device drain] : [dict get $device source]}]
        set cx  [expr {$first - $pitch / 2.0 + $index * $pitch}]
        set ty  [expr {$y + [dict get $shape track_y $net]}]
        strip $cx $contact_edge [expr {$ty + ($nmos ? 0.15 : -0.15)}]
        via via1 $cx $ty
    }
    dict for {net ty} [dict get $shape track_y] {
        dict lappend vias $net [list [expr {$y + $ty}] [expr {$last + $pitch / 2.0}]]
    }
}

# Heights of slices stacked in one tile, or the tallest at each place in a
# set of tiles that share their rows
proc slice_heights {tile_devices} {
    set heights {}
    foreach devices $tile_devices {
        foreach device $devices index [lsearch -all $devices *] {
            set height [dict get [slice_shape $device] height]
            if {$index >= [llength $heights]} {lappend heights $height} \
                elseif {$height > [lindex $heights $index]} {lset heights $index $height}
        }
    }
    return $heights
}

# Tile placed with its right edge at x: devices first, then one line per
# net on the outer side, outermost first. Nets named in order take that
# order, with a free pitch for each dash, and the others follow in the
# order they are met.
proc tile_plan {devices right {order {}}} {
    set met {}
    set width 0
    foreach device $devices {
        foreach net [list [dict get $device gate] [dict get $device source] [dict get $device drain]] {
            if {$net ni $met} {lappend met $net}
        }
        set width [expr {max($width, [dict get [slice_shape $device] width])}]
    }
    set nets {}
    foreach net $order {if {$net in $met || $net eq "-"} {lappend nets $net}}
    foreach net $met {if {$net ni $nets} {lappend nets $net}}
    set devices_x [expr {$right - $width}]
    set lines_x   [expr {$devices_x - 0.5 - $::pitch_line * ([llength $nets] - 1)}]
    set line_x [dict create]
    foreach net $nets index [lsearch -all $nets *] {
        if {$net ne "-"} {dict set line_x $net [expr {$lines_x + $::pitch_line * $index}]}
    }
    return [dict create devices_x $devices_x line_x $line_x left $lines_x right $right]
}

# Slices of one tile and their tracks out to the tile lines. Returns the
# heights each line must reach, a net at a time.
proc draw_tile {plan p_devices p_heights p_bottom n_devices n_heights n_bottom} {
    set vias [dict create]
    set y $p_bottom
    foreach device $p_devices height $p_heights {
        if {$device eq ""} continue
        draw_slice $device [dict get $plan devices_x] $y vias
        set y [expr {$y + $height}]
    }
    set y $n_bottom
    foreach device $n_devices height $n_heights {
        if {$device eq ""} continue
        draw_slice $device [dict get $plan devices_x] $y vias
        set y [expr {$y + $height}]
    }
    set reach [dict create]
    dict for {net points} $vias {
        set x [dict get $plan line_x $net]
        foreach point $points {
            lassign $point ty tx
            track $ty $x $tx
            via via2 $x $ty
            dict lappend reach $net $ty
        }
    }
    return $reach
}

# ----------------------------------------------------------------------------
# One transconductor, both sides, with an optional MIM on each output
# ----------------------------------------------------------------------------

proc signal_device {cell kind} {
    foreach device [dict get $cell devices] {
        if {[dict get $device drain] eq "OUT" && [kind [dict get $device model]] eq $kind} {return $device}
    }
    error "gm_block: no ${kind}MOS on OUT in [dict get $cell name]"
}

proc by_fingers {a b} {expr {[dict get $a fingers] - [dict get $b fingers]}}

proc tile_devices {cell kind} {
    set result {}
    foreach device [dict get $cell devices] {
        if {[dict get $device drain] ne "OUT" && [dict get $device source] ne "OUT"
                && [kind [dict get $device model]] eq $kind} {
            lappend result $device
        }
    }
    return $result
}

# Tile lines of a DTA cell, outermost first, a dash being a free pitch. IN
# and GN, the longest lines, get one beside them, and no gate line runs
# beside IN.
set dta_lines  {IN - VDD GN - EN GP ENB VSS}
set tile_gap   0.5

# Gate tracks of the signal rows, listed by cell from the row outwards. The
# short tracks of the small cells keep the long ones apart.
set gate_pitch 0.8
set gate_tracks_order {12 1 8 2 4}

proc finger_x {pitch index} {expr {-($::slot_count - $index - 0.5) * $pitch - $::axis_break}}
proc contact_x {pitch index} {expr {-($::slot_count - $index) * $pitch - $::axis_break}}

# Draws cell name with its P side at x < 0 and the N side mirrored about
# x = 0, rails from y = 0. half_width widens the rails to a shared edge, and
# dummy is own or least. Returns the points where the level above connects.
proc gm_block {name ws nets {mim_size 0} {labels 1} {half_width 0} {dummy own}} {
    global mirror slot_count axis_break
    set ::parts ${name}_parts
    load $::parts
    set dummies 2

    # cells of one side, largest next to the axis
    set p_cells {}
    foreach entry $::gm_cells {
        lassign $entry nf enable
        lappend p_cells [dict create name x$nf fingers $nf enable $enable devices [dta_devices $ws $nf $dummy]]
    }
    set enables {}
    foreach cell $p_cells {lappend enables [dict get $cell enable]}

    # Slots of a half row from its outer end to the axis: rail dummies (-1),
    # the common-centroid order, and for an odd count an output dummy (-2).
    # Every real finger turns a source contact into a drain or back, so an
    # odd count ends on a drain. The diffusion then breaks at the axis, and
    # the output dummy, with all its terminals on the output, guards the
    # inner end.
    set counts {}
    foreach cell $p_cells {lappend counts [dict get $cell fingers]}
    set order [centroid_order $counts]
    set rank_count [llength $p_cells]
    set slots [concat [lrepeat $dummies -1] $order]
    if {[llength $order] % 2} {lappend slots -2}
    set slot_count [llength $slots]
    set contact_kind S
    foreach rank $slots {
        set previous [lindex $contact_kind end]
        if {$rank == -1} {set next S} elseif {$rank == -2} {set next D} \
            elseif {$previous eq "S"} {set next D} else {set next S}
        if {$rank < 0 && $next ne $previous} {error "gm_block: a dummy finger would join a source to a drain"}
        lappend contact_kind $next
    }
    set axis_break [expr {[lindex $contact_kind end] eq "D" ? 0.28 : 0.0}]
    set gate_gap   [expr {$axis_break > 0 ? 0.75 : 0.45}]

    set n_device [signal_device [lindex $p_cells 0] n]
    set p_device [signal_device [lindex $p_cells 0] p]
    set n_gate   [dict get $n_device gate]
    set p_gate   [dict get $p_device gate]
    set nf [finger [dict get $n_device model] [dict get $n_device w] [dict get $n_device l] bottom]
    set pf [finger [dict get $p_device model] [dict get $p_device w] [dict get $p_device l] top]

    # heights from the bottom substrate rail up to the shared well rail
    set rail_bottom 0.0
    set gn_y {}
    set gate_slot {}
    foreach cell $p_cells {
        set slot [lsearch $::gate_tracks_order [dict get $cell fingers]]
        if {$slot < 0} {error "gm_block: no gate track for the [dict get $cell fingers]-finger cell"}
        lappend gate_slot $slot
        lappend gn_y [expr {0.85 + $::gate_pitch * ($rank_count - 1 - $slot)}]
    }
    set n_origin [expr {[tcl::mathfunc::max {*}$gn_y] + $gate_gap - [lindex [dict get $nf pad] 1]}]
    set vss_y    [expr {$n_origin + [lindex [dict get $nf bbox] 3] + 0.4}]
    set outn_y   [expr {$vss_y + 0.5}]
    set outp_y   [expr {$outn_y + 0.5}]
    set vdd_y    [expr {$outp_y + 0.5}]
    set p_origin [expr {$vdd_y + 0.4 - [lindex [dict get $pf bbox] 1]}]
    set gp_y {}
    foreach slot $gate_slot {
        lappend gp_y [expr {$p_origin + [lindex [dict get $pf pad] 3] + $gate_gap + $::gate_pitch * $slot}]
    }
    set rail_well [expr {[tcl::mathfunc::max {*}$gp_y] + 0.45}]
    set n_pitch [dict get $nf pitch]
    set p_pitch [dict get $pf pitch]

    # tiles, both sides alike
    set p_tiles {}
    set n_tiles {}
    foreach cell $p_cells {
        lappend p_tiles [tile_devices $cell p]
        lappend n_tiles [tile_devices $cell n]
    }
    set p_heights [slice_heights $p_tiles]
    set n_heights [slice_heights $n_tiles]
    set tile_bottom [expr {$rail_well + 0.36 + 0.35}]
    set p_top    [expr {$tile_bottom + [tcl::mathop::+ 0 {*}$p_heights]}]
    set n_base   [expr {$p_top + 1.0}]
    set rail_top [expr {$n_base + [tcl::mathop::+ 0 {*}$n_heights] + 0.35}]
    set m4_y     [expr {($p_top + $n_base) / 2.0}]
    set in_y     [expr {$m4_y - 0.5 * $rank_count}]

    # Tiles side by side over the middle of the half row, smallest first:
    # the first is centred there, and each next one goes on the axis side
    # while it fits, else outside. The group then closes up to the axis, so
    # no width is lost there.
    set centre [finger_x $n_pitch [expr {$dummies + [llength $order] / 2}]]
    set widths [dict create]
    foreach cell $p_cells {
        set plan [tile_plan [concat [tile_devices $cell p] [tile_devices $cell n]] 0 $::dta_lines]
        dict set widths [dict get $cell name] [expr {-[dict get $plan left]}]
    }
    set right_edges [dict create]
    foreach cell [lsort -command by_fingers $p_cells] {
        set width [dict get $widths [dict get $cell name]]
        if {![info exists outer]} {
            set right [expr {min(-1.0, $centre + $width / 2.0)}]
            set inner $right
            set outer [expr {$right - $width}]
        } elseif {$inner + $::tile_gap + $width <= -1.0} {
            set inner [expr {$inner + $::tile_gap + $width}]
            set right $inner
        } else {
            set right [expr {$outer - $::tile_gap}]
            set outer [expr {$right - $width}]
        }
        dict set right_edges [dict get $cell name] $right
    }
    set shift [expr {-1.0 - $inner}]
    dict for {cell right} $right_edges {dict set right_edges $cell [expr {$right + $shift}]}
    set outer [expr {$outer + $shift}]
    set tiles {}
    foreach cell $p_cells {
        lappend tiles [tile_plan [concat [tile_devices $cell p] [tile_devices $cell n]] \
            [dict get $right_edges [dict get $cell name]] $::dta_lines]
    }
    set tile_edge [expr {$outer - 1.0}]

    # lines that cross the middle channel, for the output stack's clearance
    set crossing {}
    foreach tile $tiles {
        foreach net [list $n_gate VSS] {
            if {[dict exists $tile line_x $net]} {lappend crossing [dict get $tile line_x $net]}
        }
    }
    set out_x [expr {[contact_x $n_pitch 0] - 1.0}]
    while {1} {
        set clear 1
        foreach x $crossing {if {abs($x - $out_x) < 0.6} {set clear 0}}
        if {$clear} break
        set out_x [expr {$out_x - 0.05}]
    }

    # capacitor beside the array, outside the output stack
    set left_edge $tile_edge
    if {$mim_size > 0} {
        set mim_cell [string map {. p} "castor_mim_$mim_size"]
        load $mim_cell
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $mim_size l $mim_size doports 0]]
        select top cell
        lassign [box values] mx0 my0 mx1 my1
        load $::parts
        set plate_inner [expr {$out_x - 0.31 - 0.6}]
        set cap_x [expr {$plate_inner - $mx1}]
        set cap_y [expr {min($outn_y, $rail_well - 0.6 - $my1)}]
        set plate_outer [expr {$cap_x + $mx0}]
        set left_edge [expr {min($tile_edge, $plate_outer - 2.0)}]
    }
    if {$half_width > 0} {
        if {$left_edge < -$half_width} {error "gm_block: $name needs [expr {-$left_edge}] um a side"}
        set left_edge [expr {-$half_width}]
    }

    # drawing, once a side
    foreach side {p n} mirror_side {0 1} {
        set mirror $mirror_side
        set side_in  [dict get $nets in_$side]
        set side_out [dict get $nets out_$side]

        # signal rows
        set gate_tracks [dict create]
        set guard [dict create]
        foreach kind {n p} geometry [list $nf $pf] origin [list $n_origin $p_origin] {
            set pitch [dict get $geometry pitch]
            lassign [dict get $geometry pad] px0 py0 px1 py1
            lassign [dict get $geometry contact_y] cy0 cy1
            foreach rank $slots index [lsearch -all $slots *] {
                set x [finger_x $pitch $index]
                place [dict get $geometry cell] $x $origin
                if {$rank == -1} {
                    if {$kind eq "n"} {strip $x [expr {$origin + $py0}] [expr {$rail_bottom + 0.18}]} \
                        else {strip $x [expr {$origin + $py1}] [expr {$rail_well + 0.18}]}
                    continue
                }
                if {$rank == -2} {
                    set ty [expr {$kind eq "n" ? $origin + $py0 - 0.2 : $origin + $py1 + 0.2}]
                    strip $x [expr {$kind eq "n" ? $origin + $py0 : $origin + $py1}] [expr {$ty + ($kind eq "n" ? -0.15 : 0.15)}]
                    via via1 $x $ty
                    dict set guard $kind [list $x $ty]
                    continue
                }
                if {$kind eq "n"} {
                    set ty [lindex $gn_y $rank]
                    strip $x [expr {$origin + $py0}] [expr {$ty - 0.15}]
                } else {
                    set ty [lindex $gp_y $rank]
                    strip $x [expr {$origin + $py1}] [expr {$ty + 0.15}]
                }
                via via1 $x $ty
                dict lappend gate_tracks "$kind$rank" $x
            }
            foreach kind_of_contact $contact_kind index [lsearch -all $contact_kind *] {
                set x [contact_x $pitch $index]
                set drain [expr {$kind_of_contact eq "D"}]
                if {$kind eq "n"} {
                    set ty [expr {$drain ? $outn_y : $vss_y}]
                    strip $x [expr {$origin + $cy0}] [expr {$ty + 0.15}]
                } else {
                    set ty [expr {$drain ? $outp_y : $vdd_y}]
                    strip $x [expr {$origin + $cy1}] [expr {$ty - 0.15}]
                }
                via via1 $x $ty
            }
        }

        # rail straps past the row ends
        set strap_x [expr {[contact_x $n_pitch 0] - 0.6}]
        strip $strap_x [expr {$rail_bottom + 0.1}] [expr {$vss_y + 0.15}]
        via via1 $strap_x $vss_y
        set strap_x [expr {[contact_x $p_pitch 0] - 0.6}]
        strip $strap_x [expr {$vdd_y - 0.15}] [expr {$rail_well + 0.26}]
        via via1 $strap_x $vdd_y

        # output tracks, joined at both ends; the inner join also takes the
        # gates of the output dummies
        if {$axis_break > 0} {
            set join_x [lindex [dict get $guard n] 0]
            set join_y {}
            foreach kind {n p} {
                lassign [dict get $guard $kind] x y
                rect metal2 [expr {min($x, $join_x) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $join_x) + 0.2}] [expr {$y + 0.2}]
                via via2 $join_x $y
                lappend join_y $y
            }
        } else {
            set join_x [expr {[contact_x $n_pitch [expr {$slot_count - 1}]] + 0.45}]
            set join_y [list $outn_y $outp_y]
        }
        set inner_x [expr {$axis_break > 0 ? max($join_x, [contact_x $p_pitch $slot_count]) : $join_x}]
        track $outn_y $out_x $inner_x
        track $outp_y $out_x $inner_x
        foreach y [list $outn_y $outp_y] {via via2 $join_x $y}
        line $join_x {*}$join_y
        if {$labels} {port_label $side_out metal2 [expr {$out_x + 0.5}] $outn_y}

        # tiles
        foreach plan $tiles cell $p_cells rank [lsearch -all $p_cells *] {
            set enable [dict get $cell enable]
            set reach [draw_tile $plan [tile_devices $cell p] $p_heights $tile_bottom \
                                       [tile_devices $cell n] $n_heights $n_base]

            # tile lines and where they leave the tile
            dict for {net x} [dict get $plan line_x] {
                set ys [dict get $reach $net]
                if {$net eq $n_gate} {
                    lappend ys [lindex $gn_y $rank]
                    via via2 $x [lindex $gn_y $rank]
                    dict lappend gate_tracks n$rank $x
                } elseif {$net eq $p_gate} {
                    lappend ys [lindex $gp_y $rank]
                    via via2 $x [lindex $gp_y $rank]
                    dict lappend gate_tracks p$rank $x
                } elseif {$net eq "VSS"} {
                    lappend ys $vss_y [expr {$rail_top + 0.18}]
                    via via2 $x $vss_y
                    stack $x [expr {$rail_top + 0.18}] 1 3 2
                } elseif {$net eq "VDD"} {
                    lappend ys [expr {$rail_well + 0.18}]
                    stack $x [expr {$rail_well + 0.18}] 1 3 2
                } elseif {$net eq "IN"} {
                    lappend ys $in_y
                    via via3 $x $in_y
                } elseif {$net eq "EN"} {
                    set enable_y [expr {$m4_y + 0.5 * [lsearch $enables $enable]}]
                    lappend ys $enable_y
                    via via3 $x $enable_y
                    line4 $enable_y $x 0
                    if {!$mirror && $labels} {port_label $enable metal4 0 $enable_y}
                }
                line $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
            }
        }

        # input line across the side's tiles
        set in_xs {}
        foreach plan $tiles {lappend in_xs [dict get $plan line_x IN]}
        line4 $in_y [tcl::mathfunc::min {*}$in_xs] [tcl::mathfunc::max {*}$in_xs]
        set in_x [tcl::mathfunc::max {*}$in_xs]
        if {$labels} {port_label $side_in metal4 $in_x $in_y}

        # Gate tracks of the array. A single finger can sit right under its
        # tile line, so a short track is lengthened to the Metal2 area rule.
        dict for {key xs} $gate_tracks {
            set rank [string range $key 1 end]
            set y [expr {[string index $key 0] eq "n" ? [lindex $gn_y $rank] : [lindex $gp_y $rank]}]
            set x0 [tcl::mathfunc::min {*}$xs]
            set x1 [tcl::mathfunc::max {*}$xs]
            set short [expr {max(0.0, 0.45 - ($x1 - $x0)) / 2.0}]
            track $y [expr {$x0 - $short}] [expr {$x1 + $short}]
        }

        # capacitor: bottom plate to the substrate rail, top plate to the output
        if {$mim_size > 0} {
            place $mim_cell $cap_x $cap_y
            set tab_x [expr {$plate_outer - 1.3}]
            set rail_y [expr {$rail_bottom + 0.18}]
            set tab_y [expr {max($rail_y, $cap_y + $my0 + 0.5)}]
            rect metal5 [expr {$tab_x - 0.31}] [expr {$tab_y - 0.31}] [expr {$plate_outer + 0.1}] [expr {$tab_y + 0.31}]
            rect metal5 [expr {$tab_x - 0.31}] [expr {$rail_y - 0.31}] [expr {$tab_x + 0.31}] [expr {$tab_y + 0.31}]
            stack $tab_x $rail_y 1 5 {2 3 4}
            stack $out_x $outn_y 2 5 4
            via via2 $out_x $outp_y
            line $out_x $outn_y $outp_y
            rect metal5 [expr {$out_x - 0.31}] [expr {$outn_y - 0.31}] [expr {$out_x + 0.31}] [expr {$outn_y + 0.31}]
            rect via5   [expr {$out_x - 0.31}] [expr {$outn_y - 0.31}] [expr {$out_x + 0.31}] [expr {$outn_y + 0.31}]
            rect metal6 $cap_x [expr {$outn_y - 0.82}] [expr {$out_x + 0.82}] [expr {$outn_y + 0.82}]
            rect metal6 [expr {$cap_x - 0.82}] [expr {min($outn_y, $cap_y) - 0.82}] [expr {$cap_x + 0.82}] [expr {max($outn_y, $cap_y) + 0.82}]
        }
    }
    set mirror 0

    # rails, wells and shared tracks
    tie_rail p $left_edge [expr {-$left_edge}] $rail_bottom
    tie_rail n [expr {$left_edge + 0.4}] [expr {-$left_edge - 0.4}] $rail_well
    tie_rail p $left_edge [expr {-$left_edge}] $rail_top
    rect nwell $left_edge [expr {$p_origin + [lindex [dict get $pf bbox] 1]}] [expr {-$left_edge}] [expr {$p_top + 0.1}]

    set vss_x [expr {[contact_x $n_pitch 0] - 0.6}]
    foreach plan $tiles {if {[dict exists $plan line_x VSS]} {set vss_x [expr {min($vss_x, [dict get $plan line_x VSS])}]}}
    track $vss_y $vss_x [expr {-$vss_x}]
    track $vdd_y [expr {[contact_x $p_pitch 0] - 0.6}] [expr {-[contact_x $p_pitch 0] + 0.6}]

    if {$labels} {
        port_label VSS metal1 0 [expr {$rail_top + 0.18}]
        port_label VDD metal1 0 [expr {$rail_well + 0.18}]
    }

    # flat copy
    select top cell
    lassign [box values] llx lly urx ury
    puts [format "%s: %d slots a side, %.2f um x %.2f um" $name $slot_count [expr {$urx - $llx}] [expr {$ury - $lly}]]
    flatten $name

    set enable_y [dict create]
    foreach enable $enables index [lsearch -all $enables *] {dict set enable_y $enable [expr {$m4_y + 0.5 * $index}]}
    return [dict create height $rail_top rail_well $rail_well left_edge $left_edge \
        in [list $in_x $in_y] join_x $join_x outn_y $outn_y outp_y $outp_y enable_y $enable_y]
}
