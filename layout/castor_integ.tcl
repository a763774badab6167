# ============================================================================
# castor_integ.tcl   Magic layout of the DTA integrator
# ============================================================================
# Runs in build/layout, beside castor_integ_netlist.tcl, and writes
# castor_integ.gds there. The P side is drawn at x < 0 and the N side is its
# mirror image about x = 0.

# ----------------------------------------------------------------------------
# Schematic levels
# ----------------------------------------------------------------------------

set subckts  [dict create]
set elements [dict create]

proc subckt {name ports params} {
    dict set ::subckts $name [dict create ports $ports params $params]
}

proc element {parent name nets model params} {
    dict lappend ::elements $parent [dict create name $name nets $nets model $model params $params]
}

source castor_integ_netlist.tcl

proc scale {suffix} {
    set factors {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1}
    set suffix [string tolower $suffix]
    if {![dict exists $factors $suffix]} {error "castor_integ: unknown scale $suffix"}
    return [dict get $factors $suffix]
}

# SPICE expression to a number, names taken from context
proc evaluate {text context} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z_0-9]*|[0-9.]+(?:[eE][-+]?[0-9]+)?[A-Za-z]*|[-+*/()]} $text]
    set result ""
    foreach token $tokens {
        if {[regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $token -> number suffix]} {
            append result "($number*[scale $suffix])"
        } elseif {[dict exists $context $token]} {
            append result "([dict get $context $token])"
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            error "castor_integ: no value for $token in '$text'"
        } else {
            append result $token
        }
    }
    return [expr $result]
}

# Parameters of one instance: the subckt's defaults, then its own values
proc instance_context {model params parent} {
    set context [dict create]
    dict for {key value} [dict get $::subckts $model params] {
        dict set context $key [evaluate $value {}]
    }
    dict for {key value} $params {
        dict set context $key [evaluate $value $parent]
    }
    return $context
}

proc port_map {model nets} {
    set map [dict create]
    foreach port [dict get $::subckts $model ports] net $nets {dict set map $port $net}
    return $map
}

proc microns {metres} {expr {round($metres * 1e6 / 0.005) * 0.005}}

set cells {}
set caps  [dict create]
foreach item [dict get $elements castor_integ] {
    set model [dict get $item model]
    set nets  [dict get $item nets]
    if {$model eq "cap_cmim"} {
        set params [dict get $item params]
        dict set caps [lindex $nets 0] [list [microns [evaluate [dict get $params w] {}]] \
                                             [microns [evaluate [dict get $params l] {}]]]
        continue
    }
    set gm_context [instance_context $model [dict get $item params] {}]
    set gm_map [port_map $model $nets]
    foreach cell [dict get $elements $model] {
        set context [instance_context castor_dta [dict get $cell params] $gm_context]
        set map [dict create]
        dict for {port net} [port_map castor_dta [dict get $cell nets]] {
            dict set map $port [dict get $gm_map $net]
        }
        lappend cells [dict create name [dict get $cell name] context $context map $map]
    }
}

# Devices of one cell: nets as the cell names them, finger width and count
proc cell_devices {cell} {
    set result {}
    foreach device [dict get $::elements castor_dta] {
        set params  [dict get $device params]
        set context [dict get $cell context]
        set fingers [expr {int(round([evaluate [dict get $params ng] $context]))}]
        set width   [evaluate [dict get $params w] $context]
        lassign [dict get $device nets] drain gate source
        lappend result [dict create name [dict get $device name] model [dict get $device model] \
            drain $drain gate $gate source $source fingers $fingers \
            w [microns [expr {$width / $fingers}]] l [microns [evaluate [dict get $params l] $context]]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Sides and cells
# ----------------------------------------------------------------------------

# Cells pair up across the sides by their enable. Each side runs from its
# largest cell, next to the axis, outwards.
set sides [dict create]
foreach cell $cells {
    set map [dict get $cell map]
    dict set cell fingers [dict get $cell context nf]
    dict set cell devices [cell_devices $cell]
    dict lappend sides [dict get $map OUT] $cell
}
if {[dict size $sides] != 2} {error "castor_integ: expected two outputs, found [dict keys $sides]"}
lassign [lsort [dict keys $sides]] out_n out_p
foreach side [list $out_p $out_n] {
    dict set sides $side [lsort -command {apply {{a b} {
        expr {[dict get $b fingers] - [dict get $a fingers]}}}} [dict get $sides $side]]
}
set enables {}
foreach cell [dict get $sides $out_p] {lappend enables [dict get $cell map EN]}
set mirror_enables {}
foreach cell [dict get $sides $out_n] {lappend mirror_enables [dict get $cell map EN]}
if {$enables ne $mirror_enables} {error "castor_integ: the sides differ ($enables, $mirror_enables)"}

# Signal devices drive OUT. The rest of each cell is drawn in its tile.
proc signal_device {cell kind} {
    foreach device [dict get $cell devices] {
        if {[dict get $device drain] eq "OUT" && [string match "*_${kind}mos" [dict get $device model]]} {
            return $device
        }
    }
    error "castor_integ: no ${kind}MOS on OUT in [dict get $cell name]"
}

proc tile_devices {cell kind} {
    set result {}
    foreach device [dict get $cell devices] {
        if {[dict get $device drain] ne "OUT" && [dict get $device source] ne "OUT"
                && [string match "*_${kind}mos" [dict get $device model]]} {
            lappend result $device
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

set mirror 0

proc snap {value} {expr {round($value / 0.005) * 0.005}}

proc rect {layer x0 y0 x1 y1} {
    lassign [list [expr {min($x0, $x1)}] [expr {max($x0, $x1)}]] x0 x1
    lassign [list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]] y0 y1
    if {$::mirror} {lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1}
    box values [format %.3fum [snap $x0]] [format %.3fum [snap $y0]] \
               [format %.3fum [snap $x1]] [format %.3fum [snap $y1]]
    paint $layer
}

# M1 strips and M3 lines are vertical, M2 tracks and M4 lines horizontal.
# Wires are 0.2 um and end 0.05 um past a via, so one cut needs no pad.
proc strip {x y0 y1} {rect metal1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]}
proc track {y x0 x1} {rect metal2 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.1}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.1}]}
proc line {x y0 y1} {rect metal3 [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.15}]}
proc line4 {y x0 x1} {rect metal4 [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.1}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.1}]}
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

proc port_label {net layer x y} {
    if {$::mirror} {set x [expr {-$x}]}
    box values [format %.3fum [snap $x]] [format %.3fum [snap $y]] [format %.3fum [snap $x]] [format %.3fum [snap $y]]
    label $net FreeSans 0.2 0 0 0 c $layer
    port make
}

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
    set params [dict merge [sg13g2::${model}_defaults] [list w $w l $l topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 0 viagate 0 doports 0]]
    set extent {}
    foreach count {2 1} {
        load $name$count
        sg13g2::${model}_draw [dict merge $params [list nf $count]]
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
        error "castor_integ: $name contacts are not one pitch apart"
    }
    set geometry [dict create cell $name pitch $pitch bbox $bbox \
        contact_y [list [lindex $contacts 1] [lindex $contacts 3]] pad $pad]
    set gap [expr {$top ? [lindex $pad 3] - [lindex $contacts 3] : [lindex $contacts 1] - [lindex $pad 1]}]
    if {$gap < 0.18} {error "castor_integ: $name gate bar would come too close to its contacts"}
    dict set ::fingers $key $geometry
    load castor_integ_parts
    return $geometry
}

proc kind {model} {expr {[string match *nmos $model] ? "n" : "p"}}

# ----------------------------------------------------------------------------
# Common-centroid order
# ----------------------------------------------------------------------------

# Mirrored pairs of slots spread each cell from the ends of the half row
# inwards. A cell with an odd count puts its last finger in the middle.
proc centroid_order {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set order [lrepeat $total -1]
    set singles {}
    set pairs {}
    foreach count $counts {lappend pairs [expr {$count / 2}]}
    foreach count $counts rank [lsearch -all $counts *] {if {$count % 2} {lappend singles $rank}}
    set middle [expr {($total - [llength $singles]) / 2}]
    foreach rank $singles {lset order $middle $rank; incr middle}
    set used [lrepeat [llength $counts] 0]
    for {set slot 0} {$slot < ($total - [llength $singles]) / 2} {incr slot} {
        set best -1
        foreach need $pairs have $used rank [lsearch -all $counts *] {
            if {$have >= $need} continue
            set key [expr {($have + 0.5) / $need}]
            if {$best < 0 || $key < $best_key} {set best $rank; set best_key $key}
        }
        lset used $best [expr {[lindex $used $best] + 1}]
        lset order $slot $best
        lset order [expr {$total - 1 - $slot}] $best
    }
    return $order
}

# ----------------------------------------------------------------------------
# Tiles: the switches, dummy loads and enable inverter of one cell
# ----------------------------------------------------------------------------

set pitch_line 0.5
set dummies    2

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

# ----------------------------------------------------------------------------
# Array of signal fingers
# ----------------------------------------------------------------------------

load castor_integ_parts

set p_cells [dict get $sides $out_p]
set counts {}
foreach cell $p_cells {lappend counts [dict get [signal_device $cell n] fingers]}
set order [centroid_order $counts]
set rank_count [llength $p_cells]

# Slots of a half row from its outer end to the axis: rail dummies (-1), the
# common-centroid order, and for an odd count an output dummy (-2). Every real
# finger turns a source contact into a drain or back, so an odd count ends on
# a drain. The diffusion then breaks at the axis, and the output dummy, with
# all its terminals on the output, guards the inner end.
set slots [concat [lrepeat $dummies -1] $order]
if {[llength $order] % 2} {lappend slots -2}
set slot_count [llength $slots]
set contact_kind S
foreach rank $slots {
    set previous [lindex $contact_kind end]
    if {$rank == -1} {set next S} elseif {$rank == -2} {set next D} \
        elseif {$previous eq "S"} {set next D} else {set next S}
    if {$rank < 0 && $next ne $previous} {error "castor_integ: a dummy finger would join a source to a drain"}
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
foreach cell $p_cells {
    foreach kind {n p} device [list $n_device $p_device] {
        set other [signal_device $cell $kind]
        if {[dict get $other w] != [dict get $device w] || [dict get $other l] != [dict get $device l]} {
            error "castor_integ: unit fingers differ between cells"
        }
    }
}

# Heights from the bottom substrate rail up to the shared well rail
set rail_bottom 0.0
set gn_y {}
for {set rank 0} {$rank < $rank_count} {incr rank} {
    lappend gn_y [expr {0.85 + 0.5 * ($rank_count - 1 - $rank)}]
}
set n_origin [expr {[lindex $gn_y 0] + $gate_gap - [lindex [dict get $nf pad] 1]}]
set vss_y    [expr {$n_origin + [lindex [dict get $nf bbox] 3] + 0.4}]
set outn_y   [expr {$vss_y + 0.5}]
set outp_y   [expr {$outn_y + 0.5}]
set vdd_y    [expr {$outp_y + 0.5}]
set p_origin [expr {$vdd_y + 0.4 - [lindex [dict get $pf bbox] 1]}]
set gp_y {}
for {set rank 0} {$rank < $rank_count} {incr rank} {
    lappend gp_y [expr {$p_origin + [lindex [dict get $pf pad] 3] + $gate_gap + 0.5 * $rank}]
}
set rail_well [expr {[lindex $gp_y end] + 0.45}]

set n_pitch [dict get $nf pitch]
set p_pitch [dict get $pf pitch]
proc finger_x {pitch index} {expr {-($::slot_count - $index - 0.5) * $pitch - $::axis_break}}
proc contact_x {pitch index} {expr {-($::slot_count - $index) * $pitch - $::axis_break}}

# ----------------------------------------------------------------------------
# Tile geometry, both sides alike
# ----------------------------------------------------------------------------

proc tile_shapes {kind} {
    set heights {}
    foreach cell $::p_cells {
        foreach device [tile_devices $cell $kind] index [lsearch -all [tile_devices $cell $kind] *] {
            set height [dict get [slice_shape $device] height]
            if {$index >= [llength $heights]} {lappend heights $height} \
                elseif {$height > [lindex $heights $index]} {lset heights $index $height}
        }
    }
    return $heights
}
set p_heights [tile_shapes p]
set n_heights [tile_shapes n]

set tile_bottom [expr {$rail_well + 0.36 + 0.35}]
set p_top  [expr {$tile_bottom + [tcl::mathop::+ 0 {*}$p_heights]}]
set n_base [expr {$p_top + 1.0}]
set rail_top [expr {$n_base + [tcl::mathop::+ 0 {*}$n_heights] + 0.35}]
set m4_y   [expr {($p_top + $n_base) / 2.0}]

# Tile x extents, from the axis outwards; tile lines sit on the outer side
set tiles {}
set edge -1.0
foreach cell $p_cells {
    set nets {}
    set width 0
    foreach device [concat [tile_devices $cell p] [tile_devices $cell n]] {
        foreach net [list [dict get $device gate] [dict get $device source] [dict get $device drain]] {
            if {$net ni $nets} {lappend nets $net}
        }
        set width [expr {max($width, [dict get [slice_shape $device] width])}]
    }
    set devices_x [expr {$edge - $width}]
    set lines_x   [expr {$devices_x - 0.5 - $pitch_line * ([llength $nets] - 1)}]
    set line_x [dict create]
    foreach net $nets index [lsearch -all $nets *] {dict set line_x $net [expr {$lines_x + $pitch_line * $index}]}
    lappend tiles [dict create cell $cell devices_x $devices_x line_x $line_x]
    set edge [expr {$lines_x - 1.0}]
}
set tile_edge $edge

# Lines that cross the middle channel, for the output stack's clearance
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

# Integrating capacitor beside the array, outside the output stack
lassign [dict get $caps $out_p] cap_w cap_l
load castor_mim
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cap_w l $cap_l doports 0]]
select top cell
lassign [box values] mx0 my0 mx1 my1
load castor_integ_parts
set plate_inner [expr {$out_x - 0.31 - 0.6}]
set cap_x [expr {$plate_inner - $mx1}]
set cap_y [expr {min($outn_y, $rail_well - 0.6 - $my1)}]
set plate_outer [expr {$cap_x + $mx0}]
set left_edge [expr {min($tile_edge, $plate_outer - 2.0)}]

# ----------------------------------------------------------------------------
# Drawing, once a side
# ----------------------------------------------------------------------------

foreach side [list $out_p $out_n] mirror_side {0 1} {
    set mirror $mirror_side
    set side_cells [dict get $sides $side]
    set side_in [dict get [lindex $side_cells 0] map IN]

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
    port_label $side metal2 [expr {$out_x + 0.5}] $outn_y

    # tiles
    foreach tile $tiles cell $side_cells {
        set map [dict get $cell map]
        set vias [dict create]
        set y $tile_bottom
        foreach device [tile_devices $cell p] height $p_heights {
            draw_slice $device [dict get $tile devices_x] $y vias
            set y [expr {$y + $height}]
        }
        set y $n_base
        foreach device [tile_devices $cell n] height $n_heights {
            draw_slice $device [dict get $tile devices_x] $y vias
            set y [expr {$y + $height}]
        }

        # tracks out to the tile lines
        dict for {net points} $vias {
            set x [dict get $tile line_x $net]
            foreach point $points {
                lassign $point ty tx
                track $ty $x $tx
                via via2 $x $ty
            }
        }

        # tile lines and where they leave the tile
        set rank [lsearch $p_cells [dict get $tile cell]]
        dict for {net x} [dict get $tile line_x] {
            set ys {}
            foreach point [dict get $vias $net] {lappend ys [lindex $point 0]}
            set target [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
            if {$net eq $n_gate} {
                lappend ys [lindex $gn_y $rank]
                via via2 $x [lindex $gn_y $rank]
                dict lappend gate_tracks n$rank $x
            } elseif {$net eq $p_gate} {
                lappend ys [lindex $gp_y $rank]
                via via2 $x [lindex $gp_y $rank]
                dict lappend gate_tracks p$rank $x
            } elseif {$target eq "VSS"} {
                lappend ys $vss_y [expr {$rail_top + 0.18}]
                via via2 $x $vss_y
                stack $x [expr {$rail_top + 0.18}] 1 3 2
            } elseif {$target eq "VDD"} {
                lappend ys [expr {$rail_well + 0.18}]
                stack $x [expr {$rail_well + 0.18}] 1 3 2
            } elseif {$target eq $side_in} {
                lappend ys [expr {$m4_y - 0.5 * [llength $p_cells]}]
                via via3 $x [expr {$m4_y - 0.5 * [llength $p_cells]}]
            } elseif {$target in $enables} {
                set enable_y [expr {$m4_y + 0.5 * [lsearch $enables $target]}]
                lappend ys $enable_y
                via via3 $x $enable_y
                line4 $enable_y $x 0
                if {!$mirror} {port_label $target metal4 0 $enable_y}
            }
            line $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        }
    }

    # input line across the side's tiles
    set in_y [expr {$m4_y - 0.5 * [llength $p_cells]}]
    set in_xs {}
    foreach tile $tiles {lappend in_xs [dict get $tile line_x IN]}
    line4 $in_y [tcl::mathfunc::min {*}$in_xs] [tcl::mathfunc::max {*}$in_xs]
    port_label $side_in metal4 [lindex $in_xs 0] $in_y

    # gate tracks of the array
    dict for {key xs} $gate_tracks {
        set rank [string range $key 1 end]
        set y [expr {[string index $key 0] eq "n" ? [lindex $gn_y $rank] : [lindex $gp_y $rank]}]
        track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # capacitor: bottom plate to the substrate rail, top plate to the output
    place castor_mim $cap_x $cap_y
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
set mirror 0

# ----------------------------------------------------------------------------
# Rails, wells and shared tracks
# ----------------------------------------------------------------------------

tie_rail p $left_edge [expr {-$left_edge}] $rail_bottom
tie_rail n [expr {$left_edge + 0.4}] [expr {-$left_edge - 0.4}] $rail_well
tie_rail p $left_edge [expr {-$left_edge}] $rail_top
rect nwell $left_edge [expr {$p_origin + [lindex [dict get $pf bbox] 1]}] [expr {-$left_edge}] [expr {$p_top + 0.1}]

set vss_x [expr {[contact_x $n_pitch 0] - 0.6}]
foreach tile $tiles {if {[dict exists $tile line_x VSS]} {set vss_x [expr {min($vss_x, [dict get $tile line_x VSS])}]}}
track $vss_y $vss_x [expr {-$vss_x}]
track $vdd_y [expr {[contact_x $p_pitch 0] - 0.6}] [expr {-[contact_x $p_pitch 0] + 0.6}]

port_label VSS metal1 0 [expr {$rail_top + 0.18}]
port_label VDD metal1 0 [expr {$rail_well + 0.18}]

# ----------------------------------------------------------------------------
# Flat copy and GDS
# ----------------------------------------------------------------------------

select top cell
lassign [box values] llx lly urx ury
puts [format "castor_integ: %d slots a side, %s, %.2f um x %.2f um" $slot_count $slots \
    [expr {$urx - $llx}] [expr {$ury - $lly}]]
flatten castor_integ
load castor_integ
gds write castor_integ.gds
quit -noprompt
