# bhinna-pixel change amplifier: C1 and C2 on MIM over the amplifier, reset switch and dummy

units microns
drc off
snap internal

set out build/layout
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}
file mkdir $out
set out [file normalize $out]

load change_amp -silent
box values 0 0 0 0

# helpers

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    erase $layer
}

# one via of the given type centred on (x, y), on metal pads of the minimum area
proc via {type x y} {
    set lower [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $type]
    set upper [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $type]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack from a MIM plate layer down to a Metal2 landing at (x, y)
proc plate_tap {layer x y} {
    if {$layer eq "m6"} {
        rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
    foreach type {via4 via3 via2} {via $type $x $y}
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# generated device with its origin at (x, y), renamed change_amp_NAME
proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set def [lindex [instance list celldef $name] 0]
    delete
    box values $x $y $x $y
    getcell $def child 0 0
    identify $name
    cellname rename $def change_amp_$name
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
set cols {}
foreach c {0 1 2} {
    lappend cols [expr {$x0 + $margin + $unit / 2 + $c * ($unit + $gap)}]
}
set rows {}
set y [expr {$tie + $shift + $unit / 2}]
foreach step [list 0 [expr {$unit + $gap}] [expr {$unit + $channel}] [expr {$unit + $channel}] [expr {$unit + $gap}]] {
    set y [expr {$y + $step}]
    lappend rows $y
}
set plate_left $x0
set plate_right [expr {[lindex $cols 2] + $unit / 2 + $margin}]
set plate_bottom [expr {[lindex $rows 0] - $unit / 2 - $margin}]
set plate_top [expr {[lindex $rows 4] + $unit / 2 + $margin}]
set width [expr {$plate_right + $x0}]
set height [expr {$plate_top + $plate_bottom}]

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

# vsf exit to the left, above C2
set vsf_y [expr {([row 2] + [row 3]) / 2}]
rect $vsf 0 [expr {$vsf_y - [half]}] $left [expr {$vsf_y + [half]}]
plate_tap $vsf 0.63 $vsf_y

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
# amplifier PMOS above its sink at the right edge, default orientation as in the comparators
set sink_x [expr {$width - 4.12}]
set sink_y 2.7
set amp_x $sink_x
set amp_y 7.58
set invp_x 1.695
set rst_x 4.6
set dum_y [expr {$amp_y + 3.08}]
set invn_x 1.6
set invn_y 3.15
device sink sg13_hv_nmos $sink_x $sink_y w 2 l 6 nf 1 m 1 guard 1
device amp sg13_hv_pmos $amp_x $amp_y w 2 l 2 nf 1 m 1 guard 1
# The generator puts the gate contacts of a 0.3 um wide device 0.168 um from
# its drain and source metal. Moving them 0.03 um further out clears M1.b.
set small {w 0.3 l 0.45 nf 1 m 1 guard 1 gate_to_polycont 0.25}
device rst sg13_hv_pmos $rst_x $amp_y {*}$small
device dum sg13_hv_pmos $rst_x $dum_y {*}$small
device invp sg13_hv_pmos $invp_x $amp_y {*}$small
device invn sg13_hv_nmos $invn_x $invn_y w 3 l 0.45 nf 1 m 1 guard 1

# shield under the array, open only for the floating node
rect m4 $plate_left 0 $plate_right $height
foreach c {0 2} {
    lassign [dummy_at $c 0] x
    rect m4 [expr {$x - $unit / 2 - $margin}] 0 [expr {$x + $unit / 2 + $margin}] $plate_bottom
    rect m4 [expr {$x - $unit / 2 - $margin}] $plate_top [expr {$x + $unit / 2 + $margin}] $height
}
set float_x [expr {$rst_x - 0.2}]
set float_y [expr {$amp_y + 1.55}]
clear m4 [expr {$float_x - 0.6}] [expr {$float_y - 0.6}] [expr {$float_x + 0.6}] [expr {$float_y + 0.6}]
plate_tap $plate_layer(float) $float_x $float_y

# Metal1 and Metal2 on the small devices' contacts, up to the minimum areas
foreach {x y} [list $rst_x $amp_y $rst_x $dum_y $invp_x $amp_y] {
    foreach side {-1 1} {
        rect m1 [expr {$x + $side * 0.395}] [expr {$y - 0.2}] [expr {$x + $side * 0.665}] [expr {$y + 0.2}]
    }
}
rect m2 [expr {$invp_x + 0.315}] [expr {$amp_y - 0.145}] [expr {$invp_x + 0.9}] [expr {$amp_y + 0.145}]
rect m2 [expr {$invp_x - 0.115}] [expr {$amp_y + 0.255}] [expr {$invp_x + 0.115}] [expr {$amp_y + 0.9}]
rect m2 [expr {$rst_x - 0.115}] [expr {$amp_y + 0.255}] [expr {$rst_x + 0.115}] [expr {$amp_y + 0.9}]
rect m2 [expr {$rst_x - 0.115}] [expr {$dum_y - 0.9}] [expr {$rst_x + 0.115}] [expr {$dum_y - 0.255}]
rect m2 [expr {$invn_x - 0.115}] [expr {$invn_y - 2.25}] [expr {$invn_x + 0.115}] [expr {$invn_y - 1.575}]

# rails
foreach y [list 0 [expr {$height - 0.6}]] {
    rect m1 0 $y $width [expr {$y + 0.6}]
    rect m2 0 $y $width [expr {$y + 0.6}]
    for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 1.0}]} {
        rect via1 [expr {$x - 0.1}] [expr {$y + 0.2}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    }
}

# shield to vss
foreach x {2.5 9.5} {
    via via2 $x 0.3
    via via3 $x 0.3
}

# vss: sink and inverter NMOS rings and sources
foreach dx {-3.0 0 3.0} {
    rect m1 [expr {$sink_x + $dx - 0.15}] 0.6 [expr {$sink_x + $dx + 0.15}] [expr {$sink_y - 1.51}]
}
rect m1 [expr {$sink_x + 3.28}] [expr {$sink_y - 0.3}] [expr {$sink_x + 3.68}] [expr {$sink_y + 0.3}]
rect m1 [expr {$invn_x - 0.15}] 0.6 [expr {$invn_x + 0.15}] [expr {$invn_y - 2.01}]
rect m1 [expr {$invn_x + 0.5}] [expr {$invn_y - 0.3}] [expr {$invn_x + 0.9}] [expr {$invn_y + 0.3}]

# vdd: PMOS rings joined, amplifier and inverter sources, trunk to the top rail
rect m1 [expr {$amp_x + 1.28}] [expr {$amp_y - 0.3}] [expr {$amp_x + 1.68}] [expr {$amp_y + 0.3}]
rect m1 [expr {$amp_x + 1.68}] [expr {$amp_y - 0.3}] [expr {$amp_x + 2.38}] [expr {$amp_y + 0.3}]
rect m1 [expr {$amp_x + 1.98}] [expr {$amp_y - 0.3}] [expr {$amp_x + 2.38}] $height
rect m1 [expr {$invp_x + 0.5}] [expr {$amp_y - 0.105}] [expr {$invp_x + 0.9}] [expr {$amp_y + 0.105}]
rect m1 [expr {$invp_x + 0.9}] [expr {$amp_y + 0.5}] [expr {$rst_x - 0.9}] [expr {$amp_y + 0.8}]
rect m1 [expr {$rst_x + 0.9}] [expr {$amp_y + 0.5}] [expr {$amp_x - 1.7}] [expr {$amp_y + 0.8}]
rect m1 [expr {$rst_x + 0.6}] [expr {$amp_y + 0.7}] [expr {$rst_x + 0.9}] [expr {$dum_y - 0.7}]

# vdiff: reset switch, amplifier and sink drains, C2's tap and the pad at the right edge
rect m2 [expr {$rst_x + 0.315}] [expr {$amp_y - 0.145}] [expr {$amp_x - 1.09}] [expr {$amp_y + 0.145}]
rect m2 [expr {$rst_x + 0.6}] [expr {$sink_y - 0.12}] [expr {$rst_x + 0.84}] [expr {$amp_y + 0.145}]
rect m2 [expr {$rst_x + 0.6}] [expr {$sink_y - 0.12}] [expr {$sink_x - 3.09}] [expr {$sink_y + 0.12}]
set vdiff_wire [expr {($sink_y + $amp_y) / 2}]
rect m2 [expr {$rst_x + 0.6}] [expr {$vdiff_wire - 0.12}] [expr {$width - 0.33}] [expr {$vdiff_wire + 0.12}]
rect m2 [expr {$width - 0.57}] [expr {$vdiff_wire - 0.12}] [expr {$width - 0.33}] [expr {$vdiff_y + 0.3}]
set vdiff_pad [list [expr {$width - 0.6}] [expr {$vdiff_wire - 0.3}] $width [expr {$vdiff_wire + 0.3}]]
rect m2 {*}$vdiff_pad

# floating node: reset switch drain, dummy, amplifier gate
rect m2 [expr {$rst_x - 1.0}] [expr {$amp_y - 0.145}] [expr {$rst_x - 0.315}] [expr {$amp_y + 0.145}]
rect m2 [expr {$rst_x - 1.0}] [expr {$amp_y - 0.145}] [expr {$rst_x - 0.76}] [expr {$dum_y + 0.145}]
rect m2 [expr {$rst_x - 1.0}] [expr {$dum_y - 0.145}] [expr {$rst_x - 0.315}] [expr {$dum_y + 0.145}]
rect m2 [expr {$rst_x - 1.0}] [expr {$float_y - 0.3}] [expr {$float_x + 0.3}] [expr {$float_y + 0.3}]
rect m2 [expr {$rst_x - 1.0}] [expr {$float_y + 0.06}] [expr {$amp_x + 0.12}] [expr {$float_y + 0.3}]
rect m2 [expr {$amp_x - 0.89}] [expr {$amp_y + 1.075}] [expr {$amp_x + 0.89}] [expr {$float_y + 0.3}]
rect m2 [expr {$rst_x + 0.315}] [expr {$dum_y - 0.145}] [expr {$rst_x + 1.14}] [expr {$dum_y + 0.145}]
rect m2 [expr {$rst_x + 0.9}] [expr {$float_y + 0.06}] [expr {$rst_x + 1.14}] [expr {$dum_y + 0.145}]

# rst_b: reset switch and inverter gates, pad at the bottom
set rstb_wire [expr {$amp_y - 1.18}]
rect m2 [expr {$invn_x - 0.115}] [expr {$rstb_wire - 0.12}] [expr {$rst_x + 0.115}] [expr {$rstb_wire + 0.12}]
rect m2 [expr {$rst_x - 0.115}] [expr {$rstb_wire - 0.12}] [expr {$rst_x + 0.115}] [expr {$amp_y - 0.255}]
rect m2 [expr {$invp_x - 0.115}] [expr {$rstb_wire - 0.12}] [expr {$invp_x + 0.115}] [expr {$amp_y - 0.255}]
rect m2 [expr {$invn_x - 0.115}] [expr {$invn_y + 1.575}] [expr {$invn_x + 0.115}] [expr {$rstb_wire + 0.12}]
set rstb_x 3.82
rect m2 [expr {$rstb_x - 0.12}] 1.41 [expr {$rstb_x + 0.12}] [expr {$rstb_wire + 0.12}]
set rstb_pad [list [expr {$rstb_x - 0.3}] 0.81 [expr {$rstb_x + 0.3}] 1.41]
rect m2 {*}$rstb_pad

# rst: inverter drains to the dummy gate
rect m2 0.6 [expr {$amp_y - 0.145}] [expr {$invp_x - 0.315}] [expr {$amp_y + 0.145}]
rect m2 0.6 [expr {$invn_y - 0.12}] [expr {$invn_x - 0.315}] [expr {$invn_y + 0.12}]
set rst_wire [expr {$dum_y + 1.66}]
rect m2 0.6 [expr {$invn_y - 0.12}] 0.84 [expr {$rst_wire + 0.12}]
rect m2 0.6 [expr {$rst_wire - 0.12}] [expr {$rst_x + 0.115}] [expr {$rst_wire + 0.12}]
rect m2 [expr {$rst_x - 0.115}] [expr {$dum_y + 0.255}] [expr {$rst_x + 0.115}] [expr {$rst_wire + 0.12}]

# vb_diff: pad on the sink's lower gate contact
set vbdiff_pad [list [expr {$sink_x - 2.2}] 0.81 [expr {$sink_x - 1.6}] 1.41]
rect m2 {*}$vbdiff_pad

# vsf: pad at the left edge below its tap
set vsf_pad [list 0 [expr {$vsf_y - 1.6}] 0.6 [expr {$vsf_y - 1.0}]]
rect m2 {*}$vsf_pad
rect m2 0.33 [expr {$vsf_y - 1.6}] 0.6 $vsf_y

# ports in the subcircuit's order
set index 1
foreach {net area} [list \
        vdd [list 0 [expr {$height - 0.6}] $width $height] \
        vss [list 0 0 $width 0.6] \
        vsf $vsf_pad vdiff $vdiff_pad rst_b $rstb_pad vb_diff $vbdiff_pad] {
    box values {*}$area
    label $net c m2
    select clear
    select area label
    port make $index
    incr index
}
select clear

# Magic's start-up cell would be written too
cellname delete (UNNAMED)
cd $out
writeall force
gds write change_amp
quit -noprompt
