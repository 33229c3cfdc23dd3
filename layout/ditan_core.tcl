# SIZES
# Transistors as in the schematic: total width, length, fingers.
array set size {
    xcgn     {200 0.18 20}
    xcgp     {300 0.35 30}
    xcsn     {200 0.18 20}
    xcsp     {270 0.25 27}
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

array set model {
    xcgn     nfet_01v8_lvt
    xcgp     pfet_01v8_lvt
    xcsn     nfet_01v8_lvt
    xcsp     pfet_01v8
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

# Each clamp sits in the row of the other type, where its gate net's track and
# its enable already run, so its guard ring is tied to its source.
set source_rings {xclampp xclampn}
proc ring_of {name} {
    global source_rings
    return [expr {$name in $source_rings ? "source" : "rail"}]
}

# Load units: name prefix, count, top terminal, bottom terminal, length. Both ends of a dummy go to vss.
set load_width 2.85
set load_units {
    xrcgn 4 vdd d_cgn 18.3
    xrcgp 5 d_cgp rail_cgp 18.3
    xrcsn 13 rail_csn d_csn 18.3
    xrcsp 13 d_csp rail_csp 18.3
}
set dummy_length 18.3

# Gate resistor lengths (res_high_po_0p35), and MIM width and length.
array set gate_res {
    xrgcsn 30
    xrgcsp 14
}
array set mim {
    xcdcgn {40 50}
    xcdcgp {40 50}
    xccsn  {45 45}
    xccsp  {60 80}
}

# PITCHES AND WIDTHS
set spine 0.6          ;# source and drain spines of small devices
set wide_spine 1.5     ;# spines of devices over 30 um
set device_gap 0.6
set track_gap 0.4
set landing 1.2        ;# depth of the m2-to-m4 stacks at the row side of a channel
set rail_height 2.5

# GRID AND PAINT
snap internal
proc u {value} { return [expr {int(round($value * 200.0))}] }
proc um {value} { return [expr {$value / 200.0}] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# A via of the given cut type over the rectangle, with both metals 0.05 um larger.
array set via_metals {mcon {li m1} m2c {m1 m2} m3c {m2 m3} via3 {m3 m4}}
proc via {type x1 y1 x2 y2} {
    global via_metals
    foreach metal $via_metals($type) {
        paint_box $metal [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    paint_box $type $x1 $y1 $x2 $y2
}

# Vias from metal a up to metal b over one rectangle.
proc stack {from to x1 y1 x2 y2} {
    set cuts {m2c m3c via3}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

# Substrate or well tap strip: diffusion, contacts, local interconnect and metal1.
proc tap {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    paint_box $diffusion $x1 $y1 $x2 $y2
    paint_box li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    paint_box $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    paint_box mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    paint_box m1 $x1 $y1 $x2 $y2
}

# Contacts of the sides stop short of the corners, because touching contact
# areas give cuts closer than their spacing.
proc tap_ring {kind x1 y1 x2 y2 width} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    foreach {a b} [list $x1 [expr {$x1 + $width}] [expr {$x2 - $width}] $x2] {
        paint_box [expr {$kind eq "p" ? "psd" : "nsd"}] $a $y1 $b $y2
        paint_box li [expr {$a + 0.04}] [expr {$y1 + 0.04}] [expr {$b - 0.04}] [expr {$y2 - 0.04}]
        paint_box m1 $a $y1 $b $y2
        tap $kind $a [expr {$y1 + $width + 0.2}] $b [expr {$y2 - $width - 0.2}]
    }
}

# Place a generated cell with its origin at x, y and return its bounding box in um.
proc place {cell name x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
    identify $name
    select cell $name
    set bounds [box values]
    select clear
    return [lmap value $bounds {um $value}]
}

# Size of a generated cell and the offset of its origin from its lower left corner.
proc measure {cell} {
    lassign [place $cell probe 0 0] x1 y1 x2 y2
    select cell probe
    delete
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {-$x1}] [expr {-$y1}]]
}

# Place a generated cell with its lower left corner at x, y.
proc place_corner {cell name x y} {
    lassign [measure $cell] width height ox oy
    return [place $cell $name [expr {$x + $ox}] [expr {$y + $oy}]]
}

# CHANNELS
# A channel runs horizontal m3 tracks. Row pins rise in m4 from a landing
# of stacked vias at the row side, array pins arrive in m2 from the other
# side, so the two kinds never meet on one layer.
proc channel {name edge direction depth tracks} {
    global channel_edge channel_direction track_y track_gap
    set channel_edge($name) $edge
    set channel_direction($name) $direction
    set y [expr {$edge + $direction * $depth}]
    foreach {net width} $tracks {
        set y1 [expr {$y + $direction * $track_gap}]
        set y2 [expr {$y1 + $direction * $width}]
        set track_y($name,$net) [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        set y $y2
    }
    return [expr {$y + $direction * $track_gap}]
}

proc track_span {name net} {
    global track_y
    return $track_y($name,$net)
}

# Record a connection point; tracks are painted once every point is known.
proc attach {name net x1 x2} {
    global track_points
    lappend track_points($name,$net) $x1 $x2
}

# Pin from a row: the m2 spine reaches the landing, climbs to m4 and lands on the track.
proc row_pin {name net x1 x2 y_from} {
    global channel_edge channel_direction landing
    lassign [track_span $name $net] t1 t2
    set d $channel_direction($name)
    set edge $channel_edge($name)
    set land [expr {$edge + $d * $landing / 2.0}]
    paint_box m2 $x1 $y_from $x2 [expr {$land + $d * 0.3}]
    stack 2 4 [expr {$x1 + 0.1}] [expr {$land - 0.2}] [expr {$x2 - 0.1}] [expr {$land + 0.2}]
    set far [expr {$d > 0 ? $t2 : $t1}]
    paint_box m4 $x1 [expr {$land - $d * 0.3}] $x2 $far
    via via3 [expr {$x1 + 0.1}] [expr {$t1 + 0.1}] [expr {$x2 - 0.1}] [expr {$t2 - 0.1}]
    attach $name $net $x1 $x2
}

# Pin from the array or from a link: m2 straight onto the track.
proc side_pin {name net x1 x2 y_from} {
    lassign [track_span $name $net] t1 t2
    paint_box m2 $x1 $y_from $x2 [expr {$y_from < $t1 ? $t2 : $t1}]
    via m3c [expr {$x1 + 0.1}] [expr {$t1 + 0.1}] [expr {$x2 - 0.1}] [expr {$t2 - 0.1}]
    attach $name $net $x1 $x2
}

# Vertical m2 between one track in each of two channels.
proc link {net x name_a name_b} {
    lassign [track_span $name_a $net] a1 a2
    lassign [track_span $name_b $net] b1 b2
    set x2 [expr {$x + 0.6}]
    paint_box m2 $x [expr {min($a1, $b1)}] $x2 [expr {max($a2, $b2)}]
    foreach {name t1 t2} [list $name_a $a1 $a2 $name_b $b1 $b2] {
        via m3c [expr {$x + 0.1}] [expr {$t1 + 0.1}] [expr {$x2 - 0.1}] [expr {$t2 - 0.1}]
        attach $name $net $x $x2
    }
}

# Pin in m4 from below the track or above it, as for the MIM plates.
proc m4_pin {name net x1 x2 y_from} {
    lassign [track_span $name $net] t1 t2
    paint_box m4 $x1 $y_from $x2 [expr {$y_from < $t1 ? $t2 : $t1}]
    via via3 [expr {$x1 + 0.1}] [expr {$t1 + 0.1}] [expr {$x2 - 0.1}] [expr {$t2 - 0.1}]
    attach $name $net $x1 $x2
}

proc paint_tracks {} {
    global track_points track_y
    foreach key [array names track_points] {
        lassign [split $key ,] name net
        set xs $track_points($key)
        lassign $track_y($key) y1 y2
        paint_box m3 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
    }
}

# TRANSISTORS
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
        set channel_via [expr {$body eq "rail" && $side > 0 ? 100 : 0}]
        if {$side > 0} {
            set ring [list viagb $rail_via viagt $channel_via]
        } else {
            set ring [list viagt $rail_via viagb $channel_via]
        }
        # Metal1 on the left side and on a top or bottom side meet badly at the
        # corner (met1.1, mcon.2), so only a ring tied to the source gets the left side.
        set left_via [expr {$body eq "source" ? 100 : 0}]
        set cell_cache($name) [magic::gencell_makecell sky130::sky130_fd_pr__$model($name) \
            w [format %.2f [expr {double($w) / $nf}]] l $l nf $nf guard 1 viagl $left_via viagr 0 {*}$ring]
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
    # A ring on a signal net keeps its corner metal clear of the rail.
    if {$body eq "source"} { set yrow [expr {$yrow + $side * 0.6}] }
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
            if {$body eq "source"} {
                set ring_x [expr {$bx1 + 0.265}]
                via m2c [expr {$ring_x - 0.13}] [expr {$y1 + 0.09}] [expr {$ring_x + 0.13}] [expr {$y2 - 0.09}]
            }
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

# Deep n-well under one device: n-well ring over its edge with taps, metal1 on the top side only.
proc deep_nwell {x1 y1 x2 y2} {
    set inner 1.03
    set outer 0.4
    paint_box dnwell $x1 $y1 $x2 $y2
    set n1 [expr {$x1 - $outer}]; set n2 [expr {$x2 + $outer}]
    set m1 [expr {$y1 - $outer}]; set m2 [expr {$y2 + $outer}]
    set width [expr {$inner + $outer}]
    paint_box nwell $n1 $m1 $n2 [expr {$m1 + $width}]
    paint_box nwell $n1 [expr {$m2 - $width}] $n2 $m2
    paint_box nwell $n1 $m1 [expr {$n1 + $width}] $m2
    paint_box nwell [expr {$n2 - $width}] $m1 $n2 $m2
    set t [expr {$width / 2.0 - 0.25}]
    set a1 [expr {$n1 + $t}]; set a2 [expr {$n2 - $t}]
    set b1 [expr {$m1 + $t}]; set b2 [expr {$m2 - $t}]
    foreach {r1 s1 r2 s2 c1 c2} [list $a1 $b1 $a2 [expr {$b1 + 0.5}] $b1 [expr {$b1 + 0.5}] \
            $a1 [expr {$b2 - 0.5}] $a2 $b2 [expr {$b2 - 0.5}] $b2 \
            $a1 $b1 [expr {$a1 + 0.5}] $b2 [expr {$b1 + 0.7}] [expr {$b2 - 0.7}] \
            [expr {$a2 - 0.5}] $b1 $a2 $b2 [expr {$b1 + 0.7}] [expr {$b2 - 0.7}]] {
        paint_box nsd $r1 $s1 $r2 $s2
        paint_box li [expr {$r1 + 0.04}] [expr {$s1 + 0.04}] [expr {$r2 - 0.04}] [expr {$s2 - 0.04}]
        paint_box nsc [expr {$r1 + 0.12}] [expr {$c1 + 0.12}] [expr {$r2 - 0.12}] [expr {$c2 - 0.12}]
    }
    paint_box mcon [expr {$a1 + 0.12}] [expr {$b2 - 0.38}] [expr {$a2 - 0.12}] [expr {$b2 - 0.12}]
    paint_box m1 $a1 [expr {$b2 - 0.5}] $a2 $b2
    return [list $a1 [expr {$b2 - 0.5}] $a2 $b2]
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

proc label_port {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

# START
cellname create ditan_core
load ditan_core
box values 0 0 0 0

proc finger_max {names} {
    global size
    return [tcl::mathfunc::max {*}[lmap name $names {expr {double([lindex $size($name) 0]) / [lindex $size($name) 2]}}]]
}
set main_n {xcsn xsleepcg xsleepp}
set cluster_n {xfastnn xcopynd xfastpn xcopypn xcopypsw xclampp}
set main_p {xcsp xsleepn}
set cluster_p {xfastnp xcopynp xcopynsw xfastpp xcopypd xclampn}
set finger_p [finger_max [concat xcgp $main_p $cluster_p]]
set dnw_margin 2.2

# ARRAY ORDER
# Each load's units are spread evenly along the array, so every ratio holds
# under a gradient, with a dummy at each end.
set groups {}
foreach {prefix count top bottom length} $load_units {
    lappend groups [list $top $bottom]
    for {set k 1} {$k <= $count} {incr k} {
        lappend group_units([list $top $bottom]) [list $prefix$k $length]
    }
}
set order {}
foreach group $groups {
    set count [llength $group_units($group)]
    set k 0
    foreach unit $group_units($group) {
        lappend order [list [expr {($k + 0.5) / $count}] [lsearch $groups $group] {*}$group {*}$unit]
        incr k
    }
}
set order [lsort -real -index 0 [lsort -integer -index 1 $order]]
set array_units [list [list 0 0 vss vss dummy1 $dummy_length]]
lappend array_units {*}$order [list 0 0 vss vss dummy2 $dummy_length]
puts "load array: [lmap unit $array_units {lindex $unit 4}]"
set unit_pitch [expr {$load_width + 0.48}]
set ring_clearance 0.6
set array_width [expr {[llength $array_units] * $unit_pitch - 0.48 + 2 * ($ring_clearance + 0.5)}]

# COLUMNS
set x_cg 0.0
set cgn_width [mos_width xcgn 1 source $dnw_margin]
set cgp_width [mos_width xcgp -1 source]
set array_x1 [expr {$x_cg + $cgn_width + 2.5}]
set vdd_link_x [expr {$x_cg + $cgn_width + 0.6}]
set main_n_end [expr {$x_cg + $cgn_width + $device_gap + 0.6}]
foreach name $main_n { set main_n_end [expr {$main_n_end + [mos_width $name 1 rail] + $device_gap}] }
set main_p_end [expr {$x_cg + $cgp_width + $device_gap + 1.4}]
foreach name $main_p { set main_p_end [expr {$main_p_end + [mos_width $name -1 rail] + $device_gap}] }
# The fast-charge devices follow the main devices; the links between their
# tracks run beyond the array's end, where no array pin comes down.
set cluster_x [expr {max($main_n_end, $main_p_end) + 1.0}]
set cluster_n_end $cluster_x
foreach name $cluster_n { set cluster_n_end [expr {$cluster_n_end + [mos_width $name 1 [ring_of $name]] + $device_gap}] }
set cluster_p_end $cluster_x
foreach name $cluster_p { set cluster_p_end [expr {$cluster_p_end + [mos_width $name -1 [ring_of $name]] + $device_gap}] }
set link_x [expr {max($cluster_n_end, $cluster_p_end, $array_x1 + $array_width) + 1.0}]

# BOTTOM MIM ROW
set mim_gap 2.0
set ccsn [place_corner [mim_cell xccsn] xccsn [expr {$x_cg - 1.0}] 0]
proc gate_res_cell {name} {
    global gate_res
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $gate_res($name) nx 1 guard 0]
}
set rgcsn [place_corner [gate_res_cell xrgcsn] xrgcsn [expr {[lindex $ccsn 2] + $mim_gap}] 0]
set cdcgn [place_corner [mim_cell xcdcgn] xcdcgn [expr {[lindex $rgcsn 2] + $mim_gap + 1.5}] 0]
set mim_top_n [tcl::mathfunc::max [lindex $ccsn 3] [lindex $rgcsn 3] [lindex $cdcgn 3]]

# GATE CHANNEL N
set gate_n_top [channel gate_n [expr {$mim_top_n + $mim_gap}] 1 0 \
    {gate_csn 1.0 vb_cgn 0.6 vb_csn 0.6 bias_en 0.6 fast 0.6 vss 0.8}]

# N ROW
set vss_rail [list [expr {$gate_n_top + 0.3}] [expr {$gate_n_top + 0.3 + $rail_height}]]
set yrow_n [expr {[lindex $vss_rail 1] + 0.72}]
set dev(xcgn) [mos xcgn $x_cg $yrow_n 1 source $dnw_margin]
lassign [dict get $dev(xcgn) bounds] b1 b2 b3 b4
set dnw_tap [deep_nwell [expr {$b1 - 1.43}] [expr {$b2 - 1.43}] [expr {$b3 + 1.43}] [expr {$b4 + 1.43}]]
set x [expr {[dict get $dev(xcgn) right] + $device_gap + 0.6}]
foreach name $main_n {
    set dev($name) [mos $name $x $yrow_n 1 rail]
    set x [expr {[dict get $dev($name) right] + $device_gap}]
}
set x $cluster_x
foreach name $cluster_n {
    set dev($name) [mos $name $x $yrow_n 1 [ring_of $name]]
    set x [expr {[dict get $dev($name) right] + $device_gap}]
}
set row_n_end $x
diode $dev(xcopynd) 1
set top_n [lindex $dnw_tap 3]
foreach name [concat $main_n $cluster_n] { set top_n [expr {max($top_n, [lindex [dict get $dev($name) bounds] 3])}] }

# CHANNEL N
# Tracks nearest the row serve the fast-charge devices and the deep n-well
# tap; the array's nets lie above them, so no array pin crosses a lower track.
set channel_n_top [channel chan_n [expr {$top_n + 0.3}] 1 $landing {
    gate_csp 0.6 gate_csn 0.6 copy_csn 0.6 copy_csp 0.6 copy_pn_source 0.6 vdd 0.6
    vss 0.8 d_cgn 1.5 d_csn 2.0 rail_cgp 1.5 rail_csp 2.0}]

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
    gate_csp 0.6 gate_csn 0.6 copy_csn 0.6 copy_csp 0.6 copy_np_source 0.6
    vdd 2.0 vss 0.6 d_cgp 1.5 d_csp 2.0 rail_csn 2.0}
set channel_p_depth [channel depth_only 0 1 $landing $tracks_p]
set channel_p_edge [expr {$ring_y2 + 0.3 + $channel_p_depth}]
channel chan_p $channel_p_edge -1 $landing $tracks_p

# P ROW
set yrow_p [expr {$channel_p_edge + 0.9 + $finger_p + 1.1}]
set dev(xcgp) [mos xcgp $x_cg $yrow_p -1 source]
set x [expr {[dict get $dev(xcgp) right] + $device_gap + 1.4}]
foreach name $main_p {
    set dev($name) [mos $name $x $yrow_p -1 rail]
    set x [expr {[dict get $dev($name) right] + $device_gap}]
}
set x $cluster_x
foreach name $cluster_p {
    set dev($name) [mos $name $x $yrow_p -1 [ring_of $name]]
    set x [expr {[dict get $dev($name) right] + $device_gap}]
}
set row_p_end $x
diode $dev(xcopypd) -1
set vdd_rail [list [expr {$yrow_p + 0.75}] [expr {$yrow_p + 0.75 + $rail_height}]]

# GATE CHANNEL P
set gate_p_top [channel gate_p [expr {[lindex $vdd_rail 1] + 0.3}] 1 0 \
    {fast_b 0.6 bias_en_b 0.6 vb_csp 0.6 vb_cgp 0.6 gate_csp 1.0}]

# TOP MIM ROW
set mim_y [expr {$gate_p_top + $mim_gap}]
set ccsp [place_corner [mim_cell xccsp] xccsp [expr {$x_cg - 1.0}] $mim_y]
set rgcsp [place_corner [gate_res_cell xrgcsp] xrgcsp [expr {[lindex $ccsp 2] + $mim_gap}] $mim_y]
set cdcgp [place_corner [mim_cell xcdcgp] xcdcgp [expr {[lindex $rgcsp 2] + $mim_gap + 1.5}] $mim_y]
set vss_x [expr {max($row_n_end, $row_p_end, $link_x + 5.4, [lindex $cdcgp 2]) + 1.0}]
set right_edge [expr {$vss_x + 2.0}]

# RAILS
set left_edge [expr {$x_cg - 1.0}]
paint_box m1 $left_edge [lindex $vss_rail 0] $right_edge [lindex $vss_rail 1]
paint_box m1 $left_edge [lindex $vdd_rail 0] $right_edge [lindex $vdd_rail 1]

proc source_to_rail {d rail} {
    lassign [dict get $d src] x1 x2
    lassign [dict get $d src_y] y1 y2
    lassign $rail r1 r2
    paint_box m2 $x1 [expr {min($y1, $r1 + 0.2)}] $x2 [expr {max($y2, $r2 - 0.2)}]
    via m2c [expr {$x1 + 0.1}] [expr {$r1 + 0.2}] [expr {$x2 - 0.1}] [expr {$r2 - 0.2}]
}

# Spine into a row channel: from the spine's far end on the rail side.
proc spine_pin {d which name net side} {
    lassign [dict get $d $which] x1 x2
    lassign [dict get $d ${which}_y] y1 y2
    row_pin $name $net $x1 $x2 [expr {$side > 0 ? $y1 : $y2}]
}

proc gate_pin {d name net} {
    lassign [dict get $d gate] x1 x2
    side_pin $name $net [expr {$x1 - 0.1}] [expr {$x2 + 0.1}] [dict get $d gate_y]
}

# N ROW WIRING
# name: source drain gate, with vss at the rail
set wiring_n {
    xcgn     rf_in d_cgn vb_cgn
    xcsn     vss d_csn gate_csn
    xsleepcg vss rail_cgp bias_en
    xsleepp  vss rail_csp bias_en
    xfastnn  gate_csn copy_csn fast
    xcopynd  vss copy_csn copy_csn
    xfastpn  gate_csp copy_csp fast
    xcopypn  copy_pn_source copy_csp vb_csn
    xcopypsw vss copy_pn_source fast
    xclampp  vdd gate_csp bias_en
}
foreach {name source drain gate} $wiring_n {
    set d $dev($name)
    if {$source eq "vss"} {
        source_to_rail $d $vss_rail
    } elseif {$source ne "rf_in"} {
        spine_pin $d src chan_n $source 1
    }
    spine_pin $d drn chan_n $drain 1
    if {$gate ne $drain} { gate_pin $d gate_n $gate }
}

# P ROW WIRING
set wiring_p {
    xcgp     rf_in d_cgp vb_cgp
    xcsp     vdd d_csp gate_csp
    xsleepn  vdd rail_csn bias_en_b
    xfastnp  gate_csn copy_csn fast_b
    xcopynp  copy_np_source copy_csn vb_csp
    xcopynsw vdd copy_np_source fast_b
    xfastpp  gate_csp copy_csp fast_b
    xcopypd  vdd copy_csp copy_csp
    xclampn  vss gate_csn bias_en_b
}
foreach {name source drain gate} $wiring_p {
    set d $dev($name)
    if {$source eq "vdd"} {
        source_to_rail $d $vdd_rail
    } elseif {$source ne "rf_in"} {
        spine_pin $d src chan_p $source -1
    }
    spine_pin $d drn chan_p $drain -1
    if {$gate ne $drain} { gate_pin $d gate_p $gate }
}
# The CS pMOS source also feeds the vdd track of the R_CG loads.
spine_pin $dev(xcsp) src chan_p vdd -1

# SUPPLY FEEDS
# vss reaches channel N from the CS nMOS guard ring, vdd reaches it from
# channel P through one link beside the array, for the deep n-well tap.
lassign [dict get $dev(xcsn) bounds] b1 b2 b3 b4
set ring_y [dict get $dev(xcsn) ring_channel]
set px [expr {($b1 + $b3) / 2.0 - 0.3}]
paint_box m1 $px [expr {$ring_y - 0.115}] [expr {$px + 0.6}] [expr {$ring_y + 0.45}]
paint_box m2c [expr {$px + 0.1}] [expr {$ring_y + 0.02}] [expr {$px + 0.5}] [expr {$ring_y + 0.33}]
row_pin chan_n vss $px [expr {$px + 0.6}] $ring_y

lassign $dnw_tap a1 a2 a3 a4
via m2c [expr {$a3 - 1.0}] [expr {$a2 + 0.12}] [expr {$a3 - 0.4}] [expr {$a4 - 0.12}]
row_pin chan_n vdd [expr {$a3 - 1.05}] [expr {$a3 - 0.35}] [expr {$a2 + 0.25}]
side_pin chan_p vdd $vdd_link_x [expr {$vdd_link_x + 0.6}] $array_cy
side_pin chan_n vdd $vdd_link_x [expr {$vdd_link_x + 0.6}] $array_cy

# gate channel N gets vss from the rail at both ends
foreach x [list [expr {$left_edge + 0.1}] $vss_x] {
    via m2c [expr {$x + 0.1}] [expr {[lindex $vss_rail 0] + 0.2}] [expr {$x + 0.5}] [expr {[lindex $vss_rail 1] - 0.2}]
    side_pin gate_n vss $x [expr {$x + 0.6}] [lindex $vss_rail 1]
}

# ARRAY WIRING
via m2c [expr {$array_x1 + 0.12}] [expr {$ring_y1 + 0.12}] [expr {$array_x1 + 0.38}] [expr {$ring_y1 + 0.38}]
side_pin chan_n vss $array_x1 [expr {$array_x1 + 0.6}] [expr {$ring_y1 + 0.25}]
foreach pad $pads {
    lassign $pad name top bottom ux pad_top pad_bottom
    set x1 [expr {$ux - 1.0}]
    set x2 [expr {$ux + 1.0}]
    if {$top eq "vss"} {
        paint_box m1 $x1 $pad_top $x2 [expr {$ring_y2 - 0.25}]
        paint_box m1 $x1 $pad_bottom $x2 [expr {$ring_y1 + 0.25}]
        continue
    }
    foreach {y net name} [list $pad_top $top chan_p $pad_bottom $bottom chan_n] {
        via m2c [expr {$x1 + 0.1}] [expr {$y - 0.6}] [expr {$x2 - 0.1}] [expr {$y + 0.6}]
        side_pin $name $net $x1 $x2 $y
    }
}

# LINKS
link gate_csn $link_x gate_n chan_n
link gate_csp $link_x chan_p gate_p
set x [expr {$link_x + 1.2}]
foreach net {gate_csn gate_csp copy_csn copy_csp} {
    link $net $x chan_n chan_p
    set x [expr {$x + 1.2}]
}

# RF_IN
# One m4 spine joins both CG sources and both coupling MIM top plates.
lassign [dict get $dev(xcgn) src] s1 s2
set spine_x1 [expr {$s1 - 0.25}]
set spine_x2 [expr {$s2 + 0.25}]
paint_box m4 $spine_x1 [expr {[lindex $ccsn 3] - 1.0}] $spine_x2 [expr {[lindex $ccsp 1] + 1.0}]
foreach name {xcgn xcgp} {
    lassign [dict get $dev($name) src] s1 s2
    lassign [dict get $dev($name) src_y] y1 y2
    stack 2 4 [expr {$s1 + 0.1}] [expr {$y1 + 0.1}] [expr {$s2 - 0.1}] [expr {$y2 - 0.1}]
}

# MIM AND GATE RESISTOR PINS
lassign [bottom_strip $ccsn] x1 y1 x2 y2
m4_pin gate_n gate_csn $x1 $x2 [expr {$y2 - 0.6}]
lassign [top_plate $cdcgn] x1 y1 x2 y2
m4_pin gate_n vb_cgn [expr {$x1 + 0.5}] [expr {$x1 + 1.5}] [expr {$y2 - 0.6}]
lassign [bottom_strip $cdcgn] x1 y1 x2 y2
m4_pin gate_n vss $x1 $x2 [expr {$y2 - 0.6}]

lassign [bottom_strip $ccsp] x1 y1 x2 y2
m4_pin gate_p gate_csp $x1 $x2 [expr {$y1 + 0.6}]
lassign [top_plate $cdcgp] x1 y1 x2 y2
m4_pin gate_p vb_cgp [expr {$x1 + 0.5}] [expr {$x1 + 1.5}] [expr {$y1 + 0.6}]

# cdcgp's bottom plate turns under the MIM row to the vss column at the right
# edge, which feeds the vss tracks of both row channels
lassign [bottom_strip $cdcgp] x1 y1 x2 y2
paint_box m4 $x1 [expr {$mim_y - 1.2}] $x2 [expr {$y1 + 0.6}]
paint_box m4 $x1 [expr {$mim_y - 1.2}] [expr {$vss_x + 0.6}] [expr {$mim_y - 0.4}]
m4_pin chan_n vss $vss_x [expr {$vss_x + 0.6}] [expr {$mim_y - 0.4}]
lassign [track_span chan_p vss] t1 t2
via via3 [expr {$vss_x + 0.1}] [expr {$t1 + 0.1}] [expr {$vss_x + 0.5}] [expr {$t2 - 0.1}]
attach chan_p vss $vss_x [expr {$vss_x + 0.6}]

# gate resistors: the end near the channel goes to the CS gate, the far end to its bias line
proc gate_res_pins {bounds name near far direction} {
    lassign $bounds x1 y1 x2 y2
    set rx [expr {($x1 + $x2) / 2.0}]
    set near_y [expr {$direction > 0 ? $y2 - 1.05 : $y1 + 1.05}]
    set far_y [expr {$direction > 0 ? $y1 + 1.05 : $y2 - 1.05}]
    stack 1 4 [expr {$rx - 0.2}] [expr {$near_y - 0.5}] [expr {$rx + 0.2}] [expr {$near_y + 0.5}]
    m4_pin $name $near [expr {$rx - 0.3}] [expr {$rx + 0.3}] $near_y
    paint_box m1 [expr {$rx - 0.125}] [expr {$far_y - 0.5}] [expr {$rx + 1.8}] [expr {$far_y + 0.5}]
    stack 1 4 [expr {$rx + 1.2}] [expr {$far_y - 0.3}] [expr {$rx + 1.6}] [expr {$far_y + 0.3}]
    m4_pin $name $far [expr {$rx + 1.1}] [expr {$rx + 1.7}] $far_y
}
gate_res_pins $rgcsn gate_n gate_csn vb_csn 1
gate_res_pins $rgcsp gate_p gate_csp vb_csp -1

# TRACKS AND PORTS
paint_tracks

proc label_track {name net} {
    global track_points track_y
    set xs $track_points($name,$net)
    lassign $track_y($name,$net) y1 y2
    set x1 [tcl::mathfunc::min {*}$xs]
    label_port $net m3 $x1 $y1 [expr {$x1 + 0.6}] $y2
}
label_port vdd m1 $left_edge [lindex $vdd_rail 0] [expr {$left_edge + 1.0}] [lindex $vdd_rail 1]
label_port vss m1 $left_edge [lindex $vss_rail 0] [expr {$left_edge + 1.0}] [lindex $vss_rail 1]
label_port rf_in m4 $spine_x1 $array_cy $spine_x2 [expr {$array_cy + 1.0}]
foreach net {d_cgn d_csn} { label_track chan_n $net }
foreach net {d_cgp d_csp} { label_track chan_p $net }
foreach net {vb_cgn vb_csn bias_en fast} { label_track gate_n $net }
foreach net {vb_cgp vb_csp bias_en_b fast_b} { label_track gate_p $net }

# WRITE
select top cell
puts "ditan_core: [lmap value [box values] {um $value}] um"
catch {cellname delete (UNNAMED)}
writeall force
gds write ditan_core.gds
quit -noprompt
