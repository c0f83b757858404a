# bhinna-pixel ON comparator: drawn into the left part of the change
# amplifier's footprint, under its MIM array and Metal4 shield (Metal1 to
# Metal3 only). The pixel places it on the change amplifier's origin.

set block comparator_on
source [file join [file dirname [info script]] common.tcl]

set out build/layout
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}
file mkdir $out
set out [file normalize $out]
foreach stale [glob -nocomplain $out/${block}.mag $out/${block}_*.mag] {file delete $stale}

load $block -silent
box values 0 0 0 0

set x $col_on
set xs $side_on

# devices
# Small devices carry no vias of their own (their Metal2 would be under its
# minimum area), and the 0.3 um wide ones have their gate contacts 0.03 um
# further out, clear of the source and drain metal (M1.b).
set small {nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0}
set narrow [concat $small gate_to_polycont 0.25]
# Input: three fingers of the amplifier's 2/2 device, gates across the column
set y_in [expr {$nmos_bottom + 3.72}]
device Min sg13_hv_nmos $x $y_in 1 w 2 l 2 nf 3 m 1 guard 0
# its strips from the bottom: source, drain, source, drain
set strips [list [expr {$y_in - 3.57}] [expr {$y_in - 1.19}] [expr {$y_in + 1.19}] [expr {$y_in + 3.57}]]
# n1 clamp above the input
set y_c1 9.55
set y_c2 10.9
device Mclamp1 sg13_hv_nmos $x $y_c1 0 w 0.3 l 2 {*}$narrow
device Mclamp2 sg13_hv_nmos $x $y_c2 0 w 0.3 l 2 {*}$narrow
# second stage and output NMOS in the narrow column, turned: the right gate
# contact only (M2), the left one only (Moutn)
# M2 sits 0.25 um right of the column, so that its 1 um of diffusion clears
# the n2 riser at the left edge.
set y_m2 12.0
set y_on 13.4
set x_m2 [expr {$xs + 0.25}]
device M2 sg13_hv_nmos $x_m2 $y_m2 1 w 1 l 0.45 {*}$small botc 0
device Moutn sg13_hv_nmos [expr {$xs + 0.1}] $y_on 1 w 0.6 l 0.45 {*}$small topc 0
# hold pull-down above the clamps, its gate contact on top
set x_h 3.6
set y_h 12.75
device Mhold sg13_hv_nmos $x_h $y_h 0 w 0.3 l 0.45 {*}$narrow botc 0
# PMOS: load in the loads row, output pull-up beside it, the two vb_th
# devices as one two-finger device above (drains n2 and nr, shared source)
set y_l $load_y
device Mload sg13_hv_pmos $x $y_l 1 w 2 l 4 nf 1 m 1 guard 0 botc 0
# the output pull-up is longer than the load, so it starts level with it and
# runs 2 um further up, clear of the upper device moved to the right
device Moutp sg13_hv_pmos $xs [expr {$y_l + 1.0}] 1 w 0.3 l 6 {*}$narrow topc 0
set x_b 4.35
device Mloads sg13_hv_pmos $x_b $band_y 0 w 4 l 2 nf 2 m 1 guard 0 topc 0
set x_r 2.6
device Mregen sg13_hv_pmos $x_r $band2_y 0 w 0.6 l 0.45 {*}$small botc 0

# supplies and ties
# Magic ends this tie 0.1 um short of the cut, so it is drawn 0.1 um into
# the amplifier's stretch, where both are vss.
vss_rail 0 [expr {[lindex $vss_cut 0] + 0.1}]
vdd_rail 0 [lindex $vdd_cut 0]
rect nwell 0 $well_bottom 6.0 $height

# vss: input's lower source to the rail, its upper source over Metal3
foreach dx {-0.55 0.55} {
    rect m1 [expr {$x + $dx - 0.15}] 0.5 [expr {$x + $dx + 0.15}] [lindex $strips 0]
}
foreach y [list [lindex $strips 0] [lindex $strips 2]] {
    via via2 [expr {$x + 0.63}] $y 0.1 0.1
}
path m3 0.3 [expr {$x + 0.63}] [lindex $strips 0] [expr {$x + 0.63}] [lindex $strips 2]
# riser at the left edge to clamp2, on Metal2 to the second stage and output
rect m1 0.3 0.5 0.5 10.85
rect m1 0.3 10.65 1.95 10.85
via via1 [expr {$x - 1.19}] $y_c2 0.15 0.12
path m2 0.2 [expr {$x - 1.19}] $y_c2 [expr {$x - 1.19}] $y_h $xs $y_h
via via1 $xs $y_h 0.105 0.15
# on to the hold pull-down's left end
path m2 0.2 [expr {$x - 1.19}] $y_h [expr {$x_h - 0.55}] $y_h
rect m1 [expr {$x_h - 0.75}] [expr {$y_h - 0.105}] [expr {$x_h - 0.265}] [expr {$y_h + 0.105}]
via via1 [expr {$x_h - 0.55}] $y_h 0.2 0.105
rect m1 [expr {$xs - 0.105}] [expr {$y_m2 + 0.265}] [expr {$xs + 0.105}] [expr {$y_on - 0.265}]

# n1: input drains, clamp, load drain
set x_n1 [expr {$x - 0.62}]
foreach y [list [lindex $strips 1] [lindex $strips 3]] {
    via via2 $x_n1 $y 0.1 0.1
}
path m3 0.3 $x_n1 [lindex $strips 1] $x_n1 [expr {$y_l - 2.19}]
via via2 $x_n1 [expr {$y_l - 2.19}] 0.1 0.1
# input's upper drain to clamp1's lower gate contact, which joins its left end
rect m1 [expr {$x - 0.9}] [lindex $strips 3] [expr {$x - 0.5}] [expr {$y_c1 - 0.3}]
rect m1 [expr {$x - 1.34}] [expr {$y_c1 - 0.505}] [expr {$x - 0.78}] [expr {$y_c1 + 0.105}]
# second stage gate, from the riser on Metal1
rect m1 [expr {$x_m2 + 0.615}] [expr {$y_m2 + 0.1}] [expr {$x_n1 + 0.15}] [expr {$y_m2 + 0.3}]
via via1 $x_n1 [expr {$y_m2 + 0.2}] 0.15 0.15
via via2 $x_n1 [expr {$y_m2 + 0.2}] 0.2 0.2

# n2 on Metal2 from the riser to the hold pull-down's right end
set y_hn2 13.95
via via1 0.4 $y_hn2 0.15 0.2
rect m1 0.25 $y_on 0.55 $y_hn2
path m2 0.2 0.4 $y_hn2 [expr {$x_h + 0.55}] $y_hn2 [expr {$x_h + 0.55}] $y_h
rect m1 [expr {$x_h + 0.265}] [expr {$y_h - 0.105}] [expr {$x_h + 0.75}] [expr {$y_h + 0.105}]
via via1 [expr {$x_h + 0.55}] $y_h 0.2 0.105

# hold: the pull-down's gate contact, up to Metal3
set y_hg [expr {$y_h + 0.6}]
via via1 $x_h $y_hg 0.12 0.2
rect m1 [expr {$x_h - 0.12}] [expr {$y_h + 0.3}] [expr {$x_h + 0.12}] $y_hg
via via2 $x_h $y_hg 0.2 0.2

# nc: clamp1's right end to clamp2's right end and lower gate contact
rect m1 [expr {$x + 1.18}] [expr {$y_c1 - 0.105}] [expr {$x + 1.34}] [expr {$y_c2 + 0.105}]
rect m1 [expr {$x + 0.78}] [expr {$y_c2 - 0.505}] [expr {$x + 1.34}] [expr {$y_c2 + 0.105}]

# n2: second stage drain, output gates on Metal1, then Metal3 to the upper
# device's n2 finger and the regeneration drain
rect m1 0.3 [expr {$y_m2 - 0.565}] [expr {$xs + 0.105}] [expr {$y_m2 - 0.365}]
# The riser runs on up past the output pull-up and over to the n2 finger on
# Metal1, since Metal3 there would cross out.
set y_n2 [expr {$band_y + 0.23}]
rect m1 0.3 [expr {$y_m2 - 0.565}] 0.5 [expr {$y_n2 + 0.1}]
rect m1 0.3 [expr {$y_n2 - 0.1}] [expr {$x_b - 2.23}] [expr {$y_n2 + 0.1}]
# n2 finger up on Metal1 to the regeneration drain
rect m1 [expr {$x_b - 2.53}] [expr {$band_y + 1.9}] [expr {$x_b - 2.23}] [expr {$band2_y + 0.1}]
rect m1 [expr {$x_b - 2.53}] [expr {$band2_y - 0.1}] [expr {$x_r - 0.4}] [expr {$band2_y + 0.1}]

# out: output drains on Metal1, Metal3 to the regeneration gate
rect m1 [expr {$xs - 0.105}] [expr {$y_on + 0.265}] [expr {$xs + 0.105}] [expr {$y_l - 2.04}]
set x_out 1.6
set y_out 14.7
via via1 $xs $y_out 0.15 0.15
via via2 $xs $y_out 0.2 0.2
set y_g [expr {$band2_y + 0.52}]
path m3 0.3 $xs $y_out $x_out $y_out $x_out $y_g
path m3 0.4 $x_out $y_g 1.1 $y_g
via via1 1.1 $y_g 0.15 0.15
via via2 1.1 $y_g 0.2 0.2
rect m1 0.95 [expr {$y_g - 0.08}] [expr {$x_r - 0.1}] [expr {$y_g + 0.08}]

# vdd: load's source over Metal3 to the upper device's source, output
# pull-up's source on Metal2 to the rail
set x_vdd [expr {$x + 0.68}]
via via2 $x_vdd [expr {$y_l + 2.19}] 0.1 0.1
path m3 0.3 $x_vdd [expr {$y_l + 2.19}] $x_vdd $band_y $x_b $band_y
via via2 $x_b $band_y 0.1 0.1
set y_pt [expr {$y_l + 4.19}]
rect m1 [expr {$xs - 0.105}] [expr {$y_pt - 0.15}] [expr {$xs + 0.105}] [expr {$y_pt + 0.45}]
via via1 $xs $y_pt 0.105 0.15
path m2 0.3 $xs $y_pt 0.5 $y_pt 0.5 [expr {$height - 0.3}]
rect m1 [expr {$x_b - 0.15}] $band_y [expr {$x_b + 0.15}] [expr {$ntap_y - 0.2}]

# nr: upper device's nr finger to the regeneration source
set x_nr [expr {$x_b + 2.38}]
set y_nr [expr {$band_y + 2.75}]
rect m2 [expr {$x_nr - 0.1}] [expr {$band_y + 1.9}] [expr {$x_nr + 0.1}] [expr {$y_nr + 0.1}]
rect m2 [expr {$x_r + 0.315}] [expr {$y_nr - 0.1}] [expr {$x_nr + 0.1}] [expr {$y_nr + 0.1}]
rect m2 [expr {$x_r + 0.315}] [expr {$y_nr - 0.1}] [expr {$x_r + 0.515}] $band2_y
via via1 [expr {$x_r + 0.415}] $band2_y 0.15 0.15

# vb_th: load's gate contact to the upper device's gate contacts
rect m1 [expr {$x + 1.115}] [expr {$y_l + 1.9}] [expr {$x + 1.325}] [expr {$band_y - 2.115}]
rect m1 [expr {$x_b - 2.13}] [expr {$band_y - 2.325}] [expr {$x_b + 2.13}] [expr {$band_y - 2.115}]

# vdiff: the three gate contacts on the right, joined on Metal1, whose
# Metal2 would come too close to the strips' ends
rect m1 [expr {$x + 1.115}] [expr {$y_in - 3.32}] [expr {$x + 1.325}] [expr {$y_in + 3.32}]

# ports in the subcircuit's order
pin vdd 1 m2 0 [expr {$height - 0.6}] [lindex $vdd_cut 0] $height
pin vss 2 m2 0 0 [lindex $vss_cut 0] 0.6
pin vdiff 3 m2 [expr {$x + 1.075}] [expr {$y_in - 0.3}] [expr {$x + 1.365}] [expr {$y_in + 0.3}]
pin hold 4 m3 [expr {$x_h - 0.2}] [expr {$y_hg - 0.2}] [expr {$x_h + 0.2}] [expr {$y_hg + 0.2}]
pin out 5 m3 [expr {$x_out - 0.15}] 15.6 [expr {$x_out + 0.15}] 16.2
pin vb_th 6 m2 [expr {$x + 1.075}] [expr {$y_l - 0.3}] [expr {$x + 1.365}] [expr {$y_l + 0.3}]

# the p+ implant over the whole PMOS part, so that the devices' own leave no holes
hints PSD [list 0 14.95 [lindex $vdd_cut 0] [expr {$ntap_y - 0.2}]]
thick_oxide [list 0 0 [lindex $vdd_cut 0] $height]

cellname delete (UNNAMED)
cd $out
writeall force
gds write $block
quit -noprompt
