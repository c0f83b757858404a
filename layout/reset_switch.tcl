# Reset switch: PMOS row over NMOS row, Metal2 tracks in the channel between them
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

# via1 on a vertical Metal1 stub, with Metal2 vertical (v) or along a 0.2 um track (h)
proc via {x y {dir v}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    if {$dir eq "v"} {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
}

# poly contact with its Metal1 cover
proc polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# gate stub: poly contact, Metal1 up or down to a track, via1 onto it
proc gate {x y_contact y_track} {
    polycontact $x $y_contact
    set y1 [expr {min($y_contact, $y_track) - 0.15}]
    set y2 [expr {max($y_contact, $y_track) + 0.15}]
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    via $x $y_track h
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# The generators place a device by its lower-left corner, and every device box is
# symmetric about the gate centre, so the centre is set from the box size.
proc device {type name x y w l {flip 0}} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf 1 m 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$flip} {sideways}
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    cellname rename [instance list celldef] reset_switch_$name
    select clear
}

proc pmos {name x w l {flip 0}} {
    device sg13_hv_pmos $name $x [expr {$::pbottom + $w / 2.0}] $w $l $flip
}

proc nmos {name x w {flip 0}} {
    device sg13_hv_nmos $name $x [expr {$::ntop - $w / 2.0}] $w 0.45 $flip
}

# rows
# The p-tap sits 0.3 um up from the edge, because the thick-oxide marker grows
# 0.28 um around it in the GDS and must stay inside the block.
set width 16.5
set ntop 2.05
set pbottom 4.35
set vdd_rail [expr {$pbottom + 2.35}]
set height [expr {$pbottom + 3.4}]

# channel tracks on Metal2, bottom to top
# The two comparator outputs are slow, high-impedance nets, so the quiet hold_b
# track runs between the on and off_b tracks, to keep a falling on from kicking
# off_b.
set track_hold [expr {$ntop + 0.65}]
set track_on [expr {$ntop + 1.1}]
set track_holdb [expr {$ntop + 1.55}]
set track_offb [expr {$ntop + 2.0}]

# poly contacts just clear of the NMOS or the PMOS diffusion
set contact_low [expr {$ntop + 0.28}]
set contact_high [expr {$pbottom - 0.52}]

# column centres, diffusions 0.21 um apart
# The Schmitt trigger's series pairs share their diffusion with the hold
# inverter. Its feedback pair sits at the left end, the NMOS where the NMOS row
# is empty and the PMOS above the refractory PMOS, which has no Metal1 over its
# long gate.
set c_ack 0.835
set c_hold 1.665
set c_refr 3.44
set c_fbp 4.55
set c_fbn 5.215
set c_holdinv 6.555
set c_onnand 9.555
set c_ondrv 11.725
set c_offnand 13.065
set c_offdrv 15.235
set pair 0.83
set x_offp [expr {$c_holdinv + 1.5 * $pair}]
set x_off [expr {$c_holdinv + 2.5 * $pair}]
set x_offb 7.1

# devices
pmos refr $c_refr 1.0 4.0
nmos ack $c_ack 0.5 1
nmos hold $c_hold 0.5

pmos hbp $c_holdinv 0.6 0.45
nmos hbn $c_holdinv 0.3

pmos offp1 [expr {$c_holdinv + $pair}] 0.6 0.45 1
pmos offp2 [expr {$c_holdinv + 2 * $pair}] 0.6 0.45 1
nmos offn1 [expr {$c_holdinv + $pair}] 0.3 1
nmos offn2 [expr {$c_holdinv + 2 * $pair}] 0.3 1

# feedback PMOS, its gate contact between it and the refractory PMOS's poly
set contact_fb [expr {$pbottom + 1.51}]
set y_fbp [expr {$contact_fb + 0.37}]
device sg13_hv_pmos offpf $c_fbp $y_fbp 0.3 0.45
nmos offnf $c_fbn 0.3 1

pmos nonp1 $c_onnand 0.6 0.45
pmos nonp2 [expr {$c_onnand + $pair}] 0.6 0.45 1
nmos nonn1 $c_onnand 0.6
nmos nonn2 [expr {$c_onnand + $pair}] 0.6

pmos donp $c_ondrv 2.0 0.45
nmos donn $c_ondrv 1.0

pmos noffp1 $c_offnand 0.6 0.45
pmos noffp2 [expr {$c_offnand + $pair}] 0.6 0.45 1
nmos noffn1 $c_offnand 0.6
nmos noffn2 [expr {$c_offnand + $pair}] 0.6

pmos doffp $c_offdrv 2.0 0.45
nmos doffn $c_offdrv 1.0

# n-well, n-tap and vdd rail
rect nwell 0.48 [expr {$pbottom - 0.62}] $width $height
# The n-tap stops short of the feedback PMOS's implant (pSD.d1).
foreach {x1 x2} [list 1.1 [expr {$c_fbp - 0.78}] [expr {$c_fbp + 0.78}] 15.825] {
    rect hvnsd $x1 [expr {$vdd_rail + 0.1}] $x2 [expr {$vdd_rail + 0.4}]
    rect hvnsc [expr {$x1 + 0.07}] [expr {$vdd_rail + 0.17}] [expr {$x2 - 0.07}] [expr {$vdd_rail + 0.33}]
}
rect metal1 0 $vdd_rail $width [expr {$vdd_rail + 0.5}]
rect metal2 0 [expr {$vdd_rail + 0.05}] $width [expr {$vdd_rail + 0.45}]
for {set x 0.5} {$x < $width} {set x [expr {$x + 1.0}]} {
    rect via1 [expr {$x - 0.1}] [expr {$vdd_rail + 0.15}] [expr {$x + 0.1}] [expr {$vdd_rail + 0.35}]
}

# p-tap and vss rail, Metal2 between the bottom pads
rect hvpsd 0.6 0.3 15.5 0.6
rect hvpsc 0.67 0.37 15.43 0.53
rect metal1 0 0 $width 0.7
set x_reqon [expr {$c_ondrv - 0.415}]
set x_reqoff [expr {$c_offdrv - 0.415}]
set vss_pad [list 4.02 0.15 [expr {$x_reqon - 0.515}] 0.55]
foreach {x1 x2} [list 2.25 2.98 4.02 [expr {$x_reqon - 0.515}] [expr {$x_reqon + 0.525}] \
        [expr {$x_reqoff - 0.515}] [expr {$x_reqoff + 0.515}] $width] {
    rect metal2 $x1 0.15 $x2 0.55
    for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 1.0}]} {
        rect via1 [expr {$x - 0.1}] 0.25 [expr {$x + 0.1}] 0.45
    }
}

# sources to the rails
foreach {x w} [list [expr {$c_refr + 2.19}] 1.0 [expr {$c_holdinv + 0.415}] 0.6 \
        [expr {$c_onnand + 0.415}] 0.6 \
        [expr {$c_ondrv + 0.415}] 2.0 [expr {$c_offnand + 0.415}] 0.6 \
        [expr {$c_offdrv + 0.415}] 2.0] {
    rect metal1 [expr {$x - 0.13}] [expr {$pbottom + $w - 0.1}] [expr {$x + 0.13}] [expr {$vdd_rail + 0.05}]
}
foreach {x w} [list [expr {$c_ack - 0.415}] 0.5 [expr {$c_hold + 0.415}] 0.5 \
        [expr {$c_holdinv + 0.415}] 0.3 \
        [expr {$c_onnand + $pair + 0.415}] 0.6 [expr {$c_ondrv + 0.415}] 1.0 \
        [expr {$c_offnand + $pair + 0.415}] 0.6 [expr {$c_offdrv + 0.415}] 1.0] {
    rect metal1 [expr {$x - 0.13}] 0.65 [expr {$x + 0.13}] [expr {$ntop - $w + 0.1}]
}

# drains joined across the channel
foreach x [list [expr {$c_holdinv - 0.415}] $x_off [expr {$c_onnand - 0.415}] \
        [expr {$c_ondrv - 0.415}] [expr {$c_offnand - 0.415}] [expr {$c_offdrv - 0.415}]] {
    rect metal1 [expr {$x - 0.13}] [expr {$ntop - 0.1}] [expr {$x + 0.13}] [expr {$pbottom + 0.1}]
}

# gates joined across the channel
foreach c [list $c_holdinv [expr {$c_holdinv + $pair}] [expr {$c_holdinv + 2 * $pair}] \
        $c_onnand [expr {$c_onnand + $pair}] $c_ondrv \
        $c_offnand [expr {$c_offnand + $pair}] $c_offdrv] {
    rect poly [expr {$c - 0.225}] [expr {$ntop + 0.05}] [expr {$c + 0.225}] [expr {$pbottom - 0.05}]
}

# refractory node
# rst_b stays on this one Metal1 line and its pad, away from the request tracks
set x_rst [expr {$c_ack + 0.415}]
rect metal1 [expr {$x_rst - 0.13}] [expr {$ntop - 0.1}] [expr {$x_rst + 0.13}] [expr {$pbottom + 0.1}]
via $x_rst [expr {$pbottom + 0.55}]
set rst_pad [list [expr {$x_rst - 0.3}] [expr {$pbottom + 0.25}] [expr {$x_rst + 0.3}] [expr {$pbottom + 0.85}]]
rect metal2 {*}$rst_pad

# refractory bias from the bottom edge
set x_vb 3.5
rect poly [expr {$x_vb - 0.15}] [expr {$pbottom - 0.57}] [expr {$x_vb + 0.15}] [expr {$pbottom - 0.05}]
polycontact $x_vb [expr {$pbottom - 0.42}]
rect metal1 [expr {$x_vb - 0.13}] [expr {$ntop - 0.05}] [expr {$x_vb + 0.13}] [expr {$pbottom - 0.29}]
via $x_vb [expr {$ntop + 0.1}]
rect metal2 [expr {$x_vb - 0.13}] 0 [expr {$x_vb + 0.13}] [expr {$ntop + 0.25}]

# ack and hold pull-downs, gates from the bottom edge
set x_ackg [expr {$c_ack - 0.045}]
rect poly [expr {$c_ack - 0.225}] [expr {$ntop + 0.05}] [expr {$c_ack + 0.225}] [expr {$ntop + 0.39}]
polycontact $x_ackg [expr {$ntop + 0.24}]
rect metal1 [expr {$x_ackg - 0.13}] [expr {$ntop + 0.11}] [expr {$x_ackg + 0.13}] [expr {$ntop + 0.67}]
via $x_ackg [expr {$ntop + 0.52}]
rect metal2 [expr {$x_ackg - 0.13}] 0 [expr {$x_ackg + 0.13}] [expr {$ntop + 0.67}]

set x_holdg [expr {$c_hold + 0.055}]
rect poly [expr {$c_hold - 0.225}] [expr {$ntop + 0.05}] [expr {$c_hold + 0.225}] [expr {$ntop + 0.39}]
polycontact $x_holdg [expr {$ntop + 0.24}]
rect metal1 [expr {$x_holdg - 0.13}] [expr {$ntop + 0.11}] [expr {$x_holdg + 0.13}] [expr {$track_hold + 0.15}]
via $x_holdg $track_hold h
rect metal2 [expr {$x_holdg - 0.13}] 0 [expr {$x_holdg + 0.13}] [expr {$track_hold + 0.1}]

# hold inverter
gate [expr {$c_holdinv + 0.05}] $contact_low $track_hold
track $track_hold [expr {$x_holdg - 0.13}] [expr {$c_holdinv + 0.2}]
via [expr {$c_holdinv - 0.415}] $track_holdb h

# Schmitt trigger, series pairs
# One contact on a poly bridge takes off_b to both gate columns. off_p and
# off_q, between the pairs, stay in their rows.
rect poly [expr {$c_holdinv + $pair}] [expr {$contact_high - 0.15}] \
    [expr {$c_holdinv + 2 * $pair}] [expr {$contact_high + 0.15}]
gate $x_offp $contact_high $track_offb
via $x_off $track_hold h

# Schmitt trigger, feedback pair
# One Metal1 line joins both gates and runs down past the refractory PMOS
# between the feedback PMOS's vss and off_p lines. off and off_p cross the
# PMOS row on Metal2, well above the off_b track, and off_q crosses under the
# NMOS row. The feedback NMOS takes vdd from the refractory PMOS's source.
set y_contacts [expr {$pbottom + 0.3}]
set y_offp [expr {$pbottom + 0.75}]
set y_fboff [expr {$contact_fb - 0.28}]
set y_offq [expr {$ntop - 0.55}]
rect poly [expr {$c_fbp - 0.15}] [expr {$contact_low - 0.15}] [expr {$c_fbn + 0.225}] [expr {$contact_low + 0.15}]
polycontact $c_fbp $contact_low
polycontact $c_fbp $contact_fb
rect metal1 [expr {$c_fbp - 0.08}] $contact_low [expr {$c_fbp + 0.08}] $contact_fb
via $c_fbp $y_fboff h
track $y_fboff $c_fbp $x_off
rect metal2 [expr {$x_off - 0.13}] [expr {$y_contacts - 0.15}] [expr {$x_off + 0.13}] [expr {$y_fboff + 0.1}]
via $x_off $y_contacts

set x_fbvss [expr {$c_fbp - 0.415}]
rect metal1 [expr {$x_fbvss - 0.08}] 0.65 [expr {$x_fbvss + 0.08}] $y_fbp
set x_fboffp [expr {$c_fbp + 0.415}]
rect metal1 [expr {$x_fboffp - 0.08}] $y_offp [expr {$x_fboffp + 0.08}] $y_fbp
via $x_fboffp $y_offp h
track $y_offp $x_fboffp $x_offp
rect metal2 [expr {$x_offp - 0.13}] [expr {$y_contacts - 0.15}] [expr {$x_offp + 0.13}] [expr {$y_offp + 0.1}]
via $x_offp $y_contacts

set x_fbvdd [expr {$c_fbn + 0.415}]
rect metal1 [expr {$x_fbvdd - 0.13}] [expr {$ntop - 0.2}] [expr {$x_fbvdd + 0.13}] [expr {$pbottom + 0.1}]
foreach x [list [expr {$c_fbn - 0.415}] $x_offp] {
    rect metal1 [expr {$x - 0.13}] [expr {$y_offq - 0.15}] [expr {$x + 0.13}] [expr {$ntop - 0.1}]
    via $x $y_offq h
}
track $y_offq [expr {$c_fbn - 0.415}] $x_offp

# ON request gate and driver
gate [expr {$c_onnand + 0.05}] $contact_low $track_on
gate [expr {$c_onnand + 0.78}] $contact_high $track_holdb
via [expr {$c_onnand - 0.415}] $track_offb h
set x_ond [expr {$c_onnand + $pair + 0.415}]
rect metal1 [expr {$x_ond - 0.13}] [expr {$track_offb - 0.15}] [expr {$x_ond + 0.13}] [expr {$pbottom + 0.1}]
via $x_ond $track_offb h
gate [expr {$c_ondrv + 0.05}] $contact_high $track_offb
track $track_offb [expr {$c_onnand - 0.565}] [expr {$c_ondrv + 0.2}]

# OFF request gate and driver
gate [expr {$c_offnand + 0.05}] $contact_low $track_hold
gate [expr {$c_offnand + 0.78}] $contact_high $track_holdb
via [expr {$c_offnand - 0.415}] $track_on h
set x_offd [expr {$c_offnand + $pair + 0.415}]
rect metal1 [expr {$x_offd - 0.13}] [expr {$track_on - 0.15}] [expr {$x_offd + 0.13}] [expr {$pbottom + 0.1}]
via $x_offd $track_on h
gate [expr {$c_offdrv + 0.05}] $contact_low $track_on
track $track_on [expr {$c_offnand - 0.565}] [expr {$c_offdrv + 0.2}]

# long tracks
track $track_holdb 0.85 [expr {$c_offnand + 0.93}]
track $track_hold [expr {$x_off - 0.15}] [expr {$c_offnand + 0.2}]
track $track_on 0 [expr {$c_onnand + 0.2}]
track $track_offb [expr {$x_offb - 0.3}] [expr {$x_offp + 0.15}]

# requests down to the bottom edge
foreach c [list $c_ondrv $c_offdrv] {
    set x [expr {$c - 0.415}]
    via $x [expr {$ntop - 0.8}]
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$ntop - 0.65}]
}

# ports, in the subcircuit's order, on 0.6 um Metal2 pads
# off_b has its pad on its own track next to the Schmitt trigger, so that the
# track stays clear of rst_b at the left end.
proc pad {x y} {
    list [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
set pads [list \
    vdd     [list 0 [expr {$vdd_rail + 0.05}] $width [expr {$vdd_rail + 0.45}]] \
    vss     $vss_pad \
    on      [pad 0.3 [expr {$track_on + 0.15}]] \
    off_b   [pad $x_offb [expr {$track_offb + 0.2}]] \
    ack     [pad $x_ackg 0.3] \
    hold    [pad $x_holdg 0.3] \
    vb_refr [pad $x_vb 0.3] \
    req_on  [pad $x_reqon 0.3] \
    req_off [pad $x_reqoff 0.3] \
    rst_b   $rst_pad]
set index 1
foreach {name area} $pads {
    rect metal2 {*}$area
    label $name c metal2
    port make $index
    incr index
}

# write
cd $out
writeall force
gds write reset_switch
quit -noprompt
