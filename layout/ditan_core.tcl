source [file join [file dirname [file normalize [info script]]] paint.tcl]

# SIZES
# Transistors as in the schematic: total width, length, fingers.
array set size {
    xcgn     {200 0.18 80}
    xcgp     {300 0.35 120}
    xcsn     {200 0.18 100}
    xcsp     {270 0.25 108}
    xsleepcg {120 0.15 12}
    xsleepn  {260 0.15 26}
    xsleepp  {60 0.15 6}
    xcopypn  {22 0.18 2}
    xcopypsw {20 0.15 4}
    xcopypd  {32 0.25 4}
    xcopynp  {29.7 0.25 3}
    xcopynsw {60 0.15 6}
    xcopynd  {17 0.18 2}
    xfastnn  {2 0.15 1}
    xfastnp  {4 0.35 1}
    xfastpn  {2 0.15 1}
    xfastpp  {4 0.35 1}
    xclampp  {2 0.15 1}
    xclampn  {1 0.15 1}
}

# Phase trim capacitor on the CS nMOS drain (total width, length, fingers), as in the schematic.
set size(xcphn) {18 1 4}

array set model {
    xcgn     nfet_01v8_lvt
    xcgp     pfet_01v8_lvt
    xcsn     nfet_01v8_lvt
    xcsp     pfet_01v8
    xcphn    nfet_01v8
    xsleepcg nfet_01v8
    xsleepn  pfet_01v8
    xsleepp  nfet_01v8
    xcopypn  nfet_01v8_lvt
    xcopypsw nfet_01v8
    xcopypd  pfet_01v8
    xcopynp  pfet_01v8
    xcopynsw pfet_01v8
    xcopynd  nfet_01v8_lvt
    xfastnn  nfet_01v8_lvt
    xfastnp  pfet_01v8_lvt
    xfastpn  nfet_01v8_lvt
    xfastpp  pfet_01v8_lvt
    xclampp  pfet_01v8
    xclampn  nfet_01v8
}

# STRAPPED DEVICES
# Every finger contacted at both ends (ends 2). rows: sub-rows; ring: the ring
# side with metal1 (rail, or left where the ring is on rf_in); combs: gate comb
# ends; verticals: metal3 straps over the device, left to right, as bar net
# (s or d) and width; source: rail, or side for bars that leave at the left;
# drain: up to the row channel, or rail; gate: mim (fed from a MIM plate),
# down (to the gate channel) or up (to the row channel).
# Coupling from the drains is kept low, because the CG drains set the phase
# and the CS gate-to-drain wiring is multiplied by the CS gain onto rf_in. The
# CG devices keep source and drain metal1 to their own bars' halves of the
# strips, with their bars back from the gate straps, which took their drain
# wiring from 60 to 34 fF. The CS drains lie in a middle bar between two
# source bars, with metal1 on the middle 30% of their strips, and every gate
# strap is metal1 alone: the CS nMOS gate-to-drain wiring went from 15.5 to 7.5 fF.
# The CS sources keep whole strips, because local interconnect alone along half
# a strip would degenerate the CS gm by a few percent.
array set plan {
    xcsn {ends 2 rows 2 ring rail combs {left right} source rail drain up gate mim
          verticals {s 1.4 d 1.4 s 1.0 d 1.4 s 1.0 d 1.4 s 1.0 d 1.4 s 1.0 d 1.4 s 1.0}
          bars sds cover {100 30} bar_gap 0.25 bar_inset 0.09 strap_metal m1}
    xcgn {ends 2 rows 2 ring left combs right source side drain up gate mim
          verticals {d 1.4 d 1.4} cover {45 45} bar_gap 0.6 bar_inset 0.2 strap_metal m1}
    xcphn {ends 2 rows 1 ring rail combs right source rail drain rail gate up
          verticals {s 0.8 d 0.8 s 0.8}}
    xsleepcg {ends 2 rows 1 ring rail combs right source rail drain up gate down
          verticals {s 1.0 d 1.4 s 1.0}}
    xsleepp {ends 2 rows 1 ring rail combs right source rail drain up gate down
          verticals {s 0.55 d 1.3 s 0.55}}
    xcsp {ends 2 rows 2 ring rail combs {left right} source rail drain up gate mim
          verticals {s 1.4 d 1.4 s 1.0 d 1.4 s 1.0 d 1.4 s 1.0}
          bars sds cover {100 30} bar_inset 0.2 strap_metal m1}
    xcgp {ends 2 rows 2 ring left combs right source side drain up gate mim
          verticals {d 1.4 d 1.4} cover {45 45} bar_gap 0.6 bar_inset 0.2 strap_metal m1}
    xsleepn {ends 2 rows 1 ring rail combs right source rail drain up gate down
          verticals {s 1.0 d 1.0 s 1.0 d 1.0 s 1.0 d 1.0 s 1.0}}
}
set comb_width 1.2

# CURRENTS
# Branch design currents at ff_hot (mA), and the branch each device carries.
array set branch_ma {csn 6.0 csp 3.6 cgn 1.7}
array set branch {xcsn csn xsleepn csn xcsp csp xsleepp csp xcgn cgn xcgp cgn xsleepcg cgn}
# The CS pMOS's first source strap also carries the R_CG loads' current from the vdd rail.
array set tie_branch {xcsp cgn}

# The CS gate devices sit in the CS device's own row, so the transmission gate
# of the other type has its guard ring tied to a supply track of the row channel.
array set ring_tie {xfastnp vdd xfastpn vss}
proc ring_of {name} {
    global ring_tie
    return [expr {[info exists ring_tie($name)] ? "tie" : "rail"}]
}

# LOADS
# Name prefix, count, top terminal, bottom terminal, length. Both ends of a dummy go to vss.
set load_width 2.85
set load_units {
    xrcgn 4 vdd d_cgn 18.3
    xrcgp 5 d_cgp rail_cgp 18.3
    xrcsn 14 rail_csn d_csn 18.3
    xrcsp 13 d_csp rail_csp 18.3
}
set dummy_length 18.3

# Gate resistor lengths (res_high_po_0p35), and MIM width and length. A CS
# coupling MIM is a stacked pair, an m3 MIM under an m4 MIM, each half the value.
array set gate_res {
    xrgcsn 30
    xrgcsp 14
}
array set mim {
    xcdcgn {40 50}
    xcdcgp {40 50}
    xccsn  {31.8 31.8}
    xccsp  {35 68.4}
}

# PITCHES AND WIDTHS
set spine 0.6          ;# source and drain spines of small devices
set wide_spine 1.5     ;# spines of small devices over 30 um
set device_gap 0.6
set track_gap 0.4
set landing 2.2        ;# depth of the via landings at the row side of a channel
set rail_height 2.5
set rf_width 2.0       ;# rf_in spine

# CHANNELS
# A channel runs horizontal m3 tracks. Row pins rise in m4 from a landing at
# the row side, array pins arrive in m2 from the other side, so the two kinds
# never meet on one layer. A track key may carry a suffix after a dot, for a
# second track of one net.
proc channel {name edge direction depth tracks} {
    global channel_edge channel_direction track_y track_gap
    set channel_edge($name) $edge
    set channel_direction($name) $direction
    set y [expr {$edge + $direction * $depth}]
    foreach {key width} $tracks {
        set y1 [expr {$y + $direction * $track_gap}]
        set y2 [expr {$y1 + $direction * $width}]
        set track_y($name,$key) [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        set y $y2
    }
    return [expr {$y + $direction * $track_gap}]
}

proc track_span {name key} {
    global track_y
    return $track_y($name,$key)
}

# Record a connection point; tracks are painted once every point is known.
proc attach {name key x1 x2} {
    global track_points
    lappend track_points($name,$key) $x1 $x2
}

# Pin from a small row device: the m2 spine reaches the landing, climbs to m4 and lands on the track.
proc row_pin {name key x1 x2 y_from} {
    global channel_edge channel_direction landing
    lassign [track_span $name $key] t1 t2
    set d $channel_direction($name)
    set edge $channel_edge($name)
    set land [expr {$edge + $d * $landing / 2.0}]
    paint_box m2 $x1 $y_from $x2 [expr {$land + $d * 0.3}]
    stack 2 4 [expr {$x1 + 0.1}] [expr {$land - 0.2}] [expr {$x2 - 0.1}] [expr {$land + 0.2}]
    set far [expr {$d > 0 ? $t2 : $t1}]
    paint_box m4 $x1 [expr {$land - $d * 0.3}] $x2 $far
    via via3 [expr {$x1 + 0.1}] [expr {$t1 + 0.1}] [expr {$x2 - 0.1}] [expr {$t2 - 0.1}]
    attach $name $key $x1 $x2
}

# Pin from a metal3 strap: via3 over the whole landing, m4 to the farthest
# track, via3 onto each listed track. Returns the landing and track via boxes.
proc strap_pin {name keys x1 x2 y_from} {
    global channel_edge channel_direction landing
    set d $channel_direction($name)
    set edge $channel_edge($name)
    set near [expr {$edge + $d * 0.1}]
    set far_land [expr {$edge + $d * ($landing - 0.1)}]
    paint_box m3 $x1 $y_from $x2 $far_land
    set land_box [list [expr {$x1 + 0.05}] [expr {min($near, $far_land)}] [expr {$x2 - 0.05}] [expr {max($near, $far_land)}]]
    via via3 {*}$land_box
    set far $near
    set boxes {}
    foreach key $keys {
        lassign [track_span $name $key] t1 t2
        set far [expr {$d > 0 ? max($far, $t2) : min($far, $t1)}]
        set box [list [expr {$x1 + 0.05}] [expr {$t1 + 0.1}] [expr {$x2 - 0.05}] [expr {$t2 - 0.1}]]
        via via3 {*}$box
        lappend boxes $key $box
        attach $name $key $x1 $x2
    }
    paint_box m4 $x1 $near $x2 $far
    return [list $land_box $boxes]
}

# Pin from the array or from a link: m2 straight onto the track.
proc side_pin {name key x1 x2 y_from} {
    lassign [track_span $name $key] t1 t2
    paint_box m2 $x1 $y_from $x2 [expr {$y_from < $t1 ? $t2 : $t1}]
    set box [list [expr {$x1 + 0.1}] [expr {$t1 + 0.1}] [expr {$x2 - 0.1}] [expr {$t2 - 0.1}]]
    via m3c {*}$box
    attach $name $key $x1 $x2
    return $box
}

# Vertical m2 between one track in each of two channels.
proc link {key x name_a name_b} {
    lassign [track_span $name_a $key] a1 a2
    lassign [track_span $name_b $key] b1 b2
    set x2 [expr {$x + 0.6}]
    paint_box m2 $x [expr {min($a1, $b1)}] $x2 [expr {max($a2, $b2)}]
    foreach {name t1 t2} [list $name_a $a1 $a2 $name_b $b1 $b2] {
        via m3c [expr {$x + 0.1}] [expr {$t1 + 0.1}] [expr {$x2 - 0.1}] [expr {$t2 - 0.1}]
        attach $name $key $x $x2
    }
}

# Pin in m4 from below the track or above it, as for the MIM plates.
proc m4_pin {name key x1 x2 y_from} {
    lassign [track_span $name $key] t1 t2
    paint_box m4 $x1 $y_from $x2 [expr {$y_from < $t1 ? $t2 : $t1}]
    via via3 [expr {$x1 + 0.1}] [expr {$t1 + 0.1}] [expr {$x2 - 0.1}] [expr {$t2 - 0.1}]
    attach $name $key $x1 $x2
}

proc paint_tracks {} {
    global track_points track_y
    foreach key [array names track_points] {
        set xs $track_points($key)
        lassign $track_y($key) y1 y2
        paint_box m3 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
    }
}

proc net_of {key} { return [lindex [split $key .] 0] }

# CURRENT RECORDS
# A path element carries fractions of the branch currents; the record holds
# the branches and the share of their summed design current.
proc em {path fractions layer kind x1 y1 x2 y2} {
    global branch_ma
    set names {}
    set total 0.0
    set carried 0.0
    foreach {name fraction} $fractions {
        lappend names $name
        set total [expr {$total + $branch_ma($name)}]
        set carried [expr {$carried + $fraction * $branch_ma($name)}]
    }
    set layer_name [dict get {li li1 m1 met1 m2 met2 m3 met3 m4 met4 m5 met5 mcon mcon m2c via m3c via2 via3 via3 via4 via4} $layer]
    record em [format "%s %s %.4f %s %s %.3f %.3f %.3f %.3f" $path [join $names +] \
        [expr {$carried / $total}] $layer_name $kind \
        [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Thin probe across a wire: a horizontal one across a vertical wire, or a vertical one across a horizontal wire.
proc probe_across_vertical {path fractions layer x1 x2 y} {
    em $path $fractions $layer width [expr {$x1 - 0.1}] $y [expr {$x2 + 0.1}] [expr {$y + 0.01}]
}
proc probe_across_horizontal {path fractions layer x y1 y2} {
    em $path $fractions $layer width $x [expr {$y1 - 0.1}] [expr {$x + 0.01}] [expr {$y2 + 0.1}]
}

# SMALL DEVICES
# The generator draws the fingers and the guard ring. Source strips are the
# even ones. Metal2 bars cross the fingers, source and drain in turn, and end
# on a source spine at the left and a drain spine at the right. The gate
# contacts on both ends are joined by bars and one joiner at the right.
# side is 1 for a row whose channel lies above and -1 for one whose channel
# lies below; yrow is the fingers' edge on the rail side.
proc mos_cell {name side body} {
    global size model cell_cache
    if {![info exists cell_cache($name)]} {
        lassign $size($name) w l nf
        set rail_via [expr {$body eq "rail" ? 100 : 0}]
        set channel_via [expr {($body eq "rail" && $side > 0) || $body eq "tie" ? 100 : 0}]
        if {$side > 0} {
            set ring [list viagb $rail_via viagt $channel_via]
        } else {
            set ring [list viagt $rail_via viagb $channel_via]
        }
        # Metal1 on the left side and on a top or bottom side meet badly at the
        # corner (met1.1, mcon.2), so no ring gets the left side.
        set cell_cache($name) [magic::gencell_makecell sky130::sky130_fd_pr__$model($name) \
            w [format %.2f [expr {double($w) / $nf}]] l $l nf $nf guard 1 viagl 0 viagr 0 {*}$ring]
    }
    return $cell_cache($name)
}

proc spine_width {name} {
    global size spine wide_spine
    return [expr {[lindex $size($name) 0] > 30 ? $wide_spine : $spine}]
}

# Width from the source spine's left edge to the drain spine's right edge.
proc mos_width {name side body {margin 0.3}} {
    lassign [measure [mos_cell $name $side $body]] cell_width
    return [expr {2 * [spine_width $name] + 2 * $margin + $cell_width + 0.8}]
}

proc mos {name x yrow side body {margin 0.3}} {
    global size
    lassign $size($name) w l nf
    set finger [format %.2f [expr {double($w) / $nf}]]
    set half [expr {$finger / 2.0}]
    # A ring off the row's rail keeps clear of it.
    if {$body ne "rail"} { set yrow [expr {$yrow + $side * 0.6}] }
    set cy [expr {$yrow + $side * $half}]
    set ws [spine_width $name]
    set cell [mos_cell $name $side $body]

    # placed with the source spine's left edge at x
    lassign [measure $cell] cell_width cell_height ox oy
    set src_x2 [expr {$x + $ws}]
    set cx [expr {$src_x2 + $margin + $ox}]
    set bounds [place $cell $name $cx $cy]
    lassign $bounds bx1 by1 bx2 by2
    set pitch [expr {($cell_width - 1.67) / $nf}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]

    # gate bars and joiner
    set joiner_x1 [expr {$bx2 + $margin}]
    set joiner_x2 [expr {$joiner_x1 + 0.4}]
    foreach end {1 -1} {
        set g1 [expr {$cy + $end * ($half + 0.16)}]
        set g2 [expr {$cy + $end * ($half + 0.435)}]
        paint_box m1 $x0 $g1 $joiner_x2 $g2
    }
    set rail_gate [expr {$cy - $side * ($half + 0.53)}]
    set channel_gate [expr {$cy + $side * ($half + 0.435)}]
    paint_box m1 $joiner_x1 $rail_gate $joiner_x2 $channel_gate
    set gate_via_y [expr {$cy - $side * ($half + 0.35)}]
    via m2c [expr {$joiner_x1 + 0.07}] [expr {$gate_via_y - 0.13}] [expr {$joiner_x2 - 0.07}] [expr {$gate_via_y + 0.13}]

    # source and drain bars
    set bars [expr {$finger >= 6 ? 4 : 2}]
    set gap 0.4
    set bar [expr {min(2.0, ($finger - 0.3 - ($bars - 1) * $gap) / $bars)}]
    set strip 0.18
    # A single finger below 1.5 um leaves no room for two rows of vias. Its
    # source and drain bars never cross, so both span the finger. Side by side
    # at its 0.44 um pitch, the strips keep metal spacing only at the via's own
    # width (0.26 um).
    if {$nf == 1 && $finger < 1.5} {
        set bar [expr {$finger - 0.3}]
        set gap [expr {-$bar}]
        set strip 0.13
    }
    set inset [expr {($finger - $bars * $bar - ($bars - 1) * $gap) / 2.0}]
    set drn_x1 [expr {$joiner_x2 + 0.4}]
    set drn_x2 [expr {$drn_x1 + $ws}]
    set bar_y {}
    for {set k 0} {$k < $bars} {incr k} {
        set off1 [expr {-$half + $inset + $k * ($bar + $gap)}]
        set y1 [expr {$cy + $side * $off1}]
        set y2 [expr {$cy + $side * ($off1 + $bar)}]
        if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
        set is_source [expr {$k % 2 == 0}]
        lappend bar_y $y1 $y2 $is_source
        if {$is_source} {
            set first 0
            set last [expr {2 * ($nf / 2)}]
            paint_box m2 $x $y1 [expr {$x0 + $last * $pitch + $strip}] $y2
        } else {
            set first 1
            set last $nf
            paint_box m2 [expr {$x0 + $pitch - $strip}] $y1 $drn_x2 $y2
        }
        for {set i $first} {$i <= $last} {incr i 2} {
            set sx [expr {$x0 + $i * $pitch}]
            paint_box m1 [expr {$sx - $strip}] $y1 [expr {$sx + $strip}] $y2
            paint_box m2c [expr {$sx - 0.13}] [expr {$y1 + 0.09}] [expr {$sx + 0.13}] [expr {$y2 - 0.09}]
        }
    }

    # spines over the bars
    set drn_y [lsort -real [concat {*}[lmap {y1 y2 s} $bar_y {if {!$s} {list $y1 $y2} else continue}]]]
    set src_y [lsort -real [concat {*}[lmap {y1 y2 s} $bar_y {if {$s} {list $y1 $y2} else continue}]]]
    paint_box m2 $x [lindex $src_y 0] $src_x2 [lindex $src_y end]
    paint_box m2 $drn_x1 [lindex $drn_y 0] $drn_x2 [lindex $drn_y end]

    return [dict create \
        src [list $x $src_x2] drn [list $drn_x1 $drn_x2] gate [list $joiner_x1 $joiner_x2] \
        gate_y $gate_via_y cy $cy half $half bounds $bounds right $drn_x2 \
        src_y [list [lindex $src_y 0] [lindex $src_y end]] \
        drn_y [list [lindex $drn_y 0] [lindex $drn_y end]] \
        ring_channel [expr {$cy + $side * ($half + 0.785)}]]
}

# Joins a diode's gate joiner to the drain bar nearest the channel.
proc diode {dev side} {
    lassign [dict get $dev gate] x1 x2
    lassign [dict get $dev drn_y] y1 y2
    set y [expr {$side > 0 ? $y2 - 0.3 : $y1 + 0.3}]
    via m2c [expr {$x1 + 0.07}] [expr {$y - 0.13}] [expr {$x2 - 0.07}] [expr {$y + 0.13}]
}

# STRAPPED DEVICE PLACEMENT
proc plan_options {name} {
    global plan comb_width
    set p $plan($name)
    set options [dict create name $name ends [dict get $p ends] rows [dict get $p rows] \
        ring [dict get $p ring] combs [dict get $p combs] comb_width $comb_width \
        strap 0.1 bar_gap 0.3]
    foreach key {cover bar_gap bar_inset bars strap_metal} {
        if {[dict exists $p $key]} { dict set options $key [dict get $p $key] }
    }
    return $options
}

proc strapped_extent {name} {
    global size model
    lassign $size($name) w l nf
    return [strapped_width $model($name) $w $l $nf [plan_options $name]]
}

# Rail-side ring centre for a row: where the small devices' rings sit, 0.6 um
# farther from the rail for a ring on rf_in.
proc ring_centre {name yrow side} {
    global plan model
    set base [expr {[string match pfet* $model($name)] ? 0.83 : 0.785}]
    set y [expr {$yrow - $side * $base}]
    if {[dict get $plan($name) ring] eq "left"} { set y [expr {$y + $side * 0.6}] }
    return $y
}

proc strapped {name x yrow side} {
    global size model plan
    lassign $size($name) w l nf
    set d [strapped_mos $model($name) $w $l $nf $x [ring_centre $name $yrow $side] $side [plan_options $name]]

    # vertical straps spread evenly over the strips
    set strips [lsort -real [concat [dict get $d source] [dict get $d drain]]]
    # the last strap keeps metal3 spacing from a right comb's stack
    set span1 [expr {[lindex $strips 0] - 0.18}]
    set span2 [expr {min([lindex $strips end] + 0.18, [lindex [dict get $d ring] 1] - 0.5)}]
    set specs [dict get $plan($name) verticals]
    set total 0.0
    foreach {net width} $specs { set total [expr {$total + $width}] }
    set count [expr {[llength $specs] / 2}]
    set gap [expr {$count > 1 ? ($span2 - $span1 - $total) / ($count - 1) : 0}]
    if {$gap < 0.3} { error "$name: verticals do not fit over its strips" }
    set vx $span1
    if {$count == 1} { set vx [expr {($span1 + $span2 - $total) / 2.0}] }
    set verticals {}
    foreach {net width} $specs {
        lappend verticals [list [expr {$net eq "s" ? "source" : "drain"}] $vx [expr {$vx + $width}]]
        set vx [expr {$vx + $width + $gap}]
    }
    dict set d verticals $verticals
    dict set d side $side
    return $d
}

# Metal3 verticals: via2 onto every bar of their net, and the m3 from the
# device's far bar to y_rail or y_up. Returns the via2 boxes of each vertical.
proc draw_verticals {d which y_end} {
    set out {}
    foreach v [dict get $d verticals] {
        lassign $v net x1 x2
        if {$net ne $which} continue
        set ys {}
        set boxes {}
        foreach b [dict get $d bars] {
            lassign $b y1 y2 bar_net
            if {$bar_net ne $net} continue
            set box [list [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]]
            via m3c {*}$box
            lappend boxes $box
            lappend ys $y1 $y2
        }
        lappend ys $y_end
        paint_box m3 $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]
        lappend out [list $x1 $x2 $boxes]
    }
    return $out
}

# STACKED MIM
# The m3 MIM's top plate (metal4) is the m4 MIM's bottom plate. The m4 cell is
# mirrored and shifted 2.4 um, so its plate clears the m3 MIM's bottom-plate
# strip, and the m3 MIM's contact covers 90% (cap2m.8, cap2m.11).
proc stacked_cells {name} {
    global mim
    lassign $mim($name) w l
    return [list \
        [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax 100 lmax 100 ccov 90] \
        [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 w $w l $l wmax 100 lmax 100]]
}

# Origin of the m3 MIM from the pair's lower left corner, and the pair's width.
proc stacked_frame {name} {
    lassign [stacked_cells $name] lower upper
    lassign [measure $lower] lw lh lox loy
    lassign [measure $upper] uw uh uox uoy
    set ox [expr {max($lox, 2.4 + $uox)}]
    return [list $ox [expr {max($loy, $uoy)}] [expr {$ox + $lw - $lox}]]
}

# The pair with its lower left corner at x, y. Returns the shared metal4 plate,
# the strip (the m3 plate's net on metal4) and the metal5 top plate, at the
# generators' offsets from the cells' edges.
proc stacked_mim {name x y} {
    global mim
    lassign $mim($name) w l
    lassign [stacked_cells $name] lower upper
    lassign [stacked_frame $name] ox oy
    set cx [expr {$x + $ox}]
    set cy [expr {$y + $oy}]
    set lb [place $lower ${name}1 $cx $cy]
    set ub [place $upper ${name}2 [expr {$cx - 2.4}] $cy]
    select cell ${name}2
    sideways
    set ub [lmap value [box values] {um $value}]
    select clear
    lassign $lb l1 l2 l3 l4
    lassign $ub u1 u2 u3 u4
    set plate [list [expr {$u1 + 0.11}] $u2 $u3 $u4]
    set strip [list [expr {$l3 - 0.48}] [expr {$l2 + 0.06}] $l3 [expr {$l4 - 0.06}]]
    set top [list [expr {$u1 + 3.28}] [expr {$cy - $l / 2.0 + 0.08}] [expr {$u3 - 0.48}] [expr {$cy + $l / 2.0 - 0.08}]]
    return [dict create plate $plate strip $strip top $top \
        bounds [list [expr {min($l1, $u1)}] [expr {min($l2, $u2)}] [expr {max($l3, $u3)}] [expr {max($l4, $u4)}]]]
}

proc mim_cell {name} {
    global mim
    lassign $mim($name) w l
    return [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax 100 lmax 100]
}

# Top plate spans the MIM contact; the bottom plate comes up to metal4 at the right.
proc top_plate {bounds} {
    lassign $bounds x1 y1 x2 y2
    return [list [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 1.86}] [expr {$y2 - 0.4}]]
}
proc bottom_strip {bounds} {
    lassign $bounds x1 y1 x2 y2
    return [list [expr {$x2 - 1.3}] [expr {$y1 + 0.4}] [expr {$x2 - 0.02}] [expr {$y2 - 0.4}]]
}

proc gate_res_cell {name} {
    global gate_res
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $gate_res($name) nx 1 guard 0]
}

# START
cellname create ditan_core
load ditan_core
box values 0 0 0 0

proc finger_max {names} {
    global size
    return [tcl::mathfunc::max {*}[lmap name $names {expr {double([lindex $size($name) 0]) / [lindex $size($name) 2]}}]]
}
set big_n {xcphn xsleepcg xsleepp}
set cluster_n {xcopynd xcopypn xcopypsw}
set big_p {xsleepn}
set cluster_p {xcopynp xcopynsw xcopypd}
# devices on a CS gate, left to right up to the CS device's left comb
set gate_cluster_n {xfastnp xfastnn xclampn}
set gate_cluster_p {xfastpn xfastpp xclampp}
set finger_p [finger_max [concat $big_p $cluster_p $gate_cluster_p]]

# ARRAY ORDER
# The CG units come first, beside the CG devices, so the CG drain tracks stay
# short; the CS units follow in turn. Each group's units alternate with the
# other group's, and a dummy closes each end.
foreach {prefix count top bottom length} $load_units {
    for {set k 1} {$k <= $count} {incr k} {
        lappend group_units([list $top $bottom]) [list $prefix$k $length]
    }
}
set order {}
foreach {first second} {{vdd d_cgn} {d_cgp rail_cgp} {rail_csn d_csn} {d_csp rail_csp}} {
    set a $group_units($first)
    set b $group_units($second)
    set count [expr {max([llength $a], [llength $b])}]
    for {set k 0} {$k < $count} {incr k} {
        foreach units [list $b $a] group [list $second $first] {
            if {$k < [llength $units]} { lappend order [list 0 0 {*}$group {*}[lindex $units $k]] }
        }
    }
}
set array_units [list [list 0 0 vss vss dummy1 $dummy_length]]
lappend array_units {*}$order [list 0 0 vss vss dummy2 $dummy_length]
puts "load array: [lmap unit $array_units {lindex $unit 4}]"
set unit_pitch [expr {$load_width + 0.48}]
set ring_clearance 0.6
set array_width [expr {[llength $array_units] * $unit_pitch - 0.48 + 2 * ($ring_clearance + 0.5)}]

# COLUMNS
# CS devices over and under their coupling MIMs at the left, the rf_in spine,
# then the CG devices over and under their decoupling MIMs, then the rest.
set x_cs 0.0
set csn_width [strapped_extent xcsn]
set csp_width [strapped_extent xcsp]
set cs_width [expr {max($csn_width, $csp_width, [lindex [stacked_frame xccsn] 2], [lindex [stacked_frame xccsp] 2])}]
set spine_x1 [expr {$x_cs + $cs_width + 1.0}]
set spine_x2 [expr {$spine_x1 + $rf_width}]
# The CG nMOS deep n-well ring keeps 0.6 um from the spine, and the CG pMOS
# well 1.3 um from the CS pMOS well across it. Each decoupling MIM's top plate
# reaches past its CG device's gate comb.
set x_cgn [expr {$spine_x2 + 0.6 + 0.4 + 1.43 + 0.265 - 0.3}]  ;# n-well ring, deep n-well margin, well, ring inset
set x_cgp [expr {$spine_x2 + 0.9}]
set cgn_end [expr {$x_cgn + [strapped_extent xcgn]}]
set cgp_end [expr {$x_cgp + [strapped_extent xcgp]}]
set array_x1 [expr {$spine_x2 + 1.0}]
lassign [measure [mim_cell xcdcgn]] mim_cg_width
set cdcgn_x [expr {max($spine_x2 + 1.0, $cgn_end + 0.3 + 1.86 - $mim_cg_width)}]
set cdcgp_x [expr {max($spine_x2 + 1.0, $cgp_end + 0.3 + 1.86 - $mim_cg_width)}]

set big_n_end [expr {$cgn_end + 1.43 + 0.4 + $device_gap}]
foreach name $big_n { set big_n_end [expr {$big_n_end + [strapped_extent $name] + $device_gap}] }
set big_p_end [expr {$cgp_end + $device_gap}]
foreach name $big_p { set big_p_end [expr {$big_p_end + [strapped_extent $name] + $device_gap}] }
# The fast-charge devices follow; the links between their tracks run beyond
# the array's end, where no array pin comes down.
set cluster_x [expr {max($big_n_end, $big_p_end) + 1.0}]
set cluster_n_end $cluster_x
foreach name $cluster_n { set cluster_n_end [expr {$cluster_n_end + [mos_width $name 1 [ring_of $name]] + $device_gap}] }
set cluster_p_end $cluster_x
foreach name $cluster_p { set cluster_p_end [expr {$cluster_p_end + [mos_width $name -1 [ring_of $name]] + $device_gap}] }
foreach {side names} [list 1 $gate_cluster_n -1 $gate_cluster_p] {
    set x [expr {$x_cs - $device_gap}]
    foreach name $names { set x [expr {$x - [mos_width $name $side [ring_of $name]] - $device_gap}] }
    set gate_cluster_x($side) [expr {$x + $device_gap}]
}
set link_x [expr {max($cluster_n_end, $cluster_p_end, $array_x1 + $array_width) + 1.0}]

# BOTTOM MIM ROW
# The coupling MIM sits at the row's top, next to its device's gate feeds.
set mim_gap 2.0
set cdcgn [place_corner [mim_cell xcdcgn] xcdcgn $cdcgn_x 0]
lassign $mim(xccsn) w l
set ccsn_height [expr {$l + 2 * 0.4}]
set ccsn [stacked_mim xccsn $x_cs [expr {max(0, [lindex $cdcgn 3] - $ccsn_height)}]]
set mim_top_n [tcl::mathfunc::max [lindex [dict get $ccsn bounds] 3] [lindex $cdcgn 3]]
# Each gate resistor stands at the left of its coupling MIM, its CS gate end beside the plate.
set gate_res_x [expr {$x_cs - 2.6}]
lassign [measure [gate_res_cell xrgcsn]] res_width res_height
set rgcsn [place_corner [gate_res_cell xrgcsn] xrgcsn [expr {$gate_res_x - $res_width / 2.0}] \
    [expr {[lindex [dict get $ccsn bounds] 3] - $res_height}]]

# GATE CHANNEL N
set gate_n_top [channel gate_n [expr {$mim_top_n + $mim_gap}] 1 0 \
    {vb_cgn 0.6 vb_csn 0.6 bias_en 0.6 fast 0.6 fast_b 0.6 bias_en_b 0.6 vss 0.8}]

# N ROW
set vss_rail [list [expr {$gate_n_top + 0.3}] [expr {$gate_n_top + 0.3 + $rail_height}]]
set yrow_n [expr {[lindex $vss_rail 1] + 0.72}]
set dev(xcsn) [strapped xcsn $x_cs $yrow_n 1]
set dev(xcgn) [strapped xcgn $x_cgn $yrow_n 1]
lassign [dict get $dev(xcgn) ring] r1 r2
set well_bottom [expr {[ring_centre xcgn $yrow_n 1] - 0.265}]
set well_top [expr {[dict get $dev(xcgn) ring_far] + 0.265}]
set dnw_tap [deep_nwell [expr {$r1 - 0.265 - 1.43}] [expr {$well_bottom - 1.43}] \
    [expr {$r2 + 0.265 + 1.43}] [expr {$well_top + 1.43}]]
set x [expr {$cgn_end + 1.43 + 0.4 + $device_gap}]
foreach name $big_n {
    set dev($name) [strapped $name $x $yrow_n 1]
    set x [expr {[dict get $dev($name) right] + $device_gap}]
}
set x $cluster_x
foreach name $cluster_n {
    set dev($name) [mos $name $x $yrow_n 1 [ring_of $name]]
    set x [expr {[dict get $dev($name) right] + $device_gap}]
}
set row_n_end $x
set x $gate_cluster_x(1)
foreach name $gate_cluster_n {
    set dev($name) [mos $name $x $yrow_n 1 [ring_of $name]]
    set x [expr {[dict get $dev($name) right] + $device_gap}]
}
diode $dev(xcopynd) 1
set top_n [lindex $dnw_tap 3]
foreach name [concat xcsn $big_n] { set top_n [expr {max($top_n, [dict get $dev($name) ring_far] + 0.3)}] }
foreach name [concat $cluster_n $gate_cluster_n] { set top_n [expr {max($top_n, [lindex [dict get $dev($name) bounds] 3])}] }

# CHANNEL N
# Tracks nearest the row serve the fast-charge devices and the deep n-well
# tap; the array's nets lie above them, so no array pin crosses a lower track.
# A vss track lies between the opposite-phase drain tracks.
set channel_n_top [channel chan_n [expr {$top_n + 0.3}] 1 $landing {
    copy_csn 0.6 copy_csp 0.6 copy_pn_source 0.6 vdd 0.6
    vss 0.8 d_cgn 1.0 vss.shield 0.8 d_csn 2.0 rail_cgp 1.4 rail_csp 2.4}]

# LOAD ARRAY
set unit_height 0
foreach unit $array_units { set unit_height [expr {max($unit_height, [lindex $unit 5] + 4.16)}] }
set ring_y1 [expr {$channel_n_top + 0.3}]
set ring_y2 [expr {$ring_y1 + $unit_height + 2 * ($ring_clearance + 0.5)}]
set array_cy [expr {($ring_y1 + $ring_y2) / 2.0}]
set ring_x2 [expr {$array_x1 + $array_width}]
tap_ring p $array_x1 $ring_y1 $ring_x2 $ring_y2 0.5
set ux [expr {$array_x1 + 0.5 + $ring_clearance + $load_width / 2.0}]
foreach unit $array_units {
    lassign $unit key group top bottom name length
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 w $load_width l $length nx 1 guard 0]
    set bounds [place $cell $name $ux $array_cy]
    set pad_top [expr {[lindex $bounds 3] - 1.08}]
    set pad_bottom [expr {[lindex $bounds 1] + 1.08}]
    lappend pads [list $name $top $bottom $ux $pad_top $pad_bottom]
    set ux [expr {$ux + $unit_pitch}]
}

# CHANNEL P
# The same order as channel N, counted down from the row.
set tracks_p {
    copy_csn 0.6 copy_csp 0.6 copy_np_source 0.6
    vdd 1.4 vss 0.6 d_cgp 1.0 vss.shield 0.8 d_csp 2.0 rail_csn 2.4}
set channel_p_depth [channel depth_only 0 1 $landing $tracks_p]
set channel_p_edge [expr {$ring_y2 + 0.3 + $channel_p_depth}]
channel chan_p $channel_p_edge -1 $landing $tracks_p

# P ROW
set row_p_height [expr {$finger_p + 1.1}]
set yrow_p [expr {$channel_p_edge + 0.9 + $row_p_height}]
set dev(xcsp) [strapped xcsp $x_cs $yrow_p -1]
set dev(xcgp) [strapped xcgp $x_cgp $yrow_p -1]
set x [expr {$cgp_end + $device_gap}]
foreach name $big_p {
    set dev($name) [strapped $name $x $yrow_p -1]
    set x [expr {[dict get $dev($name) right] + $device_gap}]
}
set x $cluster_x
foreach name $cluster_p {
    set dev($name) [mos $name $x $yrow_p -1 [ring_of $name]]
    set x [expr {[dict get $dev($name) right] + $device_gap}]
}
set row_p_end $x
set x $gate_cluster_x(-1)
foreach name $gate_cluster_p {
    set dev($name) [mos $name $x $yrow_p -1 [ring_of $name]]
    set x [expr {[dict get $dev($name) right] + $device_gap}]
}
diode $dev(xcopypd) -1
set vdd_rail [list [expr {$yrow_p + 0.75}] [expr {$yrow_p + 0.75 + $rail_height}]]

# GATE CHANNEL P
set gate_p_top [channel gate_p [expr {[lindex $vdd_rail 1] + 0.3}] 1 0 \
    {fast_b 0.6 bias_en_b 0.6 fast 0.6 bias_en 0.6 vb_csp 0.6 vb_cgp 0.6}]

# TOP MIM ROW
set mim_y [expr {$gate_p_top + $mim_gap}]
set ccsp [stacked_mim xccsp $x_cs $mim_y]
set cdcgp [place_corner [mim_cell xcdcgp] xcdcgp $cdcgp_x $mim_y]
lassign [measure [gate_res_cell xrgcsp]] res_width res_height
set rgcsp [place_corner [gate_res_cell xrgcsp] xrgcsp [expr {$gate_res_x - $res_width / 2.0}] $mim_y]
set links {copy_csn copy_csp vdd fast fast_b bias_en bias_en_b}
set vss_x [expr {max($row_n_end, $row_p_end, $link_x + 1.2 * [llength $links] + 0.6, [lindex $cdcgp 2] + 2.0) + 1.0}]
set right_edge [expr {$vss_x + 2.0}]
set left_edge [expr {min($gate_cluster_x(1), $gate_cluster_x(-1), $gate_res_x - 0.5) - 1.0}]

# RAILS
# Metal1 rails with a metal3 strap over each; the strapped devices' sources
# reach the strap straight down their verticals.
foreach rail [list $vss_rail $vdd_rail] {
    paint_box m1 $left_edge [lindex $rail 0] $right_edge [lindex $rail 1]
    paint_box m3 $left_edge [lindex $rail 0] $right_edge [lindex $rail 1]
}

# Rail stack from metal1 to the strap.
proc rail_stack {x1 x2 rail} {
    lassign $rail r1 r2
    stack 1 3 [expr {$x1 + 0.1}] [expr {$r1 + 0.2}] [expr {$x2 - 0.1}] [expr {$r2 - 0.2}]
}

proc source_to_rail {d rail} {
    lassign [dict get $d src] x1 x2
    lassign [dict get $d src_y] y1 y2
    lassign $rail r1 r2
    paint_box m2 $x1 [expr {min($y1, $r1 + 0.2)}] $x2 [expr {max($y2, $r2 - 0.2)}]
    rail_stack $x1 $x2 $rail
}

# Spine into a row channel: from the spine's far end on the rail side.
proc spine_pin {d which name key side} {
    lassign [dict get $d $which] x1 x2
    lassign [dict get $d ${which}_y] y1 y2
    row_pin $name $key $x1 $x2 [expr {$side > 0 ? $y1 : $y2}]
}

proc gate_pin {d name key} {
    lassign [dict get $d gate] x1 x2
    side_pin $name $key [expr {$x1 - 0.1}] [expr {$x2 + 0.1}] [dict get $d gate_y]
}

# STRAPPED DEVICE WIRING
# name: drain net, gate net, body; the CS and CG gates are fed from their MIMs below.
array set wiring_big {
    xcsn     {d_csn gate_csn vss}
    xcgn     {d_cgn vb_cgn rf_in}
    xcphn    {vss d_csn vss}
    xsleepcg {rail_cgp bias_en vss}
    xsleepp  {rail_csp bias_en vss}
    xcsp     {d_csp gate_csp vdd}
    xcgp     {d_cgp vb_cgp rf_in}
    xsleepn  {rail_csn bias_en_b vdd}
}

proc wire_big {name chan gate_chan rail} {
    global dev plan wiring_big branch tie_branch
    set d $dev($name)
    set side [dict get $d side]
    lassign $wiring_big($name) drain gate body
    set path_branch [expr {[info exists branch($name)] ? $branch($name) : ""}]
    set rail_edge [expr {$side > 0 ? [lindex $rail 1] - 0.3 : [lindex $rail 0] + 0.3}]
    set rows [dict get $d rows]

    # sources to the rail strap
    if {[dict get $plan($name) source] eq "rail"} {
        set verticals [draw_verticals $d source $rail_edge]
        set count [llength $verticals]
        set k 0
        foreach v $verticals {
            lassign $v x1 x2 boxes
            rail_stack $x1 $x2 $rail
            if {$path_branch ne ""} {
                set j 0
                foreach box $boxes {
                    em ${name}_source_via2_${k}_$j [list $path_branch [expr {1.0 / ($count * [llength $boxes])}]] m3c cuts {*}$box
                    incr j
                }
                set fractions [list $path_branch [expr {1.0 / $count}]]
                if {$k == 0 && [info exists tie_branch($name)]} { lappend fractions $tie_branch($name) 1.0 }
                probe_across_vertical ${name}_source_strap_$k $fractions m3 $x1 $x2 [expr {$rail_edge + $side * 0.6}]
            }
            incr k
        }
    }

    # drains up to the channel or down to the rail
    if {[dict get $plan($name) drain] eq "rail"} {
        foreach v [draw_verticals $d drain $rail_edge] {
            lassign $v x1 x2
            rail_stack $x1 $x2 $rail
        }
    } else {
        global channel_edge
        set verticals [draw_verticals $d drain [expr {$channel_edge($chan) + $side * 0.2}]]
        set count [llength $verticals]
        set k 0
        foreach v $verticals {
            lassign $v x1 x2 boxes
            lassign [strap_pin $chan $drain $x1 $x2 [expr {[dict get $d ring_far] - $side * 0.5}]] land track_boxes
            if {$path_branch ne ""} {
                set share [expr {1.0 / $count}]
                set j 0
                foreach box $boxes {
                    em ${name}_drain_via2_${k}_$j [list $path_branch [expr {$share / [llength $boxes]}]] m3c cuts {*}$box
                    incr j
                }
                probe_across_vertical ${name}_drain_strap_$k [list $path_branch $share] m3 $x1 $x2 \
                    [expr {[dict get $d ring_far] + $side * 0.1}]
                em ${name}_drain_landing_$k [list $path_branch $share] via3 cuts {*}$land
                lassign [lindex $track_boxes 1] b1 b2 b3 b4
                em ${name}_drain_track_via3_$k [list $path_branch $share] via3 cuts $b1 $b2 $b3 $b4
                probe_across_vertical ${name}_drain_pin_$k [list $path_branch $share] m4 $x1 $x2 \
                    [expr {[lindex $land 1] + 0.5 * ([lindex $land 3] - [lindex $land 1])}]
            }
            incr k
        }
    }

    # Bars and strip vias. A bar's current gathers along it into the straps of
    # its net, so its widest load is beside a strap, from the longer side.
    if {$path_branch ne ""} {
        set k 0
        foreach b [dict get $d bars] {
            lassign $b y1 y2 net
            set xs [dict get $d $net]
            set same [llength [lmap c [dict get $d bars] {if {[lindex $c 2] eq $net} {set c} else continue}]]
            set bar_share [expr {1.0 / $same}]
            set bx1 [expr {[lindex $xs 0] - 0.18}]
            set bx2 [expr {[lindex $xs end] + 0.18}]
            em ${name}_${net}_via1_$k [list $path_branch $bar_share] m2c cuts \
                [expr {$bx1 - 0.02}] $y1 [expr {$bx2 + 0.02}] $y2
            set straps [lmap v [dict get $d verticals] {if {[lindex $v 0] eq $net} {lrange $v 1 2} else continue}]
            if {$straps ne "" && !($name in {xcgn xcgp} && $net eq "source")} {
                # a strap may overhang the bar's end by its metal
                set straps [lmap v $straps {lassign $v v1 v2; list [expr {max($v1, $bx1)}] [expr {min($v2, $bx2)}]}]
                lassign [worst_bar_run $bx1 $bx2 $straps] worst probe_x
                set fraction [expr {$bar_share * $worst / ($bx2 - $bx1)}]
                if {$worst > 0.1} {
                    probe_across_horizontal ${name}_${net}_bar_$k [list $path_branch $fraction] m2 $probe_x $y1 $y2
                }
            }
            incr k
        }
    }

    # gate
    set comb [lindex [dict get $d combs] end]
    lassign $comb c1 c2 c3 c4
    switch [dict get $plan($name) gate] {
        down {
            side_pin $gate_chan $gate [expr {$c1 + 0.3}] [expr {$c3 - 0.3}] [expr {$side > 0 ? $c2 : $c4}]
        }
        up {
            row_pin $chan $gate [expr {$c1 + 0.3}] [expr {$c3 - 0.3}] [expr {$side > 0 ? $c4 : $c2}]
        }
    }
}

foreach name [concat xcsn xcgn $big_n] { wire_big $name chan_n gate_n $vss_rail }
foreach name [concat xcsp xcgp $big_p] { wire_big $name chan_p gate_p $vdd_rail }

# SMALL DEVICE WIRING
# name: source drain gate, with vss at the rail
set wiring_n {
    xcopynd  vss copy_csn copy_csn
    xcopypn  copy_pn_source copy_csp vb_csn
    xcopypsw vss copy_pn_source fast
}
foreach {name source drain gate} $wiring_n {
    set d $dev($name)
    if {$source eq "vss"} {
        source_to_rail $d $vss_rail
    } else {
        spine_pin $d src chan_n $source 1
    }
    spine_pin $d drn chan_n $drain 1
    if {$gate ne $drain} { gate_pin $d gate_n $gate }
}

set wiring_p {
    xcopynp  copy_np_source copy_csn vb_csp
    xcopynsw vdd copy_np_source fast_b
    xcopypd  vdd copy_csp copy_csp
}
foreach {name source drain gate} $wiring_p {
    set d $dev($name)
    if {$source eq "vdd"} {
        source_to_rail $d $vdd_rail
    } else {
        spine_pin $d src chan_p $source -1
    }
    spine_pin $d drn chan_p $drain -1
    if {$gate ne $drain} { gate_pin $d gate_p $gate }
}

# CS GATE DEVICES
# name: source drain gate; the drain is the CS gate, which reaches the CS
# device's left comb in metal3 across the row.
set wiring_gate {
    xfastnp copy_csn gate_csn fast_b
    xfastnn copy_csn gate_csn fast
    xclampn vss      gate_csn bias_en_b
    xfastpn copy_csp gate_csp fast
    xfastpp copy_csp gate_csp fast_b
    xclampp vdd      gate_csp bias_en
}
proc gate_jumper {d comb side} {
    lassign [dict get $d drn] x1 x2
    lassign [dict get $d drn_y] y1 y2
    lassign $comb c1 c2 c3 c4
    set j1 [expr {max($y1, $c2 + ($side > 0 ? 0.5 : 0.05))}]
    set j2 [expr {min($y2, $c4 - ($side > 0 ? 0.05 : 0.5))}]
    if {$j2 - $j1 < 0.4} { error "a CS gate spine misses its comb" }
    via m3c [expr {$x1 + 0.1}] [expr {$j1 + 0.05}] [expr {$x2 - 0.1}] [expr {$j2 - 0.05}]
    paint_box m3 $x1 $j1 [expr {$c1 + 0.6}] $j2
}
proc tie_ring {name chan} {
    global dev model ring_tie
    set d $dev($name)
    set side [expr {$chan eq "chan_n" ? 1 : -1}]
    lassign [dict get $d bounds] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set offset [expr {[string match pfet* $model($name)] ? 0.83 : 0.785}]
    set y [expr {[dict get $d cy] + $side * ([dict get $d half] + $offset)}]
    via m2c [expr {$x - 0.23}] [expr {$y - 0.13}] [expr {$x + 0.23}] [expr {$y + 0.13}]
    row_pin $chan $ring_tie($name) [expr {$x - 0.3}] [expr {$x + 0.3}] $y
}
foreach {name source drain gate} $wiring_gate {
    set d $dev($name)
    if {$name in $gate_cluster_n} {
        lassign [list 1 chan_n gate_n $vss_rail xcsn] side chan gate_chan rail cs
    } else {
        lassign [list -1 chan_p gate_p $vdd_rail xcsp] side chan gate_chan rail cs
    }
    if {$source in {vss vdd}} {
        source_to_rail $d $rail
    } else {
        spine_pin $d src $chan $source $side
    }
    gate_jumper $d [lindex [dict get $dev($cs) combs] 0] $side
    gate_pin $d $gate_chan $gate
    if {[ring_of $name] eq "tie"} { tie_ring $name $chan }
}

# SUPPLY TIES TO THE CHANNELS
# The first source strap of each CS device also runs into its row channel:
# vss for both vss tracks of channel N, vdd for the R_CG loads in channel P.
proc tie_strap {name chan keys rail fractions} {
    global dev channel_edge
    set d $dev($name)
    set side [dict get $d side]
    lassign [lindex [dict get $d verticals] 0] net x1 x2
    lassign [strap_pin $chan $keys $x1 $x2 [expr {$side > 0 ? [lindex $rail 1] - 0.3 : [lindex $rail 0] + 0.3}]] land boxes
    if {$fractions ne ""} {
        em ${name}_tie_landing $fractions via3 cuts {*}$land
        foreach {key box} $boxes { em ${name}_tie_track_via3_[net_of $key] $fractions via3 cuts {*}$box }
        probe_across_vertical ${name}_tie_pin $fractions m4 $x1 $x2 [expr {([lindex $land 1] + [lindex $land 3]) / 2.0}]
        probe_across_vertical ${name}_tie_strap $fractions m3 $x1 $x2 [expr {[dict get $d ring_far] + $side * 0.1}]
    }
}
tie_strap xcsn chan_n {vss vss.shield} $vss_rail {}
tie_strap xcsp chan_p {vdd} $vdd_rail {cgn 1.0}

# The deep n-well tap reaches the vdd track of channel N at its left end, clear of the CG gate comb.
lassign $dnw_tap a1 a2 a3 a4
via m2c [expr {$a1 + 0.4}] [expr {$a2 + 0.12}] [expr {$a1 + 1.0}] [expr {$a4 - 0.12}]
row_pin chan_n vdd [expr {$a1 + 0.35}] [expr {$a1 + 1.05}] [expr {$a2 + 0.25}]

# Gate channel N gets vss from the rail at both ends of its vss track, which
# stops short of the CS gate feeds.
foreach x [list [expr {$spine_x1 - 2.0}] $vss_x] {
    via m2c [expr {$x + 0.1}] [expr {[lindex $vss_rail 0] + 0.2}] [expr {$x + 0.5}] [expr {[lindex $vss_rail 1] - 0.2}]
    side_pin gate_n vss $x [expr {$x + 0.6}] [lindex $vss_rail 1]
}

# ARRAY WIRING
via m2c [expr {$array_x1 + 0.12}] [expr {$ring_y1 + 0.12}] [expr {$array_x1 + 0.38}] [expr {$ring_y1 + 0.38}]
side_pin chan_n vss [expr {$array_x1 + 0.05}] [expr {$array_x1 + 0.65}] [expr {$ring_y1 + 0.25}]
array set unit_branch {vdd cgn d_cgn cgn d_cgp cgn rail_cgp cgn rail_csn csn d_csn csn d_csp csp rail_csp csp}
array set unit_count {cgn_n 4 cgn_p 5 csn 13 csp 13}
foreach pad $pads {
    lassign $pad name top bottom ux pad_top pad_bottom
    set x1 [expr {$ux - 1.0}]
    set x2 [expr {$ux + 1.0}]
    if {$top eq "vss"} {
        paint_box m1 $x1 $pad_top $x2 [expr {$ring_y2 - 0.25}]
        paint_box m1 $x1 $pad_bottom $x2 [expr {$ring_y1 + 0.25}]
        continue
    }
    set path_branch $unit_branch($top)
    set units [expr {$path_branch eq "cgn" ? ([string match xrcgn* $name] ? 4 : 5) : 13}]
    set fractions [list $path_branch [expr {1.0 / $units}]]
    foreach {y net chan end} [list $pad_top $top chan_p top $pad_bottom $bottom chan_n bottom] {
        set box [list [expr {$x1 + 0.1}] [expr {$y - 0.6}] [expr {$x2 - 0.1}] [expr {$y + 0.6}]]
        via m2c {*}$box
        set track_box [side_pin $chan $net $x1 $x2 $y]
        em ${name}_${end}_mcon $fractions mcon cuts [expr {$ux - 1.345}] [expr {$y - 1.0}] [expr {$ux + 1.345}] [expr {$y + 1.0}]
        em ${name}_${end}_via1 $fractions m2c cuts {*}$box
        em ${name}_${end}_via2 $fractions m3c cuts {*}$track_box
        set mid [expr {$end eq "top" ? ($y + [lindex $track_box 1]) / 2.0 : ($y + [lindex $track_box 3]) / 2.0}]
        probe_across_vertical ${name}_${end}_pin $fractions m2 $x1 $x2 $mid
    }
}

# LINKS
set x $link_x
foreach net $links {
    if {$net in {copy_csn copy_csp vdd}} {
        link $net $x chan_n chan_p
    } else {
        link $net $x gate_n gate_p
    }
    set x [expr {$x + 1.2}]
}

# RF_IN
# One m4 spine between the CS and CG columns joins both CG sources, their wells
# and the outer plates of both coupling MIMs. It reaches 12 um into each MIM
# row, where the plates join it, and no farther.
set rf_reach 12.0
set spine_y1 [expr {[lindex [dict get $ccsn bounds] 3] - $rf_reach}]
set spine_y2 [expr {[lindex [dict get $ccsp bounds] 1] + $rf_reach}]
paint_box m4 $spine_x1 $spine_y1 $spine_x2 $spine_y2
foreach name {xcgn xcgp} {
    set d $dev($name)
    set k 0
    foreach b [dict get $d bars] {
        lassign $b y1 y2 net
        if {$net ne "source"} continue
        set xs [dict get $d source]
        lassign [dict get $d ring] rx1
        paint_box m2 $spine_x1 $y1 [expr {[lindex $xs end] + 0.18}] $y2
        # the ring's left side joins the source
        paint_box m1 [expr {$rx1 - 0.18}] $y1 [expr {$rx1 + 0.18}] $y2
        paint_box m2c [expr {$rx1 - 0.13}] [expr {$y1 + 0.09}] [expr {$rx1 + 0.13}] [expr {$y2 - 0.09}]
        set box [list [expr {$spine_x1 + 0.1}] [expr {$y1 + 0.05}] [expr {$spine_x2 - 0.1}] [expr {$y2 - 0.05}]]
        stack 2 4 {*}$box
        em ${name}_source_via2_$k [list cgn [expr {1.0 / [dict get $d rows]}]] m3c cuts {*}$box
        em ${name}_source_via3_$k [list cgn [expr {1.0 / [dict get $d rows]}]] via3 cuts {*}$box
        probe_across_horizontal ${name}_source_bar_$k [list cgn [expr {1.0 / [dict get $d rows]}]] m2 \
            [expr {[lindex $xs 0] - 0.3}] $y1 $y2
        incr k
    }
}
probe_across_vertical rf_in_spine {cgn 1.0} m4 $spine_x1 $spine_x2 [expr {([lindex $vss_rail 1] + [lindex $vdd_rail 0]) / 2.0}]

# Coupling MIM outer plates: the m3 plate's strip and the metal5 plate join the spine.
foreach pair [list $ccsn $ccsp] {
    lassign [dict get $pair strip] s1 s2 s3 s4
    set y1 [expr {max($s2, $spine_y1)}]
    set y2 [expr {min($s4, $spine_y2)}]
    paint_box m4 $s1 $y1 $spine_x2 $y2
    set cy [expr {($y1 + $y2) / 2.0}]
    lassign [dict get $pair top] t1 t2 t3 t4
    paint_box m5 $t3 [expr {$cy - 3.0}] $spine_x2 [expr {$cy + 3.0}]
    via via4 [expr {$spine_x1 + 0.3}] [expr {$cy - 2.8}] [expr {$spine_x2 - 0.3}] [expr {$cy + 2.8}]
}

# GATE FEEDS
# Each comb carries m3 and m4 over its m2 with vias along its whole height, and
# a metal4 feed from the MIM plate. A CG feed also lands on its gate track as
# it crosses the gate channel. A CS gate has no track.
set feed_width 3.0
# The stack stops 0.5 um short of the comb's rail end, clear of the rail's metal3.
proc comb_stack {comb side} {
    lassign $comb c1 c2 c3 c4
    set box [list [expr {$c1 + 0.05}] [expr {$c2 + ($side > 0 ? 0.5 : 0.05)}] \
        [expr {$c3 - 0.05}] [expr {$c4 - ($side > 0 ? 0.05 : 0.5)}]]
    via m3c {*}$box
    via via3 {*}$box
    return $box
}

proc feed_gate {name plate {gate_chan ""} {track ""}} {
    global dev feed_width gate_wiring sheet_ohm cut_ohm
    set d $dev($name)
    set side [dict get $d side]
    lassign $plate p1 p2 p3 p4
    set feeds {}
    foreach comb [dict get $d combs] {
        lassign $comb c1 c2 c3 c4
        set box [comb_stack $comb $side]
        # feed widened toward the device's middle, inside the plate
        if {$c1 < [lindex [dict get $d ring] 0]} {
            set f1 $c1
            set f2 [expr {$c1 + $feed_width}]
        } else {
            set f1 [expr {$c3 - $feed_width}]
            set f2 $c3
        }
        set f1 [expr {max($f1, $p1)}]
        set f2 [expr {min($f2, $p3 - 0.3)}]
        if {$f2 < $c1 + 0.3 || $f1 > $c3 - 0.3} { error "$name: gate comb lies beyond its MIM plate" }
        set from [expr {$side > 0 ? $p4 - 0.5 : $p2 + 0.5}]
        set to [expr {$side > 0 ? $c2 + 1.0 : $c4 - 1.0}]
        paint_box m4 $f1 $from $f2 $to
        if {$track ne ""} {
            lassign [track_span $gate_chan $track] t1 t2
            via via3 [expr {$f1 + 0.1}] [expr {$t1 + 0.1}] [expr {$f2 - 0.1}] [expr {$t2 - 0.1}]
            attach $gate_chan $track $f1 $f2
        }
        set feed_length [expr {abs($to - $from)}]
        lappend feeds [list [expr {$f2 - $f1}] $feed_length $box]
    }
    return $feeds
}

lassign [bottom_strip $cdcgn] x1 y1 x2 y2
m4_pin gate_n vss $x1 $x2 [expr {$y2 - 0.6}]
set feeds(xcsn) [feed_gate xcsn [dict get $ccsn plate]]
set feeds(xcsp) [feed_gate xcsp [dict get $ccsp plate]]
set feeds(xcgn) [feed_gate xcgn [top_plate $cdcgn] gate_n vb_cgn]
set feeds(xcgp) [feed_gate xcgp [top_plate $cdcgp] gate_p vb_cgp]

# cdcgp's bottom plate reaches the vss column at the right edge in metal3 under
# the top MIM row. The metal3 keeps 1.34 um from the MIM's edges (capm.11),
# but for the stem that climbs into the plate.
lassign $cdcgp m1x m1y m2x m2y
paint_box m3 [expr {$m1x + 3.0}] [expr {$mim_y - 2.0}] [expr {$m1x + 7.0}] [expr {$m1y + 1.0}]
paint_box m3 [expr {$m1x + 3.0}] [expr {$mim_y - 2.0}] [expr {$vss_x + 0.6}] [expr {$mim_y - 1.2}]
via via3 [expr {$vss_x + 0.1}] [expr {$mim_y - 1.9}] [expr {$vss_x + 0.5}] [expr {$mim_y - 1.3}]

# VSS COLUMN
# At the right edge from the vss rail to the top MIM row, onto every vss track on its way.
paint_box m4 $vss_x [lindex $vss_rail 0] [expr {$vss_x + 0.6}] [expr {$mim_y - 0.5}]
via via3 [expr {$vss_x + 0.1}] [expr {[lindex $vss_rail 0] + 0.2}] [expr {$vss_x + 0.5}] [expr {[lindex $vss_rail 1] - 0.2}]
foreach {name key} {chan_n vss chan_n vss.shield chan_p vss chan_p vss.shield} {
    lassign [track_span $name $key] t1 t2
    via via3 [expr {$vss_x + 0.1}] [expr {$t1 + 0.1}] [expr {$vss_x + 0.5}] [expr {$t2 - 0.1}]
    attach $name $key $vss_x [expr {$vss_x + 0.6}]
}

# Gate resistors: the end near the gate channel joins the MIM plate in metal4,
# the far end climbs in metal2 to its bias track.
proc gate_res_pins {bounds plate name far direction} {
    lassign $bounds x1 y1 x2 y2
    set rx [expr {($x1 + $x2) / 2.0}]
    set near_y [expr {$direction > 0 ? $y2 - 1.05 : $y1 + 1.05}]
    set far_y [expr {$direction > 0 ? $y1 + 1.05 : $y2 - 1.05}]
    stack 1 4 [expr {$rx - 0.2}] [expr {$near_y - 0.5}] [expr {$rx + 0.2}] [expr {$near_y + 0.5}]
    paint_box m4 [expr {$rx - 0.3}] [expr {$near_y - 0.3}] [expr {[lindex $plate 0] + 1.0}] [expr {$near_y + 0.3}]
    paint_box m1 [expr {$rx - 0.125}] [expr {$far_y - 0.5}] [expr {$rx + 1.8}] [expr {$far_y + 0.5}]
    stack 1 2 [expr {$rx + 1.2}] [expr {$far_y - 0.3}] [expr {$rx + 1.6}] [expr {$far_y + 0.3}]
    side_pin $name $far [expr {$rx + 1.1}] [expr {$rx + 1.7}] $far_y
}
gate_res_pins $rgcsn [dict get $ccsn plate] gate_n vb_csn 1
gate_res_pins $rgcsp [dict get $ccsp plate] gate_p vb_csp -1

# TRACKS
paint_tracks

# CURRENT RECORDS OF TRACKS AND RAILS
# A track carries its branch current between its outermost pins; the probe
# sits beside the pin at the device end, where the whole of it flows.
foreach {chan key path_branch} {chan_n d_csn csn chan_n rail_csp csp chan_n d_cgn cgn chan_n rail_cgp cgn
        chan_p rail_csn csn chan_p d_csp csp chan_p d_cgp cgn chan_p vdd cgn} {
    lassign [track_span $chan $key] t1 t2
    set xs $track_points($chan,$key)
    foreach x [list [expr {[tcl::mathfunc::min {*}$xs] + 0.3}] [expr {[tcl::mathfunc::max {*}$xs] - 0.3}]] end {left right} {
        probe_across_horizontal ${chan}_${key}_$end [list $path_branch 1.0] m3 $x $t1 $t2
    }
}

# Rail pins: at both ends and at the middle of every strapped device that
# takes branch current, so each device's current leaves through the nearest
# pins and half of it at most flows along the strap on either side.
proc rail_pins {net rail names} {
    global dev left_edge right_edge branch tie_branch
    lassign $rail r1 r2
    set xs [list [expr {$left_edge + 0.5}] [expr {$right_edge - 1.5}]]
    foreach name $names {
        lassign [dict get $dev($name) ring] x1 x2
        set mid [expr {($x1 + $x2) / 2.0 - 0.5}]
        lappend xs $mid
        set fractions [list $branch($name) 0.5]
        if {[info exists tie_branch($name)]} { lappend fractions $tie_branch($name) 0.5 }
        # the probe spans the strap alone, clear of the straps that join it from the row
        foreach x [list [expr {$mid - 2.0}] [expr {$mid + 3.0}]] end {left right} {
            em ${net}_rail_${name}_$end $fractions m3 width $x $r1 [expr {$x + 0.01}] $r2
        }
    }
    foreach x [lsort -real $xs] { label_port $net m3 $x $r1 [expr {$x + 1.0}] $r2 }
}

# WIRING RESISTANCE OF THE GATES
# From the MIM plate edge: the metal4 feeds in parallel, the comb stacks, the
# straps (fed from both ends where a comb sits at each), and the pads' mcons.
proc gate_wiring {name} {
    global dev feeds sheet_ohm cut_ohm size plan
    set d $dev($name)
    lassign $size($name) w l nf
    set conductance 0.0
    foreach f $feeds($name) {
        lassign $f width length box
        set feed [expr {$sheet_ohm(m4) * $length / $width}]
        set vias [expr {$cut_ohm(m3c) / [cut_count m3c {*}$box] + $cut_ohm(via3) / [cut_count via3 {*}$box]}]
        set conductance [expr {$conductance + 1.0 / ($feed + $vias)}]
    }
    set straps [dict get $d straps]
    lassign [lindex $straps 0] s1 s2 length
    set fed [llength [dict get $d combs]]
    set pads [expr {$cut_ohm(mcon) / ($nf * [dict get $plan($name) ends])}]
    set strap [strap_ohm $straps $length $fed]
    puts [format "gate wiring %s: feeds %.3f straps %.3f pads %.3f ohm" $name [expr {1.0 / $conductance}] $strap $pads]
    return [expr {1.0 / $conductance + $strap + $pads}]
}

# TRACKS AND PORTS
proc label_track {name key} {
    global track_points track_y
    set xs $track_points($name,$key)
    lassign $track_y($name,$key) y1 y2
    set x1 [tcl::mathfunc::min {*}$xs]
    label_port [net_of $key] m3 $x1 $y1 [expr {$x1 + 0.6}] $y2
}
rail_pins vss $vss_rail {xcsn xsleepp xsleepcg}
rail_pins vdd $vdd_rail {xcsp xsleepn}
label_port rf_in m4 $spine_x1 $array_cy $spine_x2 [expr {$array_cy + 1.0}]
foreach key {d_cgn d_csn} { label_track chan_n $key }
foreach key {d_cgp d_csp} { label_track chan_p $key }
foreach key {vb_cgn vb_csn bias_en fast} { label_track gate_n $key }
foreach key {vb_cgp vb_csp bias_en_b fast_b} { label_track gate_p $key }

# RECORDS
# Gate: device, model, gate and drain nets, fingers, finger width, length,
# contacted ends, cuts a contacted end, neck squares, gate wiring in ohm.
foreach name {xcgn xcgp xcsn xcsp} {
    lassign $size($name) w l nf
    lassign $wiring_big($name) drain gate
    set ends [dict get $plan($name) ends]
    record gates [format "%s %s %s %s %d %.3f %.2f %d %d %.3f %.3f" $name $model($name) $gate $drain $nf \
        [expr {double($w) / $nf}] $l $ends [dict get $dev($name) cuts] [dict get $dev($name) neck] [gate_wiring $name]]
}
write_records gates ditan_core.gates "written by layout/ditan_core.tcl: device model gate_net drain_net nf finger_w_um l_um ends cuts_per_end neck_squares wiring_ohm"
write_records em ditan_core.em "written by layout/ditan_core.tcl: path branches share layer kind x1 y1 x2 y2"

# WRITE
select top cell
puts "ditan_core: [lmap value [box values] {um $value}] um"
catch {cellname delete (UNNAMED)}
writeall force
gds write ditan_core.gds
quit -noprompt
