# bhinna-pixel OFF comparator: drawn into the right part of the change
# amplifier's footprint, under its MIM array and Metal4 shield (Metal1 to
# Metal3 only). The pixel places it on the change amplifier's origin.

set block comparator_off
source [file join [file dirname [info script]] common.tcl]

set out build/layout
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}
file mkdir $out
set out [file normalize $out]
foreach stale [glob -nocomplain $out/${block}.mag $out/${block}_*.mag] {file delete $stale}

load $block -silent
box values 0 0 0 0

set x $col_off
set xs $side_off

# devices
set small {nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0}
set narrow [concat $small gate_to_polycont 0.25]
# input and clamp, turned, each with its gate contact on the left
set y_in 7.74
device Min sg13_hv_nmos $x $y_in 1 w 2 l 12 nf 1 m 1 guard 0 topc 0
device Mclamp sg13_hv_nmos $xs $y_in 1 w 0.3 l 12 {*}$narrow topc 0
set y_low [expr {$y_in - 6.19}]
set y_high [expr {$y_in + 6.19}]
# second stage, hold pull-down and output NMOS between the amplifier and the
# input, clear of the change amplifier's devices below them
set x_m2 6.1
set y_m2 12.3
set x_h 7.6
set x_on 5.75
set y_on 10.9
device M2 sg13_hv_nmos $x_m2 $y_m2 0 w 1 l 0.45 {*}$small botc 0
device Mhold sg13_hv_nmos $x_h $y_m2 0 w 0.3 l 0.45 {*}$narrow botc 0
device Moutn sg13_hv_nmos $x_on $y_on 0 w 0.6 l 0.45 {*}$small topc 0
# PMOS: load and output pull-up as in the ON comparator, mirrored; the
# regeneration load above the load, the second stage's load turned above the
# pull-up, and the regeneration device above the regeneration load
set y_l $load_y
device Mload sg13_hv_pmos $x $y_l 1 w 2 l 4 nf 1 m 1 guard 0 topc 0
device Moutp sg13_hv_pmos $xs [expr {$y_l + 1.0}] 1 w 0.3 l 6 {*}$narrow botc 0
set x_b 8.5
device Mregenload sg13_hv_pmos $x_b $band_y 0 w 4 l 2 nf 1 m 1 guard 0 topc 0
set x_2l 11.15
set y_2l 24.81
device M2load sg13_hv_pmos $x_2l $y_2l 1 w 2 l 4 nf 1 m 1 guard 0 botc 0
set x_r $x_b
device Mregen sg13_hv_pmos $x_r $band2_y 0 w 0.6 l 0.45 {*}$small botc 0

# supplies and ties
vss_rail [lindex $vss_cut 1] $width
vdd_rail [lindex $vdd_cut 1] $width 0
set tap_right 9.9
tap n [expr {[lindex $vdd_cut 1] + 0.62}] [expr {$ntap_y - 0.15}] $tap_right [expr {$ntap_y + 0.15}]
rect m1 [expr {[lindex $vdd_cut 1] + 0.62}] [expr {$ntap_y - 0.2}] $tap_right $height
rect nwell [expr {[lindex $vdd_cut 1] - 0.16}] $well_bottom $width $height

# vss: input and clamp sources to the rail, the small devices' sources on a
# Metal1 bar below them, fed by a Metal2 riser from the rail
foreach dx {-0.55 0.55} {
    rect m1 [expr {$x + $dx - 0.15}] 0.5 [expr {$x + $dx + 0.15}] $y_low
}
rect m1 [expr {$xs - 0.105}] 0.5 [expr {$xs + 0.105}] $y_low
set y_vss 11.5
rect m1 [expr {$x_m2 - 0.565}] [expr {$y_vss - 0.125}] [expr {$x_h + 0.565}] [expr {$y_vss + 0.125}]
rect m1 [expr {$x_m2 - 0.565}] $y_vss [expr {$x_m2 - 0.265}] $y_m2
rect m1 [expr {$x_h + 0.265}] $y_vss [expr {$x_h + 0.565}] $y_m2
rect m1 [expr {$x_on + 0.265}] $y_on [expr {$x_on + 0.565}] $y_vss
set x_vss [expr {$x_h + 0.415}]
via via1 $x_vss $y_m2 0.105 0.15
path m2 0.2 $x_vss $y_m2 $x_vss 0.3 [expr {[lindex $vss_cut 1] + 0.3}] 0.3

# n1: input and clamp drains and the clamp's gate, up to the load's drain
rect m1 [expr {$x + 0.93}] [expr {$y_high - 0.15}] [expr {$xs + 0.105}] [expr {$y_high + 0.15}]
rect m1 [expr {$xs - 0.505}] [expr {$y_high - 0.35}] [expr {$xs - 0.295}] [expr {$y_high + 0.15}]
rect m1 [expr {$x + 0.2}] [expr {$y_high - 0.1}] [expr {$x + 0.5}] [expr {$y_l - 2.24}]
# and over Metal3 to the second stage's gate
set x_n1 [expr {$x - 0.52}]
via via2 $x_n1 $y_high 0.15 0.15
path m3 0.2 $x_n1 $y_high $x_m2 $y_high
via via2 $x_m2 $y_high 0.15 0.15
path m2 0.2 $x_m2 $y_high $x_m2 [expr {$y_m2 + 0.75}]
rect m1 [expr {$x_m2 - 0.215}] [expr {$y_m2 + 0.615}] [expr {$x_m2 + 0.215}] [expr {$y_m2 + 0.95}]
via via1 $x_m2 [expr {$y_m2 + 0.75}] 0.2 0.15

# n2: second stage and hold drains, down to the output NMOS gate, up over
# Metal3 to the riser at the right edge, the pull-up's gate and the loads
set x_n2 [expr {($x_m2 + $x_h) / 2}]
rect m1 [expr {$x_m2 + 0.45}] [expr {$y_m2 - 0.105}] [expr {$x_h - 0.45}] [expr {$y_m2 + 0.105}]
via via1 $x_n2 $y_m2 0.15 0.105
# the output NMOS's gate contact is reached from below, clear of the out via
set y_og [expr {$y_on - 0.6}]
path m2 0.2 $x_n2 $y_m2 $x_n2 $y_og $x_on $y_og
rect m1 [expr {$x_on - 0.2}] [expr {$y_og - 0.2}] [expr {$x_on + 0.2}] [expr {$y_on - 0.415}]
via via1 $x_on $y_og 0.2 0.2
set y_n2 14.4
path m2 0.2 $x_n2 $y_m2 $x_n2 $y_n2
via via2 $x_n2 $y_n2 0.15 0.15
set x_riser 12.44
path m3 0.2 $x_n2 $y_n2 $x_riser $y_n2
via via2 $x_riser $y_n2 0.2 0.2
via via1 $x_riser $y_n2 0.15 0.2
rect m1 [expr {$x_riser - 0.1}] $y_n2 [expr {$x_riser + 0.1}] [expr {$y_l + 1.0}]
set y_r [expr {$y_l + 1.0}]
via via1 $x_riser $y_r 0.15 0.25
via via2 $x_riser $y_r 0.15 0.25
set y_top [expr {$y_2l + 2.19}]
path m3 0.3 $x_riser $y_r $x_riser [expr {$y_top + 0.05}] [expr {$x_2l + 0.65}] [expr {$y_top + 0.05}]
via via2 [expr {$x_2l + 0.65}] $y_top 0.1 0.1
# second stage's load drain over Metal2 to the regeneration drain
set y_n2r 27.2
path m2 0.2 [expr {$x_2l - 0.85}] $y_top [expr {$x_2l - 0.85}] $y_n2r [expr {$x_r + 0.5}] $y_n2r [expr {$x_r + 0.5}] $band2_y
via via1 [expr {$x_r + 0.5}] $band2_y 0.105 0.15

# out: output NMOS drain up on Metal2, over Metal3 to the pull-up's drain and
# the regeneration gate
via via1 [expr {$x_on - 0.415}] $y_on 0.15 0.105
set y_out 15.05
# its via sits 0.1 um low, clear of the change amplifier's load drain
path m2 0.2 [expr {$x_on - 0.415}] $y_on [expr {$x_on - 0.415}] [expr {$y_out - 0.1}]
via via2 [expr {$x_on - 0.415}] [expr {$y_out - 0.1}] 0.15 0.15
path m3 0.2 [expr {$x_on - 0.415}] $y_out $xs $y_out
via via2 $xs $y_out 0.2 0.2
via via1 $xs $y_out 0.15 0.15
rect m1 [expr {$xs - 0.105}] $y_out [expr {$xs + 0.105}] [expr {$y_l - 2.04}]
set x_out 11.3
set y_g [expr {$band2_y + 0.52}]
set y_cross [expr {$band2_y - 0.2}]
set x_gv [expr {$x_r - 0.9}]
path m3 0.3 $x_out $y_out $x_out $y_cross $x_gv $y_cross $x_gv $y_g
via via2 $x_gv $y_g 0.15 0.25
via via1 $x_gv $y_g 0.15 0.15
rect m1 $x_gv [expr {$y_g - 0.08}] [expr {$x_r + 0.1}] [expr {$y_g + 0.08}]

# vdd: load's source over Metal3 to the regeneration load's source and the
# tie, on Metal1 to the second stage's load and the pull-up's source
rect m1 [expr {$xs - 0.105}] [expr {$y_l + 3.04}] [expr {$xs + 0.105}] [expr {$y_2l - 2.19}]
set x_vdd [expr {$x_b + 1.19}]
via via2 $x_vdd [expr {$y_l + 2.19}] 0.1 0.1
via via2 $x_vdd $band_y 0.1 0.1
path m3 0.3 $x_vdd [expr {$y_l + 2.19}] $x_vdd $band_y
rect m1 [expr {$x_vdd - 0.15}] $band_y [expr {$x_vdd + 0.15}] [expr {$ntap_y - 0.2}]
rect m1 $x_vdd [expr {$y_2l - 2.34}] [expr {$x_2l - 0.9}] [expr {$y_2l - 2.04}]

# nr: regeneration load's drain to the regeneration source
set x_nr [expr {$x_b - 1.19}]
set y_nr [expr {$band_y + 2.8}]
path m2 0.2 $x_nr [expr {$band_y + 1.8}] $x_nr $y_nr [expr {$x_r - 0.415}] $y_nr [expr {$x_r - 0.415}] $band2_y
via via1 [expr {$x_r - 0.415}] $band2_y 0.15 0.15

# vb_th: load's gate contact to the regeneration load's, and over Metal2 to
# the second stage's load, whose contact faces the right edge
rect m1 [expr {$x - 1.325}] [expr {$y_l + 1.9}] [expr {$x - 1.115}] [expr {$band_y - 2.115}]
rect m1 [expr {$x - 1.325}] [expr {$band_y - 2.325}] [expr {$x_b + 0.94}] [expr {$band_y - 2.115}]
set x_vb 12.5
path m2 0.2 [expr {$x_b + 0.8}] [expr {$band_y - 2.29}] $x_vb [expr {$band_y - 2.29}]
rect m2 [expr {$x_2l + 1.2}] [expr {$band_y - 2.39}] [expr {$x_vb + 0.1}] [expr {$y_2l + 1.94}]

# hold: the pull-down's gate contact, up to Metal3
set y_hg [expr {$y_m2 + 0.55}]
via via1 $x_h $y_hg 0.15 0.2
via via2 $x_h $y_hg 0.2 0.2

set y_vd 10.92

# ports in the subcircuit's order
pin vdd 1 m2 [lindex $vdd_cut 1] [expr {$height - 0.6}] $width $height
pin vss 2 m2 [lindex $vss_cut 1] 0 $width 0.6
pin vdiff 3 m2 [expr {$x - 1.325}] [expr {$y_vd - 0.2}] [expr {$x - 1.115}] [expr {$y_vd + 0.2}]
pin hold 4 m3 [expr {$x_h - 0.2}] [expr {$y_hg - 0.2}] [expr {$x_h + 0.2}] [expr {$y_hg + 0.2}]
pin out 5 m3 [expr {$x_out - 0.15}] 15.6 [expr {$x_out + 0.15}] 16.2
pin vb_th 6 m2 [expr {$x - 1.365}] [expr {$y_l - 0.3}] [expr {$x - 1.075}] [expr {$y_l + 0.3}]

hints PSD [list [lindex $vdd_cut 1] 14.95 $width [expr {$ntap_y - 0.2}]]
thick_oxide [list 4.6 0 $width $height]

cellname delete (UNNAMED)
cd $out
writeall force
gds write $block
quit -noprompt
