# bhinna-pixel core: the five blocks placed and wired
units microns
drc off

set out build/layout
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}
file mkdir $out
cd $out
file delete -force pixel.mag

load pixel -silent
cellname delete (UNNAMED)

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Manhattan path of the given width through the listed points, square ends
proc path {layer width args} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# one via centred on (x, y), on 0.4 um pads of both metals
# A via onto a leaf's narrow wire leaves out the lower pad, which would reach
# the wire's neighbours.
proc via {type x y {lower_pad 1}} {
    lassign [dict get {via2 {m2 m3} via3 {m3 m4}} $type] lower upper
    set layers [expr {$lower_pad ? [list $lower $upper] : [list $upper]}]
    foreach layer $layers {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# leaf placed by its origin, so that its lower-left corner lands on (x, y)
# Placing by the bounding box would not do: the comparator's sink cell reaches
# 0.04 um past both its side edges, and the abutments would open.
# A leaf turned 90 degrees counterclockwise has its origin at the lower
# right, one leaf height further right.
proc place {cell name x y {turned_height 0}} {
    global placed
    if {$turned_height > 0} {
        box values [expr {$x + $turned_height}]um ${y}um [expr {$x + $turned_height}]um ${y}um
        getcell $cell 270 child 0 0
    } else {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0
    }
    identify $name
    select clear
    set placed($name) [list $x $y $turned_height]
}

# a leaf's own coordinates in the pixel
proc at {name x y} {
    lassign $::placed($name) x0 y0 turned_height
    if {$turned_height > 0} {
        return [list [expr {$x0 + $turned_height - $y}] [expr {$y0 + $x}]]
    }
    list [expr {$x0 + $x}] [expr {$y0 + $y}]
}

# floorplan
# The comparators sit right of the change amplifier, 0.31 um higher, so that
# the three PMOS share one row (y = 7.58) and the three sinks another (2.70).
# The 0.38 um gap above them and the 0.35 um gap above the reset switch keep
# the thick-oxide markers 0.86 um apart. The follower is turned so that it
# fits between the change amplifier and the photoreceptor, its vdd rail
# against the change amplifier and its vss rail against the photoreceptor.
set amp_width 12.84
set cmp_width 8.24
set cmp_height 9.76
set rs_width 16.5
set rs_height 7.75
set sf_width 9.76
set sf_height 4.9
set pr_width 12.1
set pr_height 11.15
set row_shift 0.31
set rs_y [expr {$row_shift + $cmp_height + 0.38}]
set top_y [expr {$rs_y + $rs_height + 0.35}]
set pr_x [expr {$amp_width + $sf_height}]
set width [expr {$pr_x + $pr_width}]
set height [expr {$top_y + $pr_height}]

place change_amp Xamp 0 0
place comparator Xon $amp_width $row_shift
place comparator Xoff [expr {$amp_width + $cmp_width}] $row_shift
place reset_switch Xrs $amp_width $rs_y
place source_follower Xsf $amp_width $top_y $sf_height
place photoreceptor Xpr $pr_x $top_y

# vss
# The change amplifier's rail meets the comparators' by abutment. The reset
# switch and the photoreceptor join them through a strap along the right edge.
set strap_x [expr {$width - 0.28}]
set cmp_right [expr {$amp_width + 2 * $cmp_width}]
set rs_right [expr {$amp_width + $rs_width}]
foreach layer {m1 m2} {
    rect $layer $strap_x $row_shift $width [expr {$top_y + 0.5}]
    rect $layer $cmp_right $row_shift $width [expr {$row_shift + 0.5}]
}
rect m1 $rs_right $rs_y $width [expr {$rs_y + 0.7}]
rect m2 $rs_right [expr {$rs_y + 0.15}] $width [expr {$rs_y + 0.55}]

# vdd
# The comparators' rail and the reset switch's strap reach the change
# amplifier's vdd trunk (x 10.7 to 11.1) on Metal1. The follower's rail meets
# the change amplifier's top rail by abutment, and a rail over the follower
# joins it to the photoreceptor's.
set trunk_x 10.7
rect m1 $trunk_x [expr {$row_shift + $cmp_height - 0.6}] $amp_width [expr {$row_shift + $cmp_height}]
rect m1 $trunk_x [expr {$rs_y + 6.7}] $amp_width [expr {$rs_y + 7.2}]
set sf_top [expr {$top_y + $sf_width}]
foreach layer {m1 m2} {
    rect $layer $amp_width $sf_top [expr {$amp_width + 0.6}] [expr {$height - 0.6}]
    rect $layer $amp_width [expr {$height - 0.6}] $pr_x $height
}

# vdiff, change amplifier's riser to the comparators' line
rect m2 [expr {$amp_width - 0.57}] [expr {$row_shift + 8.45}] [expr {$amp_width + 0.4}] [expr {$row_shift + 8.75}]

# vpr
lassign [at Xsf 1.78 3.765] x1 y1
lassign [at Xpr 1.37 3.9] x2 y2
via via2 $x1 $y1
via via2 $x2 $y2
path m3 0.3 $x1 $y1 $x2 $y1 $x2 $y2

# vsf, over the change amplifier to its tap at the left edge
# The route stays on Metal3, under the change amplifier's shield.
lassign [at Xsf 3.38 1.89] x1 y1
via via2 $x1 $y1
path m3 0.3 $x1 $y1 0.63 $y1 0.63 16.74

# on and off_b
# Both come up on Metal4 across the port tracks. on lands on the reset switch's
# on track 1.8 um left of its comparator's output, because right under the
# off_b pad it picked up 0.18 fF from off_b. off_b comes over the PMOS row on
# Metal3, above the Schmitt trigger's Metal2, and down onto its pad.
lassign [at Xon 7.79 4.65] x1 y1
lassign [at Xrs 6.0 3.15] x2 y2
via via2 $x1 $y1
via via3 $x1 $y1
path m4 0.3 $x1 $y1 $x2 $y1 $x2 $y2
via via3 $x2 $y2
via via2 $x2 $y2 0

lassign [at Xoff 7.79 4.65] x1 y1
lassign [at Xrs 7.1 4.25] x2 y2
set y_high [expr {$rs_y + 6.2}]
via via2 $x1 $y1
via via3 $x1 $y1
path m4 0.3 $x1 $y1 $x1 $y_high
via via3 $x1 $y_high
path m3 0.3 $x1 $y_high $x2 $y_high $x2 $y2
via via2 $x2 $y2

# rst_b, onto the change amplifier's rst_b wire
# Keep this route 1.75 um or more from the floating node's wiring. rst_b still
# rises about 1.3 V after the switch opens, so each 0.01 fF it adds to the
# floating node is about 1.2 mV of release offset. This route adds 0.045 fF,
# and 0.071 fF when it came down 1 um away.
lassign [at Xrs 1.25 4.9] x1 y1
set x2 1.75
set y2 6.4
via via2 $x1 $y1
via via2 $x2 $y2 0
path m3 0.2 $x1 $y1 $x2 $y1 $x2 $y2

# ports
# Every port has a Metal3 or Metal2 pad on the pixel's edge.
proc port_pad {layer name x1 y1 x2 y2} {
    global index
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select clear
    select area label
    port make $index
    select clear
    incr index
}
set index 1

# supplies
port_pad m2 vdd $amp_width [expr {$height - 0.6}] [expr {$amp_width + 0.6}] $height
port_pad m2 vss 0 0 0.6 0.6

# bias lines and pd at the top edge
foreach {name block x y} {pd Xpr 6.9 5.32 vb_pr Xpr 3.77 8.4 vb_cas Xpr 2.27 4.8 vb_sf Xsf 6.48 1.015} {
    lassign [at $block $x $y] x y
    if {$name ne "pd"} {via via2 $x $y}
    path m3 0.3 $x $y $x [expr {$height - 0.15}]
    port_pad m3 $name [expr {$x - 0.3}] [expr {$height - 0.6}] [expr {$x + 0.3}] $height
}

# bias lines at the bottom edge
foreach {name block x y} {vb_diff Xamp 6.82 1.11 vb_on Xon 4.12 1.39 vb_off Xoff 4.12 1.39} {
    lassign [at $block $x $y] x y
    via via2 $x $y
    path m3 0.3 $x $y $x 0.15
    port_pad m3 $name [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
}

# reset switch ports on tracks to the right edge, the rightmost pad lowest
# hold takes the top track, so that the quiet hold and not ack lies next to
# the off_b route. ack steps over hold's riser on Metal4.
foreach {name x row} {hold 1.72 3 ack 0.79 2 req_on 11.31 1 req_off 14.82 0} {
    lassign [at Xrs $x 0.3] x y
    set y_track [expr {$y + 0.6 * $row}]
    via via2 $x $y
    if {$name eq "ack"} {
        lassign [at Xrs 1.72 0.3] x_hold
        set x_step [expr {$x_hold + 0.6}]
        path m3 0.28 $x $y $x $y_track [expr {$x_hold - 0.6}] $y_track
        via via3 [expr {$x_hold - 0.6}] $y_track
        path m4 0.3 [expr {$x_hold - 0.6}] $y_track $x_step $y_track
        via via3 $x_step $y_track
        set x $x_step
        set y $y_track
    }
    path m3 0.28 $x $y $x $y_track [expr {$width - 0.14}] $y_track
    set pad($name) [list [expr {$width - 0.6}] [expr {$y_track - 0.14}] $width [expr {$y_track + 0.14}]]
}

# vb_refr over the top of the reset switch on Metal4, away from the requests
lassign [at Xrs 3.5 0.3] x y
set y_track [expr {$rs_y + 7.05}]
via via2 $x $y
via via3 $x $y
path m4 0.3 $x $y $x $y_track [expr {$width - 0.4}] $y_track
via via3 [expr {$width - 0.4}] $y_track
set pad(vb_refr) [list [expr {$width - 0.6}] [expr {$y_track - 0.2}] $width [expr {$y_track + 0.2}]]

foreach name {vb_refr hold ack req_on req_off} {
    port_pad m3 $name {*}$pad($name)
}

select top cell
writeall force pixel
gds write pixel
quit -noprompt
