# GRID
# Default units with `snap internal`: with `units microns` the generators drew
# contacts over the gates. Every coordinate sits on the 0.005 um grid.
snap internal
proc u {value} { return [expr {int(round($value * 200.0))}] }
proc um {value} { return [expr {$value / 200.0}] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# CUTS
# Border, cut and space of each contact type as Magic writes it to GDS. The
# cuts of a contact area are centred in it, so their count follows from its size.
array set cut_rule {
    mcon {0 0.17 0.19}
    m2c  {0.055 0.15 0.17}
    m3c  {0.04 0.2 0.2}
    via3 {0.06 0.2 0.2}
    via4 {0.19 0.8 0.8}
}
array set cut_layer {mcon mcon m2c via m3c via2 via3 via3 via4 via4}
array set cut_ohm {mcon 9.3 m2c 4.5 m3c 3.41 via3 3.41 via4 0.38}  ;# sky130A.tech, resist section

proc cuts_along {type extent} {
    global cut_rule
    lassign $cut_rule($type) border size space
    return [expr {max(0, int(floor(($extent - 2 * $border + $space) / ($size + $space) + 1e-6)))}]
}

proc cut_count {type x1 y1 x2 y2} {
    return [expr {[cuts_along $type [expr {abs($x2 - $x1)}]] * [cuts_along $type [expr {abs($y2 - $y1)}]]}]
}

# VIAS
# A via of the given type over the rectangle, with both metals larger by the
# kit's enclosure (0.05 um, and 0.12 um of metal5 around via4).
array set via_metals {mcon {li m1} m2c {m1 m2} m3c {m2 m3} via3 {m3 m4} via4 {m4 m5}}
array set via_enclosure {mcon {0.05 0.05} m2c {0.05 0.05} m3c {0.05 0.05} via3 {0.05 0.05} via4 {0 0.12}}
proc via {type x1 y1 x2 y2} {
    global via_metals via_enclosure
    foreach metal $via_metals($type) grow $via_enclosure($type) {
        paint_box $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    paint_box $type $x1 $y1 $x2 $y2
    return [cut_count $type $x1 $y1 $x2 $y2]
}

# Vias from metal a up to metal b over one rectangle.
proc stack {from to x1 y1 x2 y2} {
    set cuts {m2c m3c via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

# TAPS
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

# Deep n-well under one device: n-well ring over its edge with taps, metal1 on
# the top side only. Returns the metal1 of the top taps.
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

# PLACEMENT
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

proc label_port {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

# STRAPPED MOS
# A device of one or more sub-rows from the kit's generator, each finger
# contacted at both ends. With min_allc 0 the generator draws a pad at both ends
# of every finger, whose rows break poly and li spacing and metal1 area until
# poly, li and a metal1 strap are painted along each row. A metal2 strap lies on
# every metal1 strap, and a metal2 comb at a device end joins the straps.
#
# Sub-rows are stacked on a shared guard ring, counted from the rail side. side
# is 1 when the rail lies below, -1 when it lies above; ring_y is the centre of
# the rail-side ring. Source and drain bars are metal2 across the strips, the
# source on the rail side of each sub-row (on both sides above 6 um fingers).
# The strips of the generator's even positions, with both outer ones, are the
# source.
#
# options: ends, rows, ring (rail or left: the side whose ring carries
# metal1), combs (left, right), comb_width, strap (width of every strap
# beyond its pad row), bar_gap, and optionally bar_inset (bars kept back from
# the straps), cover, strap_metal (m1, or m1 m2 by default) and bars (sd,
# or sds for a drain bar between two source bars).

# Contact centre beyond the finger end: the generators' gate_to_polycont, which
# the pMOS drawers raise to 0.32 um.
proc strap_geometry {model l} {
    set pmos [string match pfet* $model]
    set contact [expr {$pmos ? 0.32 : 0.275}]
    set pad [expr {max(0.33, $l)}]
    # poly from the finger end to the pad, then in the pad up to the cut
    set pad_start [expr {$l >= 0.33 ? 0.0 : ($pmos ? 0.155 : 0.11)}]
    set cut_start [expr {$contact - 0.085}]
    set neck [expr {$pad_start / $l + ($cut_start - $pad_start) / $pad}]
    # licon cuts across a pad: 0.17 um squares 0.17 um apart, 0.08 um inside the poly
    set cuts [expr {int(floor((max(0.17, $l - 0.16) + 0.17) / 0.34 + 1e-6))}]
    return [dict create contact $contact pad $pad neck $neck cuts $cuts ring [expr {$contact + 0.51}]]
}

proc strapped_cell {model w l nf ring_sides ends {cover {}}} {
    global strapped_cache
    set key [list $model $w $l $nf $ring_sides $ends $cover]
    if {![info exists strapped_cache($key)]} {
        set via [dict create viagl 0 viagr 0 viagt 0 viagb 0]
        foreach side $ring_sides { dict set via viag$side 100 }
        # min_allc 0 gives a pad at both ends of every finger at any length
        set both [expr {$ends == 2 ? {min_allc 0} : {}}]
        set strapped_cache($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 1 {*}$both {*}$via {*}$cover]
    }
    return $strapped_cache($key)
}

# Width from the left edge of the device to the right edge of its right comb.
proc strapped_width {model w l nf options} {
    set rows [dict get $options rows]
    set combs [dict get $options combs]
    set comb_width [dict get $options comb_width]
    set cell [strapped_cell $model [format %.3f [expr {double($w) / $nf}]] $l [expr {$nf / $rows}] {} [dict get $options ends]]
    lassign [measure $cell] cell_width
    set ring_width [expr {$cell_width - 0.53}]
    set left [expr {"left" in $combs ? $comb_width + 0.05 : 0.3}]
    set right [expr {"right" in $combs ? $comb_width - 0.2 : 0.3}]
    return [expr {$left + $ring_width + $right}]
}

# Returns a dict: x range of the ring, comb boxes, strap boxes, bars (y1 y2 net),
# strips (x of each source and drain strip), and the pads' neck squares.
proc strapped_mos {model w l nf x ring_y side options} {
    set rows [dict get $options rows]
    set ring_side [dict get $options ring]
    set combs [dict get $options combs]
    set comb_width [dict get $options comb_width]
    set strap_metal [expr {[dict exists $options strap_metal] ? [dict get $options strap_metal] : "m1 m2"}]
    set pattern [expr {[dict exists $options bars] ? [dict get $options bars] : "sd"}]
    set nf_row [expr {$nf / $rows}]
    set finger [expr {double($w) / $nf}]
    set half [expr {$finger / 2.0}]
    set geometry [strap_geometry $model $l]
    # Source and drain metal1 only over their own bar's part of each strip
    # (percent of the strip, source then drain). The generator's even strips
    # are the source here, so its drain parameter sets them.
    set cover {}
    if {[dict exists $options cover]} {
        lassign [dict get $options cover] source drain
        # an anchored whole strip would overhang its end
        set low [expr {$source == 100 ? "" : ($side > 0 ? "+" : "-")}]
        set high [expr {$drain == 100 || $pattern eq "sds" ? "" : ($side > 0 ? "-" : "+")}]
        set cover [list viadrn $low$source viasrc $high$drain]
    }
    set contact [dict get $geometry contact]
    set pad [dict get $geometry pad]
    set ring [dict get $geometry ring]
    set row_pitch [expr {2.0 * ($half + $ring)}]

    # generator cells, one per sub-row
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        set sides {}
        if {$ring_side eq "left"} {
            lappend sides l
        } elseif {$r == 0} {
            lappend sides [expr {$side > 0 ? "b" : "t"}]
        }
        lappend cells [strapped_cell $model [format %.3f $finger] $l $nf_row $sides [dict get $options ends] $cover]
    }
    lassign [measure [lindex $cells 0]] cell_width
    set ring_width [expr {$cell_width - 0.53}]
    set pitch [expr {($ring_width - 1.14) / $nf_row}]
    set left_comb [expr {"left" in $combs}]
    set ring_x1 [expr {$x + ($left_comb ? $comb_width + 0.05 : 0.3)}]
    set ring_x2 [expr {$ring_x1 + $ring_width}]
    set cx [expr {($ring_x1 + $ring_x2) / 2.0}]
    set x0 [expr {$ring_x1 + 0.57}]

    set centres {}
    for {set r 0} {$r < $rows} {incr r} {
        set cy [expr {$ring_y + $side * ($ring + $half + $r * $row_pitch)}]
        lappend centres $cy
        place [lindex $cells $r] [dict get $options name]_$r $cx $cy
    }
    # the left-side metal1 of stacked rings stops short of their shared corner
    if {$ring_side eq "left" && $rows > 1} {
        paint_box m1 [expr {$ring_x1 - 0.115}] [lindex $centres 0] [expr {$ring_x1 + 0.115}] [lindex $centres end]
    }

    # pad rows: poly, li, metal1 and metal2 straps
    set pad_x1 [expr {$x0 + 0.5 * $pitch - $pad / 2.0}]
    set pad_x2 [expr {$x0 + ($nf_row - 0.5) * $pitch + $pad / 2.0}]
    set strap_x1 [expr {$left_comb ? $x : $pad_x1}]
    set strap_x2 [expr {"right" in $combs ? $ring_x2 - 0.2 + $comb_width : $pad_x2}]
    set straps {}
    set rail_strap [dict get $options strap]
    for {set r 0} {$r <= $rows} {incr r} {
        # row r lies between sub-rows r - 1 and r: the rail-side row, the shared ones, the channel-side row
        set edges {}
        if {$r > 0} {
            set cy [lindex $centres [expr {$r - 1}]]
            lappend edges [expr {$cy + $side * ($half + $contact - 0.115)}]
        }
        if {$r < $rows} {
            set cy [lindex $centres $r]
            lappend edges [expr {$cy - $side * ($half + $contact - 0.115)}]
        }
        set pad_rows {}
        if {$r > 0} { lappend pad_rows [expr {[lindex $centres [expr {$r - 1}]] + $side * ($half + $contact)}] }
        if {$r < $rows} { lappend pad_rows [expr {[lindex $centres $r] - $side * ($half + $contact)}] }
        # Alternating pads (one end a finger) are far enough apart, and a poly
        # row over them would join the other fingers' ends as well. From L 0.25
        # the pads keep the 0.21 um poly spacing, and a poly row would only add
        # gate capacitance.
        if {[dict get $options ends] == 2 && $pitch - $pad < 0.2099} {
            foreach y $pad_rows {
                paint_box poly $pad_x1 [expr {$y - 0.165}] $pad_x2 [expr {$y + 0.165}]
                paint_box li $pad_x1 [expr {$y - 0.085}] $pad_x2 [expr {$y + 0.085}]
            }
        }
        # One strap on each pad row, reaching beyond it by the strap option.
        # A shared row has two, with the guard ring left bare between them.
        set outward [expr {$r > 0 ? $side : -$side}]
        foreach edge $edges direction [expr {[llength $edges] == 2 ? [list $side [expr {-$side}]] : [list $outward]}] {
            set y2 [expr {$edge + $direction * (0.23 + $rail_strap)}]
            set s1 [expr {min($edge, $y2)}]
            set s2 [expr {max($edge, $y2)}]
            if {$strap_metal eq "m1"} {
                paint_box m1 $strap_x1 $s1 $strap_x2 $s2
            } else {
                paint_box m1 $pad_x1 $s1 $pad_x2 $s2
                paint_box m2 $strap_x1 $s1 $strap_x2 $s2
                # the via area is the strap itself, which already holds the enclosure
                paint_box m2c $pad_x1 $s1 $pad_x2 $s2
            }
            lappend straps [list $s1 $s2 [expr {$pad_x2 - $pad_x1}] $strap_metal]
        }
    }

    # combs
    set ys [concat {*}[lmap s $straps {lrange $s 0 1}]]
    set comb_y1 [tcl::mathfunc::min {*}$ys]
    set comb_y2 [tcl::mathfunc::max {*}$ys]
    set comb_boxes {}
    foreach end $combs {
        set c1 [expr {$end eq "left" ? $x : $ring_x2 - 0.2}]
        set c2 [expr {$c1 + $comb_width}]
        paint_box m2 $c1 $comb_y1 $c2 $comb_y2
        if {$strap_metal eq "m1"} {
            paint_box m1 $c1 $comb_y1 $c2 $comb_y2
            paint_box m2c $c1 $comb_y1 $c2 $comb_y2
        }
        lappend comb_boxes [list $c1 $comb_y1 $c2 $comb_y2]
    }

    # source and drain bars
    set bars {}
    set gap [dict get $options bar_gap]
    set inset_strap [expr {[dict exists $options bar_inset] ? [dict get $options bar_inset] : 0.0}]
    for {set r 0} {$r < $rows} {incr r} {
        set cy [lindex $centres $r]
        if {$finger >= 6} {
            set count 4
            set bar [expr {min(2.0, ($finger - 0.3 - 3 * $gap) / 4.0)}]
        } elseif {$pattern eq "sds"} {
            set count 3
            set bar [expr {($finger - 2 * $gap) / 3.0 - 2 * $inset_strap / 3.0}]
        } else {
            set count 2
            set bar [expr {($finger - $gap) / 2.0 - $inset_strap}]
        }
        # a bar under 0.44 um leaves no via1 on its strips
        if {$bar < 0.44} { error "[dict get $options name]: bars of $bar um are too narrow" }
        set inset [expr {($finger - $count * $bar - ($count - 1) * $gap) / 2.0}]
        for {set k 0} {$k < $count} {incr k} {
            set off [expr {-$half + $inset + $k * ($bar + $gap)}]
            set y1 [expr {$cy + $side * $off}]
            set y2 [expr {$cy + $side * ($off + $bar)}]
            lappend bars [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] [expr {$k % 2 == 0 ? "source" : "drain"}]]
        }
    }
    set strips(source) {}
    set strips(drain) {}
    for {set i 0} {$i <= $nf_row} {incr i} {
        lappend strips([expr {$i % 2 == 0 ? "source" : "drain"}]) [expr {$x0 + $i * $pitch}]
    }
    foreach b $bars {
        lassign $b y1 y2 net
        set xs $strips($net)
        paint_box m2 [expr {[lindex $xs 0] - 0.18}] $y1 [expr {[lindex $xs end] + 0.18}] $y2
        foreach sx $xs {
            paint_box m1 [expr {$sx - 0.18}] $y1 [expr {$sx + 0.18}] $y2
            paint_box m2c [expr {$sx - 0.13}] [expr {$y1 + 0.09}] [expr {$sx + 0.13}] [expr {$y2 - 0.09}]
        }
    }

    return [dict create ring [list $ring_x1 $ring_x2] centres $centres half $half \
        combs $comb_boxes straps $straps bars $bars source $strips(source) drain $strips(drain) \
        neck [dict get $geometry neck] cuts [dict get $geometry cuts] rows $rows nf_row $nf_row pitch $pitch \
        ring_far [expr {[lindex $centres end] + $side * ($half + $ring)}] \
        right [expr {"right" in $combs ? $ring_x2 - 0.2 + $comb_width : $ring_x2 + 0.3}]]
}

# GATE RESISTANCE
# Metal sheet resistance from sky130A.tech, resist section (ohm/sq).
array set sheet_ohm {li 12.8 m1 0.125 m2 0.125 m3 0.047 m4 0.047 m5 0.029}

# Metal1 and metal2 straps in parallel, loaded evenly along their length, each
# fed from both ends (a twelfth of its resistance) or one (a third).
proc strap_ohm {straps length ends} {
    global sheet_ohm
    set conductance 0.0
    foreach s $straps {
        lassign $s y1 y2 pads metals
        set width [expr {$y2 - $y1}]
        if {$width <= 0} { error "strap $y1 $y2 has no width" }
        set sheets 0.0
        foreach metal $metals { set sheets [expr {$sheets + $width / $sheet_ohm($metal)}] }
        set r [expr {$length / $sheets}]
        set conductance [expr {$conductance + 1.0 / ($r / ($ends == 2 ? 12.0 : 3.0))}]
    }
    return [expr {1.0 / $conductance}]
}

# Longest run of a bar that feeds one of its straps from one side: from the
# bar's end to the first or last strap, or half the gap between two straps.
# Returns the run and an x beside the strap on that side. Straps go left to right.
proc worst_bar_run {x1 x2 straps} {
    set worst 0.0
    set probe $x1
    set n [llength $straps]
    for {set j 0} {$j < $n} {incr j} {
        lassign [lindex $straps $j] v1 v2
        if {$v1 < $x1 || $v2 > $x2 || $v2 <= $v1} { error "strap $v1 $v2 lies outside the bar $x1 $x2" }
        set left [expr {$j == 0 ? $v1 - $x1 : ($v1 - [lindex $straps [expr {$j - 1}] 1]) / 2.0}]
        set right [expr {$j == $n - 1 ? $x2 - $v2 : ([lindex $straps [expr {$j + 1}] 0] - $v2) / 2.0}]
        foreach length [list $left $right] x [list [expr {$v1 - 0.05}] [expr {$v2 + 0.04}]] {
            if {$length > $worst} { set worst $length; set probe $x }
        }
    }
    return [list $worst $probe]
}

# RECORDS
# Lines for the files beside the GDS, written once the layout is done.
proc record {file line} {
    global records
    lappend records($file) $line
}

proc write_records {key file header} {
    global records
    set out [open $file w]
    puts $out "# $header"
    foreach line $records($key) { puts $out $line }
    close $out
}
