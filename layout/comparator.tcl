# bhinna-pixel comparator layout
units microns
set block comparator
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
foreach stale [glob -nocomplain ${block}.mag ${block}_*.mag] {file delete $stale}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# generated device with its guard ring centred at (x, y)
proc device {gen inst x y args} {
    global block
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $inst {*}$args nf 1 m 1 guard 1
    set cell [instance list celldef $inst]
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    lassign [instance list abutment $inst] ax ay
    select cell $inst
    lassign [box values] bx by
    move to [expr {$bx + $x + $x1 - $ax}]um [expr {$by + $y + $y1 - $ay}]um
    cellname rename $cell ${block}_[string tolower $inst]
}

proc pad {name index x y} {
    box values [expr {$x - 0.3}]um [expr {$y - 0.3}]um [expr {$x + 0.3}]um [expr {$y + 0.3}]um
    paint m2
    label $name c m2
    port make $index
}

load $block
set width 8.24
set height 9.76

# devices, one column
# The sink ring sits 0.27 um inside both side edges, so its thick-oxide marker
# ends on the edge and merges with that of an abutted comparator.
set cx [expr {$width / 2}]
set yn 2.39
set yp 7.27
device sg13_hv_nmos Mn $cx $yn w 2 l 6
device sg13_hv_pmos Mp $cx $yp w 2 l 2
select clear

# vss rail, joined to the sink's ring at its corners only
# A wide rail closer than 0.22 um to the gate contact's Metal1 breaks M1.e.
rect m1 0 0 $width 0.5
rect m2 0 0 $width 0.5
rect via1 0.4 0.15 [expr {$width - 0.4}] 0.35
foreach x [list 0 [expr {$width - 0.46}]] {
    rect m1 $x 0.4 [expr {$x + 0.46}] [expr {$yn - 1.51}]
}
rect m1 [expr {$cx + 3.04}] [expr {$yn - 0.7}] [expr {$cx + 3.78}] [expr {$yn + 0.7}]

# vdd rail, joined the same way to the load's ring
set yrail [expr {$yp + 1.89}]
rect m1 0 $yrail $width $height
rect m2 0 $yrail $width $height
rect via1 0.4 [expr {$yrail + 0.2}] [expr {$width - 0.4}] [expr {$yrail + 0.4}]
foreach x [list [expr {$cx - 1.78}] [expr {$cx + 1.39}]] {
    rect m1 $x [expr {$yp + 1.51}] [expr {$x + 0.39}] [expr {$yrail + 0.1}]
}
rect m1 [expr {$cx + 1.04}] [expr {$yp - 0.7}] [expr {$cx + 1.78}] [expr {$yp + 0.7}]

# vdiff across the whole width, so abutted comparators join
set ydiff [expr {$yp + 1.18}]
rect m2 0 $ydiff $width [expr {$ydiff + 0.3}]

# out, both drains to the right edge between the devices
# The risers are 0.2 um wide to keep 0.21 um from the gate contacts.
set ylink 4.5
rect m2 [expr {$cx - 3.3}] [expr {$yn + 0.9}] [expr {$cx - 3.1}] [expr {$ylink + 0.3}]
rect m2 [expr {$cx - 3.3}] $ylink [expr {$width - 0.15}] [expr {$ylink + 0.3}]
rect m2 [expr {$cx - 1.3}] $ylink [expr {$cx - 1.1}] [expr {$yp - 0.9}]

# ports
pad vdd 1 $cx [expr {$height - 0.3}]
pad vss 2 0.4 0.3
pad vdiff 3 0.4 $ydiff
pad out 4 [expr {$width - 0.45}] [expr {$ylink + 0.15}]
pad vb_th 5 $cx [expr {$yn - 1.0}]

box values 0 0 ${width}um ${height}um
units internal
property FIXED_BBOX [box values]
units microns
select top cell
writeall force $block ${block}_mn ${block}_mp
gds write $block
quit -noprompt
