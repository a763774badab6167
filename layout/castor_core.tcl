# ============================================================================
# castor_core.tcl   Magic layout of the filter core
# ============================================================================
# Runs in build/layout and writes castor_core.gds there. Every block is
# centred on x = 0 with its P side at x < 0, and the blocks are stacked
# on shared substrate rails.

source [file join [file dirname [info script]] castor_lib.tcl]

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

set input_scale    [dict get $gm_scales gin]
set damping_scale  [dict get $gm_scales gd]
set crossed_scale  [dict get $gm_scales gdx]
set self_scale     [dict get $gm_scales gc_self]
set cross_scale    [dict get $gm_scales gc_cross]
set integ_mim      6.5
set half_width     57.0

# MIM sides on X, 0 for none drawn. X carries the wiring of three
# transconductor inputs, so it needs no capacitor of its own to match Y's
# integrating MIM and ADC load.
set trim_mim       0.0
set int1_mim       0.0

# Input buffer, one a code line
#   name   model          drain  gate  source  width  length  fingers
set buffer_devices {
    MN1    sg13_lv_nmos   AB     A     VSS     0.5    0.13    1
    MP1    sg13_lv_pmos   AB     A     VDD     1.0    0.13    1
    MN2    sg13_lv_nmos   Y      AB    VSS     1.0    0.13    2
    MP2    sg13_lv_pmos   Y      AB    VDD     2.0    0.13    2
}

# Code line gate, one a code line
#   name   model          drain  gate  source  width  length  fingers
set gate_devices {
    MMN    sg13_lv_nmos   MB     M     VSS     0.3    0.13    1
    MMP    sg13_lv_pmos   MB     M     VDD     0.6    0.13    1
    MNA    sg13_lv_nmos   YB     A     S1      1.0    0.13    1
    MNB    sg13_lv_nmos   S1     MB    VSS     1.0    0.13    1
    MPA    sg13_lv_pmos   YB     A     VDD     1.0    0.13    1
    MPB    sg13_lv_pmos   YB     MB    VDD     1.0    0.13    1
    MN2    sg13_lv_nmos   Y      YB    VSS     1.0    0.13    2
    MP2    sg13_lv_pmos   Y      YB    VDD     2.0    0.13    2
}

# Calibration squarer, split into tiles no taller than the buffer row's
# largest
set squarer_tiles {
    first_stage {
        MEN    sg13_lv_nmos   SQ_ENB   cal_buf     VSS     0.3    0.13    1
        MEP    sg13_lv_pmos   SQ_ENB   cal_buf     VDD     0.6    0.13    1
        MFN    sg13_lv_nmos   SQ_FOOT  cal_buf     VSS     1.0    0.13    1
        MHP    sg13_lv_pmos   SQ_HEAD  SQ_ENB      VDD     1.0    0.13    2
        MAN    sg13_lv_nmos   SQ_A     OUTP        SQ_FOOT 0.21   0.39    2
        MAP    sg13_lv_pmos   SQ_A     OUTP        SQ_HEAD 0.74   0.39    2
        MBN    sg13_lv_nmos   SQ_B     OUTN        SQ_FOOT 0.21   0.39    2
        MBP    sg13_lv_pmos   SQ_B     OUTN        SQ_HEAD 0.74   0.39    2
    }
    restore {
        MA2N   sg13_lv_nmos   SQ_A2    SQ_A        VSS     0.5    0.13    1
        MA2P   sg13_lv_pmos   SQ_A2    SQ_A        VDD     1.0    0.13    1
        MB2N   sg13_lv_nmos   SQ_B2    SQ_B        VSS     0.5    0.13    1
        MB2P   sg13_lv_pmos   SQ_B2    SQ_B        VDD     1.0    0.13    1
        MA3N   sg13_lv_nmos   SQ_A3    SQ_A2       VSS     0.5    0.13    1
        MA3P   sg13_lv_pmos   SQ_A3    SQ_A2       VDD     1.0    0.13    1
        MB3N   sg13_lv_nmos   SQ_B3    SQ_B2       VSS     0.5    0.13    1
        MB3P   sg13_lv_pmos   SQ_B3    SQ_B2       VDD     1.0    0.13    1
    }
    latch_set {
        MQNA   sg13_lv_nmos   SQ_Q     SQ_A3       SQ_S    1.0    0.13    1
        MQNB   sg13_lv_nmos   SQ_S     SQ_QB       VSS     1.0    0.13    1
        MQPA   sg13_lv_pmos   SQ_Q     SQ_A3       VDD     1.0    0.13    1
        MQPB   sg13_lv_pmos   SQ_Q     SQ_QB       VDD     1.0    0.13    1
        MON    sg13_lv_nmos   CAL_CLK  SQ_Q        VSS     1.0    0.13    1
        MOP    sg13_lv_pmos   CAL_CLK  SQ_Q        VDD     1.0    0.13    2
    }
    latch_reset {
        MRNA   sg13_lv_nmos   SQ_QB    SQ_B3       SQ_R    1.0    0.13    1
        MRNB   sg13_lv_nmos   SQ_R     SQ_Q        VSS     1.0    0.13    1
        MRPA   sg13_lv_pmos   SQ_QB    SQ_B3       VDD     1.0    0.13    1
        MRPB   sg13_lv_pmos   SQ_QB    SQ_Q        VDD     1.0    0.13    1
        MAK    sg13_lv_nmos   SQ_A     SQ_ENB      VSS     0.3    0.13    1
        MBK    sg13_lv_nmos   SQ_B     SQ_ENB      VSS     0.3    0.13    1
    }
}

# Precharge switches and mid-rail generator, one tile each, in their order
# from the axis. The 80-finger inverter is drawn as two slices of 40 to keep
# the tile narrow. XP and XN, and OUTP and OUTN, get lines apart.
#
# The boost inverter stacks in the generator tile, while its header and foot
# take a tile of their own at the row's end and reach it on the HEAD2 and
# FOOT2 channels. A 40-finger tile of its own would not fit the row, and all
# four in the generator tile would make the row 8.5 um taller.
set midrail_tiles {
    precharge_x {
        MXPP   sg13_lv_pmos   XP       PREB        VCM     1.5    0.13    4
        MPP    sg13_lv_pmos   PREB     pre_buf     VDD     1.0    0.13    1
        MXNP   sg13_lv_pmos   XN       PREB        VCM     1.5    0.13    4
        MXPN   sg13_lv_nmos   XP       pre_buf     VCM     1.5    0.13    4
        MPN    sg13_lv_nmos   PREB     pre_buf     VSS     0.5    0.13    1
        MXNN   sg13_lv_nmos   XN       pre_buf     VCM     1.5    0.13    4
    }
    precharge_y {
        MYPP   sg13_lv_pmos   OUTP     PREB        VCM     1.5    0.13    4
        MYPN   sg13_lv_nmos   OUTP     pre_buf     VCM     1.5    0.13    4
        MYNP   sg13_lv_pmos   OUTN     PREB        VCM     1.5    0.13    4
        MYNN   sg13_lv_nmos   OUTN     pre_buf     VCM     1.5    0.13    4
    }
    generator {
        MPA    sg13_lv_pmos   VCM      VCM         HEAD    0.74   0.5     40
        MPB    sg13_lv_pmos   VCM      VCM         HEAD    0.74   0.5     40
        MPC    sg13_lv_pmos   VCM      VCM         HEAD2   0.74   0.5     40
        MHP    sg13_lv_pmos   HEAD     MID_ENB     VDD     2.5    0.13    16
        MIP    sg13_lv_pmos   MID_ENB  mid_en_buf  VDD     0.6    0.13    1
        MNA    sg13_lv_nmos   VCM      VCM         FOOT    0.21   0.5     40
        MNB    sg13_lv_nmos   VCM      VCM         FOOT    0.21   0.5     40
        MNC    sg13_lv_nmos   VCM      VCM         FOOT2   0.21   0.5     40
        MFN    sg13_lv_nmos   FOOT     mid_en_buf  VSS     1.75   0.13    8
        MIN    sg13_lv_nmos   MID_ENB  mid_en_buf  VSS     0.3    0.13    1
    }
    boost {
        MHC    sg13_lv_pmos   HEAD2    PREB        VDD     2.5    0.13    8
        MFC    sg13_lv_nmos   FOOT2    pre_buf     VSS     1.75   0.13    4
    }
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------

# Vertical Metal5 lines through every block, P side at x < 0 and the N side
# mirrored. Code lines sit on the axis, where each block's enable lines meet.
set code_x   {en4_buf -1.0 en3_buf -0.5 en2_buf 0.0 en1_buf 0.5 en0_buf 1.0}
set x_spine  -3.0
set y_spine  -5.0
set fb_spine -5.6

# Gin's gated code lines run from the calibration row to Gin alone. They are
# kept 8 um from the X spines and 6 um from Y's, because a line beside X
# over the core's height would add to C_X, which sets the cutoff.
set gin_x    {gin4_buf -11.0 gin3_buf -11.5 gin2_buf -12.0 gin1_buf -12.5 gin0_buf -13.0}

# The crossed damping's code lines run from the calibration row to its
# enable lines alone, between the code lines and the N side's Y spine, where
# the X spines do not reach.
set gdx_x    {gdx4_buf 1.5 gdx3_buf 2.0 gdx2_buf 2.5 gdx1_buf 3.0 gdx0_buf 3.5}

# ----------------------------------------------------------------------------
# Transconductor blocks
# ----------------------------------------------------------------------------

# Nets name the block's own ports here and label nothing, because the
# core's labels alone must name the flattened nets.
set blocks [dict create]
dict set blocks gin     [gm_block castor_gin $input_scale {in_p INP in_n INN out_p XP out_n XN} $trim_mim 0 $half_width]
dict set blocks integ   [gm_block castor_integ 1.0 {in_p INP in_n INN out_p OUTP out_n OUTN} $integ_mim 0 $half_width]
dict set blocks int1    [gm_block castor_int1 1.0 {in_p INP in_n INN out_p OUTP out_n OUTN} $int1_mim 0 $half_width]
dict set blocks gd      [gm_block castor_gd $damping_scale {in_p OUTP in_n OUTN out_p OUTP out_n OUTN} 0 0 $half_width]
dict set blocks gdx     [gm_block castor_gdx $crossed_scale {in_p OUTP in_n OUTN out_p OUTN out_n OUTP} 0 0 $half_width least]
dict set blocks self    [gm_block castor_cmfb_self $self_scale {in_p XP in_n XN out_p XP out_n XN} 0 0 $half_width]
dict set blocks cross   [gm_block castor_cmfb_cross $cross_scale {in_p XP in_n XN out_p XN out_n XP} 0 0 $half_width]

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

set parts castor_core_parts
load $parts

proc table_devices {table renames} {
    set result {}
    foreach {name model drain gate source width length fingers} $table {
        foreach net {drain gate source} {
            if {[dict exists $renames [set $net]]} {set $net [dict get $renames [set $net]]}
        }
        lappend result [device $name $model $drain $gate $source $width $length $fingers]
    }
    return $result
}

proc split_kind {devices kind} {
    set result {}
    foreach device $devices {if {[kind [dict get $device model]] eq $kind} {lappend result $device}}
    return $result
}

# Height of a row from its base to its substrate tie rail
proc row_height {row_tiles} {
    set p_height 0
    set n_height 0
    foreach devices $row_tiles {
        set p_height [expr {max($p_height, [tcl::mathop::+ 0 {*}[slice_heights [list [split_kind $devices p]]]])}]
        set n_height [expr {max($n_height, [tcl::mathop::+ 0 {*}[slice_heights [list [split_kind $devices n]]]])}]
    }
    return [dict create p $p_height n $n_height top [expr {0.4 + 0.36 + 0.35 + $p_height + 1.0 + $n_height + 0.35}]]
}

# Tiles side by side from the left edge, gap apart, PMOS over the N-well tie
# rail at base + 0.4, NMOS under the substrate tie rail on top. A net in
# channels leaves its tiles on a Metal4 channel, which reaches its spine
# where there is one. Each net in pins is labelled once, on its first tile
# line.
proc device_row {name row_tiles base channels spine_x pins {gap 1.0}} {
    global half_width
    set size   [row_height $row_tiles]
    set well   [expr {$base + 0.4}]
    set bottom [expr {$well + 0.36 + 0.35}]
    set p_top  [expr {$bottom + [dict get $size p]}]
    set n_base [expr {$p_top + 1.0}]
    set top    [expr {$base + [dict get $size top]}]

    # channel heights, one Metal4 line a net
    set channel_y [dict create]
    foreach net $channels index [lsearch -all $channels *] {
        dict set channel_y $net [expr {$bottom + 1.0 + 0.5 * $index}]
    }

    set cursor [expr {-$half_width + 1.5}]
    set channel_x [dict create]
    set labelled {}
    foreach devices $row_tiles {
        set p_devices [split_kind $devices p]
        set n_devices [split_kind $devices n]
        set left  [dict get [tile_plan $devices 0] left]
        set plan  [tile_plan $devices [expr {$cursor - $left}]]
        set reach [draw_tile $plan $p_devices [slice_heights [list $p_devices]] $bottom \
                                   $n_devices [slice_heights [list $n_devices]] $n_base]
        dict for {net x} [dict get $plan line_x] {
            set ys [dict get $reach $net]
            if {$net eq "VSS"} {
                lappend ys [expr {$top + 0.18}]
                stack $x [expr {$top + 0.18}] 1 3 2
            } elseif {$net eq "VDD"} {
                lappend ys [expr {$well + 0.18}]
                stack $x [expr {$well + 0.18}] 1 3 2
            } elseif {[dict exists $channel_y $net]} {
                lappend ys [dict get $channel_y $net]
                via via3 $x [dict get $channel_y $net]
                dict lappend channel_x $net $x
            }
            line $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
            if {$net in $pins && $net ni $labelled} {
                port_label $net metal3 $x [tcl::mathfunc::min {*}$ys]
                lappend labelled $net
            }
        }
        set cursor [expr {[dict get $plan right] + $gap}]
    }
    if {$cursor > $half_width - 1.5} {error "castor_core: the $name row needs [expr {$cursor + 1.5}] um a side"}
    puts [format "castor_core: %s row %.2f um high, tiles to x = %.2f um" $name [dict get $size top] [expr {$cursor - $gap}]]

    # channels, out to the spines where there is one
    foreach net $channels {
        set xs [dict get $channel_x $net]
        if {[dict exists $spine_x $net]} {
            lappend xs [dict get $spine_x $net]
            via via4 [dict get $spine_x $net] [dict get $channel_y $net]
        }
        line4 [dict get $channel_y $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    tie_rail n [expr {-$half_width + 0.4}] [expr {$half_width - 0.4}] $well
    tie_rail p [expr {-$half_width}] $half_width $top
    rect nwell [expr {-$half_width}] $base $half_width [expr {$p_top + 0.1}]
    return [dict create well $well top $top channel_y $channel_y channel_x $channel_x]
}

# ----------------------------------------------------------------------------
# Buffer row: input buffers, precharge switches and mid-rail generator
# ----------------------------------------------------------------------------

set buffer_tiles {}
foreach {pin net} {EN4 en4_buf EN3 en3_buf EN2 en2_buf EN1 en1_buf EN0 en0_buf PRE pre_buf MID_EN mid_en_buf} {
    lappend buffer_tiles [table_devices $buffer_devices [list A $pin Y $net AB ${net}_b]]
}
foreach {tile table} $midrail_tiles {lappend buffer_tiles [table_devices $table {}]}

set buffer_row [device_row buffer $buffer_tiles 0 \
    {en4_buf en3_buf en2_buf en1_buf en0_buf XP pre_buf OUTP mid_en_buf OUTN PREB VCM XN HEAD2 FOOT2} \
    [dict merge $code_x [dict create XP $x_spine XN [expr {-$x_spine}] OUTP $y_spine OUTN [expr {-$y_spine}]]] \
    {EN4 EN3 EN2 EN1 EN0 PRE MID_EN VCM}]

# ----------------------------------------------------------------------------
# Crossed damping and calibration row, under the buffer row
# ----------------------------------------------------------------------------

# Both are drawn under the buffer row, so that the X spines do not reach
# them. The crossed damping sits between the row and the calibration row,
# along the stretch of the Y spines that reaches the squarer anyway, and its
# code lines from the gates below are short. Its substrate tie rail keeps
# 1 um from the buffer row's N-well.
set base [dict create]
dict set base gdx [expr {-1.0 - 0.36 - [dict get $blocks gdx height]}]
place castor_gdx 0 [dict get $base gdx]

# From the left: CAL buffer, the gates of Gin's code lines, cal_buf's
# inverter (a gate with A tied high), one gate of the crossed damping's code
# lines, the squarer and the other four gates. That one gate puts the
# squarer's input stage on the axis, between the Y spines, so its Y channels
# are short. The Y channels are the row's highest, to keep the Y spines
# short, with a quiet line between them. The tiles stand only as far apart
# as those of a transconductor, which the row needs to fit the core's width.
proc gdx_gate {bit} {
    table_devices $::gate_devices \
        [list A en${bit}_buf M calb_buf Y gdx${bit}_buf MB gdx${bit}_mb YB gdx${bit}_yb S1 gdx${bit}_s1]
}

set calibration_row_tiles [list [table_devices $buffer_devices {A CAL Y cal_buf AB cal_buf_b}]]
foreach bit {4 3 2 1 0} {
    lappend calibration_row_tiles [table_devices $gate_devices \
        [list A en${bit}_buf M cal_buf Y gin${bit}_buf MB gin${bit}_mb YB gin${bit}_yb S1 gin${bit}_s1]]
}
lappend calibration_row_tiles [table_devices $gate_devices \
    {A VDD M cal_buf Y calb_buf MB calb_mb YB calb_yb S1 calb_s1}]
lappend calibration_row_tiles [gdx_gate 0]
foreach {tile table} $squarer_tiles {lappend calibration_row_tiles [table_devices $table {}]}
foreach bit {1 2 3 4} {lappend calibration_row_tiles [gdx_gate $bit]}

set calibration_base [expr {[dict get $base gdx] - [dict get [row_height $calibration_row_tiles] top]}]
set calibration_row [device_row calibration $calibration_row_tiles $calibration_base \
    {en4_buf en3_buf en2_buf en1_buf en0_buf gin4_buf gin3_buf gin2_buf gin1_buf gin0_buf
     gdx4_buf gdx3_buf gdx2_buf gdx1_buf gdx0_buf SQ_A3 SQ_B3 SQ_Q SQ_QB SQ_A SQ_B
     cal_buf calb_buf OUTP SQ_ENB OUTN} \
    [dict merge $code_x $gin_x $gdx_x [dict create OUTP $y_spine OUTN [expr {-$y_spine}]]] \
    {CAL CAL_CLK} $tile_gap]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Above the buffer row, bottom to top. int1 feeds X from the output, so its
# outputs cross the axis, and the cross-coupled common-mode pair does the same.
set floorplan {
    gd     castor_gd          gd
    int2   castor_integ       integ
    int1   castor_int1        int1
    cross  castor_cmfb_cross  cross
    self   castor_cmfb_self   self
    gin    castor_gin         gin
}

set y [dict get $buffer_row top]
foreach {instance cellname block} $floorplan {
    place $cellname 0 $y
    dict set base $instance $y
    set y [expr {$y + [dict get $blocks $block height]}]
}

# Block point in core coordinates
proc at {instance block key} {
    set value [dict get $::blocks $block $key]
    return [expr {$value + [dict get $::base $instance]}]
}

# ----------------------------------------------------------------------------
# Block inputs and outputs onto the spines
# ----------------------------------------------------------------------------

# Input line of one side extended inwards to its spine
proc input_to {instance block side x} {
    lassign [dict get $::blocks $block in] in_x in_y
    set y [expr {$in_y + [dict get $::base $instance]}]
    set ::mirror [expr {$side eq "n"}]
    line4 $y $in_x $x
    via via4 $x $y
    set ::mirror 0
    return $y
}

# Output of one side from its inner join, on Metal4 at one of the output
# track heights, to a spine at x; x may lie across the axis
proc output_to {instance block side x track} {
    set join_x [dict get $::blocks $block join_x]
    set y [at $instance $block $track]
    set ::mirror [expr {$side eq "n"}]
    via via3 $join_x $y
    line4 $y $join_x $x
    via via4 $x $y
    set ::mirror 0
    return $y
}

set reach [dict create]
proc reach {spine args} {foreach y $args {dict lappend ::reach $spine $y}}

foreach side {p n} {
    # X: Gin and the self-loaded pair drive their own side
    reach X$side [output_to gin gin $side $x_spine outp_y]
    reach X$side [input_to self self $side $x_spine] [output_to self self $side $x_spine outp_y]

    # X: int1 and the cross-coupled pair drive the other side
    set other [expr {$side eq "p" ? "n" : "p"}]
    set track [expr {$side eq "p" ? "outp_y" : "outn_y"}]
    reach X$side [input_to cross cross $side $x_spine]
    reach X$other [output_to cross cross $side [expr {-$x_spine}] $track]
    reach X$other [output_to int1 int1 $side [expr {-$x_spine}] $track]

    # X into int2, Y out of it and through GD
    reach X$side [input_to int2 integ $side $x_spine]
    reach Y$side [output_to int2 integ $side $y_spine outp_y]
    reach Y$side [input_to gd gd $side $y_spine] [output_to gd gd $side $y_spine outp_y]

    # Y through the crossed damping, whose outputs cross the axis
    reach Y$side [input_to gdx gdx $side $y_spine]
    reach Y$other [output_to gdx gdx $side [expr {-$y_spine}] $track]

    # feedback input of int1
    reach F$side [input_to int1 int1 $side $fb_spine]
}

# Input pins on Gin's input lines, clear of their vias. The label needs
# metal of the top cell under it.
lassign [dict get $blocks gin in] in_x in_y
foreach side {p n} net {INP INN} {
    set mirror [expr {$side eq "n"}]
    line4 [expr {$in_y + [dict get $base gin]}] [expr {$in_x - 0.25}] [expr {$in_x - 0.25}]
    port_label $net metal4 [expr {$in_x - 0.25}] [expr {$in_y + [dict get $base gin]}]
}
set mirror 0

# spines down into the rows
foreach side {p n} net {XP XN} {reach X$side [dict get $buffer_row channel_y $net]}
foreach side {p n} net {OUTP OUTN} {
    reach Y$side [dict get $buffer_row channel_y $net] [dict get $calibration_row channel_y $net]
}

# The feedback pins sit beside the output pins, at the top of int2, where
# the macro ties each pair.
set pin_y [expr {[dict get $base int1] - 1.0}]
foreach side {p n} {reach F$side $pin_y; reach Y$side $pin_y}

foreach {spine x net} [list Xp $x_spine XP Xn [expr {-$x_spine}] XN \
                            Yp $y_spine OUTP Yn [expr {-$y_spine}] OUTN \
                            Fp $fb_spine FBP Fn [expr {-$fb_spine}] FBN] {
    set ys [dict get $reach $spine]
    line5 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    if {[string match F* $spine] || [string match Y* $spine]} {
        port_label $net metal5 $x $pin_y
    } else {
        net_label $net metal5 $x [expr {[dict get $base int2] + 1.0}]
    }
}

# ----------------------------------------------------------------------------
# Code lines
# ----------------------------------------------------------------------------

# From the calibration row's gates up to every block above the buffer row
# but Gin
dict for {net x} $code_x {
    set enable [string toupper [lindex [split $net _] 0]]
    set ys [list [dict get $calibration_row channel_y $net]]
    foreach {instance cellname block} $floorplan {
        if {$instance eq "gin"} continue
        set y [expr {[dict get $blocks $block enable_y $enable] + [dict get $base $instance]}]
        via via4 $x $y
        lappend ys $y
    }
    line5 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    net_label $net metal5 $x [dict get $buffer_row channel_y $net]
}

# Gin's gated lines, on its enable lines drawn out from the axis to them
dict for {net x} $gin_x {
    set enable [string toupper [string map {gin en} [lindex [split $net _] 0]]]
    set y [expr {[dict get $blocks gin enable_y $enable] + [dict get $base gin]}]
    line4 $y $x 0
    via via4 $x $y
    set low [dict get $calibration_row channel_y $net]
    line5 $x $low $y
    net_label $net metal5 $x $low
}

# The crossed damping's gated lines, up from the calibration row to its
# enable lines alone
dict for {net x} $gdx_x {
    set enable [string toupper [string map {gdx en} [lindex [split $net _] 0]]]
    set y [expr {[dict get $blocks gdx enable_y $enable] + [dict get $base gdx]}]
    line4 $y $x 0
    via via4 $x $y
    set low [dict get $calibration_row channel_y $net]
    line5 $x $low $y
    net_label $net metal5 $x $low
}

foreach net {pre_buf mid_en_buf} {
    net_label $net metal4 [expr {[lindex [dict get $buffer_row channel_x $net] 0] + 0.25}] [dict get $buffer_row channel_y $net]
}
foreach net {cal_buf calb_buf} {
    net_label $net metal4 [expr {[lindex [dict get $calibration_row channel_x $net] 0] + 0.25}] \
        [dict get $calibration_row channel_y $net]
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# Well rails joined by Metal3 straps at both edges; the substrate rails are
# shared where the blocks meet.
set strap_x [expr {-$half_width + 0.8}]
set wells [list [expr {[dict get $calibration_row well] + 0.18}] [expr {[at gdx gdx rail_well] + 0.18}] \
               [expr {[dict get $buffer_row well] + 0.18}]]
foreach {instance cellname block} $floorplan {
    lappend wells [expr {[at $instance $block rail_well] + 0.18}]
}
foreach x [list $strap_x [expr {-$strap_x}]] {
    foreach y $wells {stack $x $y 1 3 2}
    line $x [lindex $wells 0] [lindex $wells end]
}
port_label VDD metal3 $strap_x [lindex $wells 0]

# The crossed damping's top substrate rail is apart from the buffer row's,
# so Metal5 straps outside the well straps join the rails under the buffer
# row to its own.
set tie_x [expr {$half_width - 0.25}]
set ties [list [expr {[dict get $calibration_row top] + 0.18}] [expr {[at gdx gdx height] + 0.18}] \
               [expr {[dict get $buffer_row top] + 0.18}]]
foreach x [list -$tie_x $tie_x] {
    foreach y $ties {stack $x $y 1 5 {2 3 4}}
    line5 $x [lindex $ties 0] [lindex $ties end]
}
port_label VSS metal1 0 [expr {[dict get $buffer_row top] + 0.06}]

# ----------------------------------------------------------------------------
# Flat copy and GDS
# ----------------------------------------------------------------------------

select top cell
lassign [box values] llx lly urx ury
puts [format "castor_core: %.2f um x %.2f um" [expr {$urx - $llx}] [expr {$ury - $lly}]]
flatten castor_core
load castor_core
gds write castor_core.gds
quit -noprompt
