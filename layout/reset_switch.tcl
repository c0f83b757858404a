# Reset switch: long NMOS row over the vss rail, NMOS row, Metal2 channel, PMOS row
units microns
drc off
snap internal

if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)} else {set out build/layout}
file mkdir $out

load reset_switch -silent
cellname delete (UNNAMED)

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# via1 on a Metal1 pad of the least area, with Metal2 vertical (v) or along a
# 0.2 um track (h)
proc via {x y {dir v}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    if {$dir eq "v"} {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
}

proc polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# gate contact with a via onto a track at the same height
proc gate {x y} {
    polycontact $x $y
    via $x $y h
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

proc m1 {x y1 y2 {half 0.13}} {
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc m2 {x y1 y2 {half 0.1}} {
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc bar {y x1 x2} {
    rect metal1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.13}]
}

# The generators place a device by its lower-left corner, and every device box is
# symmetric about the gate centre, so the centre is set from the box size.
proc device {type name x y w l {turn none}} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf 1 m 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    switch $turn {
        flip {sideways}
        up {clockwise 90}
        down {clockwise 270}
    }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    cellname rename [instance list celldef] reset_switch_$name
    select clear
}

proc pmos {name x w {turn none}} {
    device sg13_hv_pmos $name $x [expr {$::pbottom + $w / 2.0}] $w 0.45 $turn
}

proc nmos {name x w {l 0.45} {turn none}} {
    device sg13_hv_nmos $name $x [expr {$::ntop - $w / 2.0}] $w $l $turn
}

proc long {name x w l} {
    device sg13_hv_nmos $name $x [expr {$::lbottom + $w / 2.0}] $w $l
}

# Long PMOS of 0.3 um stand upright, drain at the bottom, source at the top.
proc upright {name x l} {
    device sg13_hv_pmos $name $x [expr {$::pbottom + ($l + 0.68) / 2.0}] 0.3 $l down
}

# source and drain contacts beside a gate of length l
proc left {c {l 0.45}} {expr {$c - $l / 2.0 - 0.19}}
proc right {c {l 0.45}} {expr {$c + $l / 2.0 + 0.19}}

# poly column from an NMOS gate up into an upright PMOS gate
proc column {x1 x2 l} {
    rect poly $x1 [expr {$::ntop + 0.05}] $x2 [expr {$::pbottom + 0.34 + $l / 2.0}]
}

# rows
set width 16.65
set lbottom 1.02
set ntop 3.8
set pbottom [expr {$ntop + 1.65}]
set vdd_rail [expr {$pbottom + 2.53}]
set height [expr {$vdd_rail + 1.05}]

# channel heights
set contact_low [expr {$ntop + 0.28}]
set track_a [expr {$ntop + 0.75}]
set track_c [expr {$ntop + 1.3}]
set contact_top [expr {$pbottom + 0.88}]

# band between the long row and the NMOS row
set strap_low [expr {$lbottom + 1.1}]
set strap_high [expr {$lbottom + 1.32}]
set y_refr [expr {$lbottom + 1.65}]
set y_enable_s [expr {$lbottom + 2.09}]

# gate centres, NMOS row
set pitch 0.83
set x_dis 0.85
set c_rst 1.815
set c_chain 3.155
set c_ackinv [expr {$c_chain + 2 * $pitch + 1.105}]
set c_en 7.535
set c_ondrv 8.875
set c_nand 10.215
set c_offinv 14.045
set c_offdrv 15.385
proc chain {i} {expr {$::c_chain + $i * $::pitch}}
proc nand {i} {expr {$::c_nand + $i * $::pitch}}

# long row
set c_enl 3.59
set c_enfb 7.48
set c_refr [expr {[right $c_enfb 2.0] + 2.19}]

# devices
# The discharge NMOS stands upright at the left edge, drain (rst_s) on top.
# The refractory sink and the enable feedback share refr in one diffusion.
device sg13_hv_nmos dis $x_dis [expr {$lbottom + 1.34}] 0.3 2.0 up
long enl $c_enl 1.0 4.0
long enfb $c_enfb 0.3 2.0
long refr $c_refr 0.3 4.0

pmos rsth $c_rst 0.6 flip
nmos rsten $c_rst 0.3 0.45 flip

# hold inverter, refractory pair and the enable pull-downs, ack inverter
pmos hbp [chain 0] 0.6
pmos refhold [chain 1] 0.6 flip
pmos refack [chain 2] 0.6
nmos hbn [chain 0] 0.3
nmos enhold [chain 1] 0.3 0.45 flip
nmos enack [chain 2] 0.3
nmos ackbn $c_ackinv 0.3 1.0 flip
set x_ackbp [expr {$c_ackinv + 0.1}]
upright ackbp $x_ackbp 1.0

pmos enp $c_en 0.3 flip
nmos enn $c_en 0.3

pmos donp $c_ondrv 1.0
nmos donn $c_ondrv 0.5

# request gates: both NMOS pairs in one diffusion, both enable PMOS in another
nmos nonn1 [nand 0] 0.6
nmos nonn2 [nand 1] 0.6
nmos noffn2 [nand 2] 0.6 0.45 flip
nmos noffn1 [nand 3] 0.6 0.45 flip
pmos nonp2 [nand 1] 0.6 flip
pmos noffp2 [nand 2] 0.6
set x_nonp1 [expr {[nand 0] - 0.325}]
set x_noffp1 [expr {[nand 3] + 0.365}]
upright nonp1 $x_nonp1 1.0
upright noffp1 $x_noffp1 1.0

nmos offn $c_offinv 0.3
set x_offp [expr {$c_offinv + 0.325}]
upright offp $x_offp 1.5

pmos doffp $c_offdrv 1.0
nmos doffn $c_offdrv 0.5

# n-well, n-tap and vdd rail
rect nwell 0 [expr {$pbottom - 0.62}] $width $height
rect hvnsd 1.25 [expr {$vdd_rail + 0.1}] [expr {$width - 0.75}] [expr {$vdd_rail + 0.4}]
rect hvnsc 1.32 [expr {$vdd_rail + 0.17}] [expr {$width - 0.82}] [expr {$vdd_rail + 0.33}]
rect metal1 0 $vdd_rail $width $height

# p-tap and vss rail
rect hvpsd 0.7 0.27 [expr {$width - 0.7}] 0.59
rect hvpsc 0.77 0.35 [expr {$width - 0.77}] 0.51
rect metal1 0 0 $width 0.6

# sources to the rails
foreach {x top} [list [left $c_rst] 0.6 [right [chain 0]] 0.6 [right [chain 2]] 0.6 [left $c_en] 0.3 \
        [right $c_ondrv] 1.0 [right [nand 1]] 0.6 [right $c_offdrv] 1.0] {
    m1 $x [expr {$pbottom + $top - 0.1}] [expr {$vdd_rail + 0.05}]
}
foreach {x l} [list $x_ackbp 1.0 $x_nonp1 1.0 $x_noffp1 1.0 $x_offp 1.5] {
    m1 $x [expr {$pbottom + $l + 0.5}] [expr {$vdd_rail + 0.05}]
}
foreach {x w} [list [right [chain 0]] 0.3 [right [chain 2]] 0.3 [right $c_ondrv] 0.5 [right [nand 1]] 0.6 \
        [right $c_offinv] 0.3 [right $c_offdrv] 0.5] {
    m1 $x 0.55 [expr {$ntop - $w + 0.1}]
}
m1 $x_dis 0.55 [expr {$lbottom + 0.3}]
m1 [left $c_enl 4.0] 0.55 [expr {$lbottom + 0.1}]
m1 [left $c_enfb 2.0] 0.55 [expr {$lbottom + 0.1}]
m1 [right $c_refr 4.0] 0.55 [expr {$lbottom + 0.1}]

# drains joined across the channel
# rst and its neighbours, hold_b and the switch gate, are narrowed in the
# channel to keep them apart.
foreach x [list [right $c_en] [left $c_ondrv] [left $c_offdrv]] {
    m1 $x [expr {$ntop - 0.1}] [expr {$pbottom + 0.1}]
}
m1 [expr {[right $c_rst] - 0.05}] [expr {$ntop - 0.1}] [expr {$pbottom + 0.1}] 0.08
m1 [expr {[left [chain 0]] + 0.05}] [expr {$ntop - 0.1}] [expr {$pbottom + 0.1}] 0.08

# gates joined across the channel
foreach c [list [chain 0] $c_en $c_ondrv [nand 1] [nand 2] $c_offdrv] {
    rect poly [expr {$c - 0.225}] [expr {$ntop + 0.05}] [expr {$c + 0.225}] [expr {$pbottom - 0.05}]
}
rect poly [expr {$c_rst - 0.225}] [expr {$ntop + 0.05}] [expr {$c_rst + 0.075}] [expr {$pbottom - 0.05}]
column [expr {$c_ackinv - 0.45}] [expr {$c_ackinv - 0.15}] 1.0
column [expr {[nand 0] - 0.075}] [expr {[nand 0] + 0.195}] 1.0
column [expr {[nand 3] - 0.185}] [expr {[nand 3] + 0.115}] 1.0
column [expr {$c_offinv - 0.225}] [expr {$c_offinv + 0.075}] 1.5

# refractory bias
# One poly strap joins both long gates and runs under the NMOS row to a contact
# at the right, so that no Metal2 crosses the on and off_b risers.
set x_vb [expr {$c_offdrv - 0.285}]
rect poly [expr {$c_enl - 2.0}] $strap_low [expr {$x_vb + 0.15}] $strap_high
set x_tab [expr {$c_refr - 1.35}]
rect poly [expr {$x_tab - 0.225}] [expr {$lbottom + 0.3}] [expr {$x_tab + 0.225}] $strap_low
set y_vb [expr {($strap_low + $strap_high) / 2.0}]
polycontact $x_vb $y_vb
via $x_vb $y_vb h
track $y_vb $x_vb $width

# discharge: rst_s to the switch-enable NMOS, vdiff from the left edge
m1 $x_dis [expr {$lbottom + 2.38}] [expr {$lbottom + 2.68}]
rect metal1 [expr {$x_dis - 0.13}] [expr {$ntop - 0.3}] [expr {[left $c_rst] + 0.13}] $ntop
set x_vdiff 0.48
set y_vdiff [expr {$lbottom + 1.34}]
rect poly [expr {$x_vdiff - 0.15}] [expr {$y_vdiff - 0.3}] [expr {$x_dis - 0.25}] [expr {$y_vdiff + 0.3}]
polycontact $x_vdiff $y_vdiff
via $x_vdiff $y_vdiff h
track $y_vdiff 0 $x_vdiff

# enable inverter
# refr reaches the inverter's gate under its NMOS, enable_s comes up beside it
set x_refr [right $c_enfb 2.0]
rect poly [expr {$c_en - 0.225}] [expr {$y_refr - 0.15}] [expr {$c_en + 0.225}] [expr {$ntop - 0.25}]
polycontact $c_en $y_refr
m1 $x_refr [expr {$lbottom + 0.1}] [expr {$y_refr + 0.13}]
bar $y_refr $x_refr $c_en
set x_enable_s [right $c_enl 4.0]
m1 $x_enable_s [expr {$lbottom + 0.9}] [expr {$y_enable_s + 0.13}]
bar $y_enable_s $x_enable_s [left $c_en]
m1 [left $c_en] [expr {$y_enable_s - 0.13}] [expr {$ntop - 0.1}]

# enable feedback gate, straight up to the enable track
# The contact sits at the left end of the gate, so that the riser keeps 0.6 um
# from the refr wiring under the enable inverter.
set x_enfb [expr {$c_enfb - 0.85}]
set y_enfb [expr {$lbottom + 0.68}]
rect poly [expr {$x_enfb - 0.15}] [expr {$lbottom + 0.3}] [expr {$x_enfb + 0.15}] [expr {$y_enfb - 0.1}]
polycontact $x_enfb $y_enfb
via $x_enfb $y_enfb
m2 $x_enfb $y_enfb $track_a

# enable: switch gate, pull-downs, inverter, request gates
set x_engate [expr {$c_rst - 0.05}]
gate $x_engate $track_a
m1 [right [chain 1]] [expr {$ntop - 0.1}] [expr {$track_a + 0.15}]
via [right [chain 1]] $track_a h
via [right $c_en] $track_a h
gate [nand 1] $track_a
gate [nand 2] $track_a
track $track_a $x_engate [nand 2]

# hold and ack pull-downs share their gates with the inverters
rect poly [expr {[chain 0] - 0.225}] [expr {$ntop + 0.1}] [expr {[chain 1] + 0.225}] [expr {$ntop + 0.4}]
rect poly [expr {[chain 2] - 0.225}] [expr {$ntop + 0.1}] [expr {$c_ackinv + 0.5}] [expr {$ntop + 0.4}]

# hold_b and ack_b onto the refractory pair
set x_ackb_n [right $c_ackinv 1.0]
foreach {c drain dx} [list [chain 1] [left [chain 0]] -0.05 [chain 2] $x_ackb_n 0.05] {
    set x [expr {$c + $dx}]
    rect poly [expr {$c - 0.225}] [expr {$track_c - 0.15}] [expr {$c + 0.225}] [expr {$pbottom + 0.05}]
    polycontact $x $track_c
    bar $track_c $x $drain
}
m1 $x_ackb_n [expr {$ntop - 0.1}] $track_c
m1 $x_ackbp $track_c [expr {$pbottom + 0.3}]

# refr over the PMOS row to the enable inverter's gate
set y_refr_p [expr {$pbottom + 0.3}]
via [right [chain 1]] $y_refr_p h
set x_enp_top [expr {$c_en + 0.05}]
set y_enp_top [expr {$pbottom + 0.58}]
rect poly [expr {$c_en - 0.225}] [expr {$pbottom + 0.2}] [expr {$c_en + 0.225}] [expr {$y_enp_top + 0.15}]
polycontact $x_enp_top $y_enp_top
via $x_enp_top $y_enp_top
m2 $x_enp_top $y_refr_p $y_enp_top 0.13
track $y_refr_p [right [chain 1]] [expr {$x_enp_top + 0.13}]

# hold from the top edge
set x_hold [expr {[chain 0] - 0.05}]
rect poly [expr {[chain 0] - 0.225}] [expr {$pbottom + 0.5}] [expr {[chain 0] + 0.225}] [expr {$contact_top + 0.15}]
polycontact $x_hold $contact_top
via $x_hold $contact_top
m2 $x_hold $contact_top $height

# ack from the top edge, onto the ack inverter's upright PMOS gate
set x_ack [expr {$x_ackbp + 0.37}]
set y_ack [expr {$pbottom + 0.84}]
rect poly $x_ackbp [expr {$y_ack - 0.15}] $x_ack [expr {$y_ack + 0.15}]
polycontact $x_ack $y_ack
via $x_ack $y_ack
m2 $x_ack $y_ack $height

# ON request gate and driver
set x_on [expr {[nand 0] + 0.03}]
polycontact $x_on $contact_low
rect metal1 [expr {$x_on - 0.13}] [expr {$contact_low - 0.2}] [expr {$x_on + 0.13}] [expr {$contact_low + 0.2}]
rect via1 [expr {$x_on - 0.1}] [expr {$contact_low - 0.1}] [expr {$x_on + 0.1}] [expr {$contact_low + 0.1}]
m2 $x_on 0 [expr {$contact_low + 0.15}] 0.13
set x_ondrv_gate [expr {$c_ondrv + 0.05}]
polycontact $x_ondrv_gate $track_c
m1 [left [nand 0]] [expr {$ntop - 0.1}] $track_c
m1 $x_nonp1 $track_c [expr {$pbottom + 0.3}]
m1 [left [nand 1]] $track_c [expr {$pbottom + 0.1}]
bar $track_c $x_ondrv_gate [left [nand 1]]

# OFF inverter, request gate and driver
set x_offb [expr {$c_offinv + 0.05}]
polycontact $x_offb $contact_low
rect metal1 [expr {$x_offb - 0.13}] [expr {$contact_low - 0.2}] [expr {$x_offb + 0.13}] [expr {$contact_low + 0.2}]
rect via1 [expr {$x_offb - 0.1}] [expr {$contact_low - 0.1}] [expr {$x_offb + 0.1}] [expr {$contact_low + 0.1}]
m2 $x_offb 0 [expr {$contact_low + 0.15}] 0.13
set x_offgate [expr {[nand 3] - 0.035}]
gate $x_offgate $track_a
set x_off_n [left $c_offinv]
m1 $x_off_n [expr {$ntop - 0.1}] $track_c
via $x_off_n $track_a h
track $track_a $x_offgate $x_off_n
m1 $x_offp $track_c [expr {$pbottom + 0.3}]
bar $track_c $x_off_n $x_offp
set x_offn_n [right [nand 3]]
m1 $x_offn_n [expr {$ntop - 0.1}] $track_c
m1 $x_noffp1 $track_c [expr {$pbottom + 0.3}]
m1 [right [nand 2]] $track_c [expr {$pbottom + 0.1}]
bar $track_c [right [nand 2]] $x_offn_n
via $x_offn_n $track_c h
set x_offdrv_gate [expr {$c_offdrv + 0.05}]
gate $x_offdrv_gate $track_c
track $track_c $x_offn_n $x_offdrv_gate

# requests to the top edge
set y_req [expr {$pbottom + 0.75}]
foreach c [list $c_ondrv $c_offdrv] {
    set x [left $c]
    via $x $y_req
    m2 $x $y_req $height
}

# rst to the left edge
set x_rst [right $c_rst]
via $x_rst $track_c h
track $track_c 0 $x_rst

# ports, in the subcircuit's order, on Metal2 pads
proc pad {x y} {
    list [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
set top [expr {$height - 0.3}]
set x_reqon [left $c_ondrv]
set x_reqoff [left $c_offdrv]

# rails on Metal2 between the edge pads
set cuts_top [list $x_hold $x_ack $x_reqon $x_reqoff]
set cuts_bottom [list $x_on $x_offb]
proc segments {cuts} {
    set edges [list 0]
    foreach x $cuts {lappend edges [expr {$x - 0.6}] [expr {$x + 0.6}]}
    lappend edges $::width
}
foreach {x1 x2} [segments $cuts_top] {
    rect metal2 $x1 [expr {$vdd_rail + 0.05}] $x2 $height
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.25} {set x [expr {$x + 0.5}]} {
        rect via1 [expr {$x - 0.1}] [expr {$vdd_rail + 0.15}] [expr {$x + 0.1}] [expr {$vdd_rail + 0.35}]
    }
}
foreach {x1 x2} [segments $cuts_bottom] {
    rect metal2 $x1 0 $x2 0.5
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.25} {set x [expr {$x + 0.5}]} {
        rect via1 [expr {$x - 0.1}] 0.2 [expr {$x + 0.1}] 0.4
    }
}
set vdd_pad [list [expr {$x_ack + 0.6}] [expr {$vdd_rail + 0.05}] [expr {$x_reqon - 0.6}] $height]
set vss_pad [list [expr {$x_on + 0.6}] 0 [expr {$x_offb - 0.6}] 0.5]

set pads [list \
    vdd     $vdd_pad \
    vss     $vss_pad \
    vdiff   [pad 0.3 $y_vdiff] \
    on      [pad $x_on 0.3] \
    off_b   [pad $x_offb 0.3] \
    ack     [pad $x_ack $top] \
    hold    [pad $x_hold $top] \
    vb_refr [pad [expr {$width - 0.3}] $y_vb] \
    req_on  [pad $x_reqon $top] \
    req_off [pad $x_reqoff $top] \
    rst     [pad 0.3 $track_c]]
set index 1
foreach {name area} $pads {
    rect metal2 {*}$area
    label $name c metal2
    port make $index
    incr index
}

# thick-oxide marker
# The marker covers the whole block, so that it merges with the marker of any
# block that abuts with its own marker on the shared edge. Grown around the
# diffusions alone it ended 0.4 um inside three edges, too close for TGO.e.
property MASKHINTS_THKOX "0 0 $width $height"

# write
cd $out
writeall force
gds write reset_switch
quit -noprompt
