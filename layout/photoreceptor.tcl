# bhinna-pixel photoreceptor layout
units microns
set block photoreceptor
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
foreach stale [glob -nocomplain ${block}.mag ${block}_*.mag] {file delete $stale}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# generated device with its guard ring or plate centred at (x, y)
proc place {inst x y flip} {
    global block
    set cell [instance list celldef $inst]
    if {$flip} {
        select cell $inst
        sideways
    }
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    lassign [instance list abutment $inst] ax ay
    select cell $inst
    lassign [box values] bx by
    move to [expr {$bx + $x + $x1 - $ax}]um [expr {$by + $y + $y1 - $ay}]um
    cellname rename $cell ${block}_[string tolower $inst]
}

proc device {gen inst x y flip args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $inst {*}$args nf 1 m 1 guard 1
    place $inst $x $y $flip
}

proc mim {inst x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $inst w 2.6 l 2.6
    place $inst $x $y 0
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via of the given type with its landings
proc via {type x y {size 0.2} {lower 0.42} {upper 0.42}} {
    square [dict get {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5} $type] $x $y $lower
    square [dict get {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6} $type] $x $y $upper
    square $type $x $y $size
}

proc pad {name index x y} {
    box values [expr {$x - 0.3}]um [expr {$y - 0.3}]um [expr {$x + 0.3}]um [expr {$y + 0.3}]um
    paint m2
    label $name c m2
    port make $index
}

load $block
set width 12.1
set height 11.15

# gain stage and feedback along the bottom
# Mfb is mirrored so that its source (pd) faces the input device.
set xc 2.27
set xi 5.47
set xf 8.67
set yc 1.89
set yi 2.39
device sg13_hv_nmos Mcas $xc $yc 0 w 1 l 1
device sg13_hv_nmos Min $xi $yi 0 w 2 l 1
device sg13_hv_nmos Mfb $xf $yc 1 w 1 l 1

# clamp and load stacked on the left, in one n-well
# Mpdn is mirrored so that its source (vpr) lines up with the drains of Mcas and Mload.
set xp [expr {$xc + 1.5}]
set yp 6.49
set yl 9.12
device sg13_hv_pmos Mpdn $xp $yp 1 w 0.3 l 4
device sg13_hv_pmos Mload $xp $yl 0 w 1 l 4

# The generator leaves only 0.063 um2 of Metal1 on the narrow clamp's source
# and drain, so each gets a patch to meet M1.d (0.09 um2).
foreach side {-1 1} {
    set x1 [expr {$xp + $side * 2.2}]
    set x2 [expr {$xp + $side * 2.44}]
    rect m1 [expr {min($x1, $x2)}] [expr {$yp - 0.25}] [expr {max($x1, $x2)}] [expr {$yp + 0.25}]
}

# Cc, two units sharing one Metal5 plate
set xm 9.9
set ym1 5.35
set ym2 8.55
mim Cc1 $xm $ym1
mim Cc2 $xm $ym2
select clear

# vss rail, joined to the rings at their corners only
# A wide rail closer than 0.22 um to a gate contact's Metal1 breaks M1.e.
rect m1 0 0 $width 0.5
rect m2 0 0 $width 0.3
rect via1 0.4 0.05 [expr {$width - 0.4}] 0.25
foreach x [list $xc $xi $xf] {
    foreach side {-1 1} {
        set x1 [expr {$x + $side * 0.89}]
        set x2 [expr {$x + $side * 1.35}]
        rect m1 [expr {min($x1, $x2)}] 0.4 [expr {max($x1, $x2)}] 0.88
    }
}
rect m1 [expr {$xi + 0.54}] [expr {$yi - 0.8}] [expr {$xi + 1.28}] [expr {$yi + 0.8}]

# vdd rail, load ring and clamp ring
set yrail 10.55
rect m1 0 $yrail $width $height
rect m2 0 $yrail $width $height
rect via1 0.4 [expr {$yrail + 0.2}] [expr {$width - 0.4}] [expr {$yrail + 0.4}]
foreach x [list [expr {$xp - 2.78}] [expr {$xp + 2.39}]] {
    rect m1 $x [expr {$yl + 1.01}] [expr {$x + 0.39}] [expr {$yrail + 0.1}]
    rect m1 $x [expr {$yp + 0.66}] [expr {$x + 0.39}] [expr {$yl - 1.01}]
}
rect m1 [expr {$xp + 2.04}] [expr {$yl - 0.4}] [expr {$xp + 2.78}] [expr {$yl + 0.4}]

# ncas
rect m2 [expr {$xc + 0.59}] 1.74 [expr {$xi - 0.59}] 2.04

# vpr riser on the left: Mcas drain, Mpdn source, Mload drain
# Risers past a gate contact are 0.2 um wide to keep 0.21 um from it.
rect m2 [expr {$xc - 0.8}] 0.55 [expr {$xc - 0.6}] [expr {$yl + 0.47}]

# vpr under the row, to the gate of Mfb
rect m2 [expr {$xc - 0.8}] 0.55 [expr {$xf + 0.39}] 0.8
rect m2 [expr {$xf - 0.39}] 0.55 [expr {$xf + 0.39}] 1.1

# vpr from the top gate of Mfb up to the Cc plate
# Via4 keeps 0.81 um from the MIM, below the lower unit.
set yv 3.1
rect m2 [expr {$xf - 0.3}] [expr {$yc + 0.575}] [expr {$xf + 0.3}] [expr {$yv + 0.21}]
via via2 $xf $yv
via via3 $xf $yv
via via4 $xf $yv
rect m5 [expr {$xm - 1.9}] [expr {$yv - 0.21}] [expr {$xm + 1.9}] [expr {$ym1 - 1.9}]

# vb_cas, gate of Mcas up to gate of Mpdn
rect m2 [expr {$xc - 0.3}] [expr {$yc + 0.575}] [expr {$xc + 0.3}] [expr {$yp - 0.225}]

# Mpdn drain down to the ring of Min
rect m2 [expr {$xp + 2.1}] 4.15 [expr {$xp + 2.3}] $yp
rect m1 [expr {$xp + 2.05}] [expr {$yi + 1.51}] [expr {$xp + 2.35}] 4.45
rect via1 [expr {$xp + 2.1}] 4.2 [expr {$xp + 2.3}] 4.4

# vdd for the drain of Mfb
rect m2 [expr {$xf + 0.6}] [expr {$yc - 0.47}] [expr {$xf + 0.8}] [expr {$yrail + 0.1}]

# pd: gate of Min to the source of Mfb
set xs 6.9
set ys 5.32
rect m2 [expr {$xi - 0.39}] 3.57 [expr {$xf - 0.6}] 3.87
rect m2 [expr {$xf - 0.8}] [expr {$yc + 0.3}] [expr {$xf - 0.6}] 3.87

# pd up to the top plates of Cc
rect m2 [expr {$xs - 0.2}] 3.57 [expr {$xs + 0.2}] $ys
rect m2 [expr {$xs - 0.3}] [expr {$ys - 0.3}] [expr {$xs + 0.3}] [expr {$ys + 0.3}]
via via2 $xs $ys
via via3 $xs $ys
via via4 $xs $ys 0.2 0.42 1.0
via via5 $xs $ys 0.62 1.0 1.64
rect m6 [expr {$xs - 0.82}] [expr {$ys - 0.82}] [expr {$xm - 0.9}] [expr {$ys + 0.82}]
rect m6 [expr {$xm - 1.1}] [expr {$ym1 - 1.1}] [expr {$xm + 1.1}] [expr {$ym2 + 1.1}]

# ports
pad vdd 1 $xp [expr {$height - 0.3}]
pad vss 2 0.6 0.3
pad pd 3 [expr {$xf - 0.9}] 3.72
pad vpr 4 [expr {$xc - 0.9}] 3.9
pad vb_pr 5 $xp [expr {$yl - 0.72}]
pad vb_cas 6 $xc 4.8

box values 0 0 ${width}um ${height}um
units internal
property FIXED_BBOX [box values]
units microns
select top cell
writeall force $block ${block}_mcas ${block}_min ${block}_mfb ${block}_mpdn ${block}_mload ${block}_cc1 ${block}_cc2
gds write $block
quit -noprompt
