# bhinna-pixel core: the leaf blocks placed and wired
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

proc hints_thkox {args} {
    set values {}
    foreach v [concat {*}$args] {lappend values [expr {round($v / 0.005)}]}
    units internal
    property MASKHINTS_THKOX [join $values]
    units microns
}

# leaf placed by its origin, so that its lower-left corner lands on (x, y)
# Placing by the bounding box would not do: generated device cells reach
# past some leaves' edges, and the abutments would open.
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
# The change detector fills the left column: the change amplifier and both
# comparators are placed on one origin, the comparators drawn into the
# amplifier's footprint under its MIM array and shield. The follower, turned,
# and the photoreceptor share the top of the right column, and the reset
# switch takes the rest of it below them.
set amp_width 12.84
set amp_height 28.4
set sf_width 9.76
set sf_height 4.9
set pr_width 12.1
set pr_height 11.15
set width [expr {$amp_width + $sf_height + $pr_width}]
set height 30.0
set top_y [expr {$height - $pr_height}]
set pr_x [expr {$amp_width + $sf_height}]
set rs_width 16.65
set rs_x [expr {$width - $rs_width}]

place change_amp Xamp 0 0
place comparator_on Xon 0 0
place comparator_off Xoff 0 0
place source_follower Xsf $amp_width $top_y $sf_height
place photoreceptor Xpr $pr_x $top_y
place reset_switch Xrs $rs_x 0

# one thick-oxide marker over the whole core below the top row's upper edge
# The three leaves end theirs 0.005 um apart along the top, and the
# follower's and the photoreceptor's would start within 0.86 um of theirs.
# Magic keeps only the first rectangle of a hint here, so one rectangle
# covers them all.
hints_thkox [list 0 0 $width $amp_height]

# vdd
# The follower's rail meets the change detector's top rail at the shared
# edge, and a rail over the follower joins it to the photoreceptor's.
set sf_top [expr {$top_y + $sf_width}]
foreach layer {m1 m2} {
    rect $layer $amp_width $sf_top [expr {$amp_width + 0.6}] [expr {$height - 0.6}]
    rect $layer $amp_width [expr {$height - 0.6}] $pr_x $height
}

# vdd of the reset switch, up on Metal4 to the photoreceptor's rail
# Metal4 is free over the right column, and there it crosses the port tracks.
proc stack {x y} {
    via via2 $x $y 0
    via via3 $x $y
}
lassign [at Xrs 12.5 8.53] x1 y1
stack $x1 $y1
path m4 0.3 $x1 $y1 $x1 [expr {$height - 0.3}]
stack $x1 [expr {$height - 0.3}]

# vss
# The reset switch's Metal1 rail meets the change detector's through a short
# bridge, and a Metal4 strap at the right edge joins it to the photoreceptor's.
rect m1 $amp_width 0 $rs_x 0.6
set strap_x [expr {$width - 0.34}]
stack $strap_x 0.3
path m4 0.3 $strap_x 0.3 $strap_x [expr {$top_y + 0.25}]
via via2 $strap_x [expr {$top_y + 0.25}]
via via3 $strap_x [expr {$top_y + 0.25}]

# vpr
lassign [at Xsf 1.78 3.765] x1 y1
lassign [at Xpr 1.37 3.9] x2 y2
via via2 $x1 $y1
via via2 $x2 $y2
path m3 0.3 $x1 $y1 $x2 $y1 $x2 $y2

# vsf, from the follower down to the change amplifier's tap at its right edge,
# left of vpr's landing
lassign [at Xsf 3.38 1.89] x1 y1
via via2 $x1 $y1
path m3 0.3 $x1 $y1 13.1 $y1 13.1 17.48 12.41 17.48

# vdiff onto the OFF comparator's gate contact, under the amplifier's track
via via2 8.5 10.92 0

# hold, one track across both comparators to the right edge, with a drop
# onto the reset switch's pad
path m3 0.3 3.6 13.35 [expr {$width - 0.15}] 13.35
path m3 0.4 7.6 12.85 7.6 13.35
lassign [at Xrs 3.105 8.73] x2 y2
path m3 0.3 $x2 13.35 $x2 $y2
via via2 $x2 $y2 0

# the reset switch's other pads on its top edge up to tracks to the right edge
foreach {name x_pad y_track} {ack 6.39 12.0 req_on 8.46 11.2 req_off 14.97 10.4} {
    lassign [at Xrs $x_pad 8.73] x2 y2
    via via2 $x2 $y2 0
    path m3 0.3 $x2 $y2 $x2 $y_track [expr {$width - 0.15}] $y_track
    set pad($name) [list [expr {$width - 0.6}] [expr {$y_track - 0.15}] $width [expr {$y_track + 0.15}]]
}
set pad(hold) [list [expr {$width - 0.6}] 13.2 $width 13.5]
lassign [at Xrs 16.35 2.23] x2 y2
via via2 $x2 $y2 0
set pad(vb_refr) [list [expr {$width - 0.6}] [expr {$y2 - 0.3}] $width [expr {$y2 + 0.3}]]

# on and off_b out to the reset switch's column
# on steps under off_b's riser on Metal2, where nothing else runs.
set y_on 16.6
path m3 0.3 1.6 16.2 1.6 $y_on 10.7 $y_on
via via2 10.7 $y_on
path m2 0.3 10.7 $y_on 11.9 $y_on
via via2 11.9 $y_on
path m3 0.3 11.9 $y_on [expr {$amp_width + 1.5}] $y_on
path m3 0.3 11.3 15.75 [expr {$amp_width + 1.5}] 15.75

# vdiff and rst, labelled for the benches' probes
# vdiff goes round rst's riser to the reset switch's pad below it.
lassign [at Xrs 0.3 5.10] x_rst y_rst
lassign [at Xrs 0.3 2.36] x_vd y_vd
path m3 0.3 12.41 9.45 $x_rst 9.45 $x_rst $y_rst
via via2 $x_rst $y_rst 0
set x_vdr [expr {$x_rst + 0.7}]
path m3 0.3 12.41 10.92 $x_vdr 10.92 $x_vdr $y_vd $x_vd $y_vd
via via2 $x_vd $y_vd 0
foreach {name y} {vdiff 10.92 rst 9.45} {
    box values [expr {$amp_width + 0.2}]um [expr {$y - 0.15}]um [expr {$amp_width + 0.4}]um [expr {$y + 0.15}]um
    label $name c m3
}

# on and off_b along the reset switch's top, then down on Metal4 to its pads
# on its bottom edge
foreach {name y x_pad} {on 16.6 10.245 off_b 15.75 14.095} {
    lassign [at Xrs $x_pad 0.3] x2 y2
    path m3 0.3 [expr {$amp_width + 1.5}] $y $x2 $y
    via via3 $x2 $y
    path m4 0.3 $x2 $y $x2 $y2
    stack $x2 $y2
}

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
# the change detector's bias lines, from the loads' gate contacts over to
# three tracks between the ON comparator's upper PMOS wiring and the
# amplifier's vdd riser, clear of the OFF comparator's Metal3 above its load
foreach {name x y x_track y_turn} {vb_diff 7.64 17.66 5.65 17.66 vb_on 4.34 17.66 5.1 17.66 vb_off 8.5 17.66 6.2 19.2} {
    via via2 $x $y 0
    path m3 0.3 $x $y $x $y_turn $x_track $y_turn $x_track [expr {$height - 0.15}]
    port_pad m3 $name [expr {$x_track - 0.15}] [expr {$height - 0.6}] [expr {$x_track + 0.15}] $height
}

# reset switch ports at the right edge
foreach name {vb_refr hold ack req_on req_off} {
    port_pad m3 $name {*}$pad($name)
}

select top cell
writeall force pixel
gds write pixel
quit -noprompt
