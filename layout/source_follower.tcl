# bhinna-pixel source follower layout
units microns
set block source_follower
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
set width 9.76
set height 4.9

# follower and sink side by side, rings 0.5 um apart
# Every ring keeps 0.43 um from the side edges, so the thick-oxide marker stays
# 0.16 um inside the cell.
set xf 1.78
set yf 2.39
set xs 6.48
set ys 1.89
device sg13_hv_nmos Mfol $xf $yf w 2 l 1
device sg13_hv_nmos Msink $xs $ys w 1 l 4
select clear

# vss rail, joined to the rings at their corners only
# A wide rail closer than 0.22 um to a gate contact's Metal1 breaks M1.e.
rect m1 0 0 $width 0.5
rect m2 0 0 $width 0.5
rect via1 0.4 0.15 [expr {$width - 0.4}] 0.35
foreach x [list [expr {$xf - 1.35}] [expr {$xf + 0.89}]] {
    rect m1 $x 0.4 [expr {$x + 0.46}] [expr {$yf - 1.51}]
}
foreach x [list [expr {$xs - 2.85}] [expr {$xs + 2.39}]] {
    rect m1 $x 0.4 [expr {$x + 0.46}] [expr {$ys - 1.01}]
}
rect m1 [expr {$xs + 2.04}] [expr {$ys - 0.4}] [expr {$xs + 2.78}] [expr {$ys + 0.4}]

# vdd rail and the follower's drain
# The riser is 0.2 um wide to keep 0.21 um from the gate contact.
rect m1 0 4.3 $width $height
rect m2 0 4.3 $width $height
rect via1 0.4 4.5 [expr {$width - 0.4}] 4.7
rect m2 [expr {$xf - 0.8}] [expr {$yf + 0.9}] [expr {$xf - 0.6}] 4.4

# vsf, follower source to sink drain
rect m2 [expr {$xf + 0.59}] [expr {$ys - 0.15}] [expr {$xs - 2.09}] [expr {$ys + 0.15}]

# ports
pad vdd 1 $xs [expr {$height - 0.3}]
pad vss 2 0.4 0.3
pad vpr 3 $xf [expr {$yf + 1.375}]
pad vsf 4 [expr {$xf + 1.6}] $ys
pad vb_sf 5 $xs [expr {$ys - 0.875}]

box values 0 0 ${width}um ${height}um
units internal
property FIXED_BBOX [box values]
units microns
select top cell
writeall force $block ${block}_mfol ${block}_msink
gds write $block
quit -noprompt
