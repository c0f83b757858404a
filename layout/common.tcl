# Shared drawing helpers for the change detector's leaves (change_amp,
# comparator_on, comparator_off). Each script sets ::block before sourcing.

units microns
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    erase $layer
}

# Manhattan path of the given width through the listed points, square ends
proc path {layer width args} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# one via centred on (x, y) with pads of both metals, pad half-widths px and py
proc via {type x y {px 0.2} {py 0.2}} {
    lassign [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $type] lower upper
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# generated device centred on (x, y), renamed BLOCK_NAME
# turned = 1 rotates it by 90 degrees clockwise: the generator's left
# source/drain comes to the top, its right one to the bottom, its top gate
# contact to the right and its bottom one to the left.
# A device drawn with one gate contact is shifted by 0.095 um towards the
# missing one; this places its channel on (x, y) all the same.
proc device {name generator x y turned args} {
    set step 0.095
    if {[dict exists $args gate_to_polycont]} {
        set step [expr {$step + ([dict get $args gate_to_polycont] - 0.22) / 2}]
    }
    set shift 0
    if {[dict exists $args topc] && [dict get $args topc] == 0} {set shift $step}
    if {[dict exists $args botc] && [dict get $args botc] == 0} {set shift [expr {-$step}]}
    if {$turned} {
        set x [expr {$x - $shift}]
    } else {
        set y [expr {$y - $shift}]
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set def [lindex [instance list celldef $name] 0]
    delete
    box values $x $y $x $y
    if {$turned} {
        getcell $def 90 child 0 0
    } else {
        getcell $def child 0 0
    }
    identify $name
    cellname rename $def ${::block}_[string tolower $name]
    select clear
}

# Terminal bars of a one-finger device of width w and length l centred on
# (x, y): sdl and sdr are the generator's left and right source/drain, gt and
# gb its top and bottom gate contacts. Returns {x1 y1 x2 y2} on m1 or m2.
proc term {x y w l turned which {layer m1}} {
    set hl [expr {$l / 2.0}]
    set hw [expr {$w / 2.0}]
    if {$layer eq "m1"} {
        set sd [list [expr {$hl + 0.04}] [expr {$hl + 0.34}] [expr {max($hw - 0.07, 0.105)}]]
        set g [list [expr {max($hl - 0.06, 0.215)}] [expr {$hw + 0.115}] [expr {$hw + 0.325}]]
    } else {
        set sd [list [expr {$hl + 0.09}] [expr {$hl + 0.29}] [expr {max($hw - 0.03, 0.145)}]]
        set g [list [expr {max($hl - 0.11, 0.115)}] [expr {$hw + 0.075}] [expr {$hw + 0.365}]]
    }
    lassign $sd a b c
    lassign $g d e f
    switch $which {
        sdl {set r [list [expr {-$b}] [expr {-$c}] [expr {-$a}] $c]}
        sdr {set r [list $a [expr {-$c}] $b $c]}
        gt  {set r [list [expr {-$d}] $e $d $f]}
        gb  {set r [list [expr {-$d}] [expr {-$f}] $d [expr {-$e}]]}
    }
    lassign $r x1 y1 x2 y2
    if {$turned} {
        # (dx, dy) -> (dy, -dx)
        return [list [expr {$x + $y1}] [expr {$y - $x2}] [expr {$x + $y2}] [expr {$y - $x1}]]
    }
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# centre of a terminal bar
proc mid {r} {
    lassign $r x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# p+ substrate tie (vss) or n+ well tie (vdd) strip, 0.3 um of diffusion
# under Metal1, with its contact area 0.2 um short of each end
proc tap {kind x1 y1 x2 y2} {
    set diff [dict get {p hvpsubdiff n hvnsubdiff} $kind]
    set cont [dict get {p hvpsubdiffcont n hvnsubdiffcont} $kind]
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect $cont [expr {$x1 + 0.2}] [expr {$y1 + 0.07}] [expr {$x2 - 0.2}] [expr {$y2 - 0.07}]
    } else {
        rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.2}] [expr {$x2 - 0.07}] [expr {$y2 - 0.2}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

# row of Via1 along a rail from x1 to x2 at height y, 0.2 um short of each end
proc via1_row {x1 x2 y} {
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.29} {set x [expr {$x + 0.8}]} {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# The whole block is thick-oxide: Magic draws the marker over the given
# rectangles besides its own, so that leaves placed side by side in the
# pixel give one marker instead of pieces closer than TGO.e.
proc thick_oxide {args} {
    hints THKOX {*}$args
}

# extra marker rectangles of a generated layer (THKOX, PSD)
proc hints {layer args} {
    set values {}
    foreach r $args {
        foreach v $r {lappend values [expr {round($v / 0.005)}]}
    }
    units internal
    property MASKHINTS_$layer [join $values]
    units microns
}

# labelled port on a metal rectangle
proc pin {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    select clear
    select area label
    port make $index
    select clear
}

# Floorplan of the change detector's column, shared by the three leaves, which
# the pixel places on one origin: the comparators' devices sit in the change
# amplifier's footprint, under its MIM array and shield.
# Input NMOS (turned, gates across the column) and PMOS loads share columns:
# ON comparator, change amplifier, OFF comparator.
set ::col_on 3.12
set ::col_amp 6.42
set ::col_off 9.72
# narrow columns beside them for the comparators' small devices
set ::side_on 0.885
set ::side_off 11.955
# rows: NMOS from the vss rail up to 14.08, n-well from 14.7, loads centred
# on 17.66, the comparators' other PMOS above them, vdd rail at the top
set ::height 28.4
set ::width 12.84
set ::nmos_bottom 1.4
set ::well_bottom 14.7
set ::load_y 17.66
set ::band_y 22.77
set ::band2_y 26.21
set ::ntap_y 27.6
# rails are shared by abutment: each leaf draws its own stretch of both
set ::vss_cut {4.77 8.07}
set ::vdd_cut {5.9 7.0}

# vss rail from x1 to x2 with a p+ tie under it, and the vdd rail with an n+
# tie below it, the tie 0.62 inside the well
proc vss_rail {x1 x2} {
    rect m1 $x1 0 $x2 0.6
    rect m2 $x1 0 $x2 0.6
    via1_row $x1 $x2 0.3
    tap p $x1 0.15 $x2 0.45
}
proc vdd_rail {x1 x2 {tie 1}} {
    set top $::height
    rect m1 $x1 [expr {$top - 0.6}] $x2 $top
    rect m2 $x1 [expr {$top - 0.6}] $x2 $top
    via1_row $x1 $x2 [expr {$top - 0.3}]
    if {$tie} {
        set t $::ntap_y
        tap n [expr {$x1 + 0.62}] [expr {$t - 0.15}] [expr {$x2 - 0.62}] [expr {$t + 0.15}]
        rect m1 [expr {$x1 + 0.62}] [expr {$t - 0.2}] [expr {$x2 - 0.62}] $top
    }
}
