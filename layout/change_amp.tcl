# bhinna-pixel change amplifier: C1 and C2 on MIM over the amplifier, its load
# and the reset switch. The comparators are drawn into the same footprint.

set block change_amp
source [file join [file dirname [info script]] common.tcl]

set out build/layout
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}
file mkdir $out
set out [file normalize $out]
foreach stale [glob -nocomplain $out/${block}.mag $out/${block}_*.mag] {file delete $stale}

load $block -silent
box values 0 0 0 0

# via stack from a MIM plate layer down to a Metal3 landing at (x, y)
# The taps sit beyond the shield's edge, so no Metal4 opening is needed.
proc plate_tap {layer x y} {
    if {$layer eq "m6"} {
        rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
    foreach type {via4 via3} {via $type $x $y}
}

# MIM array geometry
# TopMetal1 plates are cut to their 1.64 um minimum width, so plates of
# different nets are 1.64 um apart with only 0.68 um between the MIMs. The
# gaps above and below C2 are 3.96 um, room for a 1.64 um TopMetal1 channel
# with 1.64 um either side: vdiff leaves through the lower one, vsf through
# the upper one. The corner dummies sit on Metal5 islands of their own, 0.24
# um clear of the plate, which moves them out by 0.76 um diagonally, and
# their ties to the shield reach 1.56 um beyond them.
set unit 2.6
set plate 1.64
set inset [expr {($unit - $plate) / 2}]
set gap [expr {$plate - 2 * $inset}]
set channel [expr {3 * $plate - 2 * $inset}]
set margin 0.6
set space5 0.24
set shift [expr {2 * $margin + $space5 - $gap}]
set tie 1.56
# room beside the plate for the vsf and vdiff taps
set x0 1.24
# centred in the shared floorplan's height
set lift [expr {($height - 26.92) / 2}]
set cols {}
foreach c {0 1 2} {
    lappend cols [expr {$x0 + $margin + $unit / 2 + $c * ($unit + $gap)}]
}
set rows {}
set y [expr {$tie + $shift + $unit / 2 + $lift}]
foreach step [list 0 [expr {$unit + $gap}] [expr {$unit + $channel}] [expr {$unit + $channel}] [expr {$unit + $gap}]] {
    set y [expr {$y + $step}]
    lappend rows $y
}
set plate_left $x0
set plate_right [expr {[lindex $cols 2] + $unit / 2 + $margin}]
set plate_bottom [expr {[lindex $rows 0] - $unit / 2 - $margin}]
set plate_top [expr {[lindex $rows 4] + $unit / 2 + $margin}]

# C2 in the centre, C1 point-symmetric around it, dummies in the corners tied
# to vss (rows from the bottom)
set pattern {
    dummy C1 dummy
    C1    C1 C1
    C1    C2 C1
    C1    C1 C1
    dummy C1 dummy
}

# plate layer of each net
# The floating node must be the MIMs' second terminal, the Metal5 bottom
# plate: the kit's model puts its series resistor on the top plate.
array set plate_layer {float m5 vsf m6 vdiff m6}

proc col {c} {lindex $::cols $c}
proc row {r} {lindex $::rows $r}
proc half {} {expr {$::plate / 2}}
proc dummy_at {c r} {
    list [expr {[col $c] + ($c - 1) * $::shift}] [expr {[row $r] + ($r - 2) / 2 * $::shift}]
}

# MIM units
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit w $unit l $unit cap_surround $inset
select cell unit
set unit_def [lindex [instance list celldef unit] 0]
delete
set index 0
foreach kind $pattern {
    set c [expr {$index % 3}]
    set r [expr {$index / 3}]
    lassign [list [col $c] [row $r]] x y
    if {$kind eq "dummy"} {lassign [dummy_at $c $r] x y}
    box values $x $y $x $y
    getcell $unit_def child 0 0
    identify [string tolower $kind]_${c}_$r
    incr index
}
cellname rename $unit_def change_amp_unit

# floating node: one bottom plate under the whole array, clear of the dummies
rect $plate_layer(float) $plate_left $plate_bottom $plate_right $plate_top
set reach [expr {$unit / 2 + $margin + $space5}]
foreach c {0 2} {
    foreach r {0 4} {
        lassign [dummy_at $c $r] x y
        clear $plate_layer(float) [expr {$c ? $x - $reach : $plate_left}] [expr {$r ? $y - $reach : $plate_bottom}] \
            [expr {$c ? $plate_right : $x + $reach}] [expr {$r ? $plate_top : $y + $reach}]
    }
}

# slot in the plate under the vdiff channel, to keep C2's wiring off the floating node
set slot_bottom [expr {[row 1] + $unit / 2 + $margin}]
set slot_top [expr {[row 2] - $unit / 2 - $margin}]
clear $plate_layer(float) [expr {[col 1] - [half] - 0.56}] $slot_bottom $plate_right $slot_top

# vsf on C1's top plates
set vsf $plate_layer(vsf)
set left [expr {[col 0] - [half]}]
set right [expr {[col 2] + [half]}]
rect $vsf $left [expr {[row 1] - [half]}] $right [expr {[row 1] + [half]}]
rect $vsf $left [expr {[row 3] - [half]}] $right [expr {[row 3] + [half]}]
rect $vsf $left [expr {[row 1] - [half]}] [expr {[col 0] + [half]}] [expr {[row 3] + [half]}]
rect $vsf [expr {[col 2] - [half]}] [expr {[row 2] - [half]}] $right [expr {[row 3] + [half]}]
rect $vsf [expr {[col 1] - [half]}] [expr {[row 0] - [half]}] [expr {[col 1] + [half]}] [expr {[row 1] + [half]}]
rect $vsf [expr {[col 1] - [half]}] [expr {[row 3] - [half]}] [expr {[col 1] + [half]}] [expr {[row 4] + [half]}]

# vsf exit to the right, above C2
set vsf_y [expr {([row 2] + [row 3]) / 2}]
rect $vsf $right [expr {$vsf_y - [half]}] $width [expr {$vsf_y + [half]}]
plate_tap $vsf [expr {$width - 0.63}] $vsf_y

# vdiff on C2's top plate, out through the channel below it
set vdiff $plate_layer(vdiff)
set vdiff_y [expr {([row 1] + [row 2]) / 2}]
rect $vdiff [expr {[col 1] - [half]}] [expr {$vdiff_y - [half]}] [expr {[col 1] + [half]}] [expr {[row 2] + [half]}]
rect $vdiff [expr {[col 1] - [half]}] [expr {$vdiff_y - [half]}] $width [expr {$vdiff_y + [half]}]
plate_tap $vdiff [expr {$width - 0.63}] $vdiff_y

# corner dummies: both plates to the shield beyond the outer edge
# A TopVia1 area must be drawn 0.62 um wide: Magic writes one 0.42 um via
# inside it with the 0.1 um Metal5 border.
foreach c {0 2} {
    foreach r {0 4} {
        set side [expr {($r - 2) / 2}]
        lassign [dummy_at $c $r] x y
        set edge [expr {$y + $side * $unit / 2}]
        set near [expr {$edge + $side * 0.62}]
        set far [expr {$edge + $side * 1.24}]
        set outer [expr {$edge + $side * $tie}]
        rect m6 [expr {$x - [half]}] [expr {min($y, $outer)}] [expr {$x + [half]}] [expr {max($y, $outer)}]
        rect m5 [expr {$x - 0.31}] [expr {min($edge, $far)}] [expr {$x + 0.31}] [expr {max($edge, $far)}]
        rect via5 [expr {$x - 0.31}] [expr {min($near, $far)}] [expr {$x + 0.31}] [expr {max($near, $far)}]
        via via4 $x [expr {($near + $far) / 2}]
    }
}

# transistors
# Amplifier and load turned in the middle column, in line with the
# comparators' inputs and loads; the switch above the amplifier.
# The amplifier is drawn as the ON comparator's input, three fingers of 2/2
# at the same height, with its gate contacts on the right only and no vias on
# them, so the floating node stays on Metal1 and off the left side.
set x $col_amp
set y_amp [expr {$nmos_bottom + 3.72}]
set y_l $load_y
set small {nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0 gate_to_polycont 0.25}
device Mamp sg13_hv_nmos $x $y_amp 1 w 2 l 2 nf 3 m 1 guard 0 botc 0 viagate 0
# its strips from the bottom: source, drain, source, drain
set strips [list [expr {$y_amp - 3.57}] [expr {$y_amp - 1.19}] [expr {$y_amp + 1.19}] [expr {$y_amp + 3.57}]]
device Mload sg13_hv_pmos $x $y_l 1 w 2 l 4 nf 1 m 1 guard 0 botc 0
set x_rst 6.9
set y_rst 9.35
device Mrst sg13_hv_nmos $x_rst $y_rst 0 w 0.3 l 0.45 {*}$small botc 0

# supplies and ties
vss_rail {*}$vss_cut
vdd_rail {*}$vdd_cut 0
rect nwell 5.0 $well_bottom 7.9 $height
tap n 6.0 [expr {$ntap_y - 0.15}] 6.9 [expr {$ntap_y + 0.15}]
rect m1 6.0 [expr {$ntap_y - 0.2}] 6.9 $height

# vss: amplifier's lower source to the rail, its upper source over Metal3
foreach dx {-0.55 0.55} {
    rect m1 [expr {$x + $dx - 0.15}] 0.5 [expr {$x + $dx + 0.15}] [lindex $strips 0]
}
foreach y [list [lindex $strips 0] [lindex $strips 2]] {
    via via2 [expr {$x + 0.63}] $y 0.1 0.1
}
path m3 0.3 [expr {$x + 0.63}] [lindex $strips 0] [expr {$x + 0.63}] [lindex $strips 2]

# vdd: load source over Metal3 to the rail
set x_vdd 7.05
via via2 $x_vdd [expr {$y_l + 2.19}] 0.1 0.1
path m3 0.3 $x_vdd [expr {$y_l + 2.19}] $x_vdd [expr {$height - 0.3}]
via via2 $x_vdd [expr {$height - 0.3}] 0.2 0.2

# shield under the array, open only for the floating node
rect m4 $plate_left 0 $plate_right $height
foreach c {0 2} {
    lassign [dummy_at $c 0] xd
    rect m4 [expr {$xd - $unit / 2 - $margin}] 0 [expr {$xd + $unit / 2 + $margin}] $plate_bottom
    rect m4 [expr {$xd - $unit / 2 - $margin}] $plate_top [expr {$xd + $unit / 2 + $margin}] $height
}
foreach xt {5.3 7.6} {
    via via2 $xt 0.3
    via via3 $xt 0.3
}

# floating node: the three gate contacts on the right, joined on Metal1 as
# in the ON comparator, and the bar on up to the switch's right end; the
# stack to the plate sits on the bar between the two upper strips and comes
# down through the shield there. Its Metal1 and Metal2 pads are narrow, to
# keep clear of the strips and of the OFF comparator's vss riser.
set float_x 7.5
set float_y [expr {$y_amp + 2.38}]
rect m1 [expr {$x + 1.115}] [expr {$y_amp - 3.32}] [expr {$x + 1.325}] [expr {$y_rst + 0.105}]
rect m1 [expr {$x_rst + 0.265}] [expr {$y_rst - 0.105}] [expr {$x + 1.325}] [expr {$y_rst + 0.105}]
clear m4 [expr {$float_x - 0.6}] [expr {$float_y - 0.6}] [expr {$float_x + 0.6}] [expr {$float_y + 0.6}]
via via1 $float_x $float_y 0.15 0.27
foreach type {via2 via3 via4} {via $type $float_x $float_y}

# vdiff: amplifier drains joined over Metal3 as in the ON comparator, the
# upper drain up to the switch's left end, the lower drain to the ON
# comparator's gate bar on Metal1, up on Metal2 to the load, and over Metal3
# to C2's tap
set x_d [expr {$x - 0.62}]
foreach y [list [lindex $strips 1] [lindex $strips 3]] {
    via via2 $x_d $y 0.1 0.1
}
path m3 0.3 $x_d [lindex $strips 1] $x_d [lindex $strips 3]
set y_d [lindex $strips 1]
rect m1 [expr {$x_rst - 0.565}] [lindex $strips 3] [expr {$x_rst - 0.265}] [expr {$y_rst + 0.105}]
rect m1 4.235 [expr {$y_d - 0.15}] [expr {$x - 0.85}] [expr {$y_d + 0.15}]
set x_vd 4.85
via via1 $x_vd $y_d 0.15 0.15
path m2 0.2 $x_vd $y_d $x_vd [expr {$y_l - 2.19}]
via via1 $x_vd [expr {$y_l - 2.19}] 0.15 0.15
rect m1 $x_vd [expr {$y_l - 2.34}] [expr {$x - 0.85}] [expr {$y_l - 2.04}]
via via2 $x_vd $vdiff_y 0.1 0.2
path m3 0.3 $x_vd $vdiff_y [expr {$width - 0.63}] $vdiff_y

# rst: the switch's gate contact faces up, away from the floating node, and
# rst goes straight up to Metal3, right past the floating node's bar, and
# down to its track to the right edge
set y_rw 9.45
set y_rg [expr {$y_rst + 0.45}]
set x_rj 8.4
rect m1 [expr {$x_rst - 0.215}] [expr {$y_rst + 0.295}] [expr {$x_rst + 0.215}] [expr {$y_rst + 0.6}]
via via1 $x_rst $y_rg 0.24 0.15
via via2 $x_rst $y_rg 0.24 0.15
path m3 0.3 $x_rst $y_rg $x_rj $y_rg $x_rj $y_rw [expr {$width - 0.15}] $y_rw

# ports in the subcircuit's order
pin vdd 1 m2 [lindex $vdd_cut 0] [expr {$height - 0.6}] [lindex $vdd_cut 1] $height
pin vss 2 m2 [lindex $vss_cut 0] 0 [lindex $vss_cut 1] 0.6
pin vsf 3 m3 [expr {$width - 0.83}] [expr {$vsf_y - 0.2}] [expr {$width - 0.43}] [expr {$vsf_y + 0.2}]
pin vdiff 4 m3 [expr {$width - 0.83}] [expr {$vdiff_y - 0.2}] [expr {$width - 0.43}] [expr {$vdiff_y + 0.2}]
pin rst 5 m3 [expr {$width - 0.6}] [expr {$y_rw - 0.15}] $width [expr {$y_rw + 0.15}]
pin vb_diff 6 m2 [expr {$x + 1.075}] [expr {$y_l - 0.3}] [expr {$x + 1.365}] [expr {$y_l + 0.3}]

hints PSD [list 5.0 14.95 7.9 [expr {$ntap_y - 0.4}]]
thick_oxide [list 0 0 $width $height]

cellname delete (UNNAMED)
cd $out
writeall force
gds write $block
quit -noprompt
