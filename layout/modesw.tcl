# modesw layout
# Run by `make layout`: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/modesw.tcl

drc off
units microns
cellname rename (UNNAMED) modesw
load modesw
source layout/procs.tcl

# node buses on metal3, right of the rows
set bus [dict create NA 18.0 NB 20.0 VNEG 22.0 GSER 24.0 GPAR 26.0 GGND 28.0]
set vssx 122.0
set bustop 45.0
set busbot -38.0
dict for {net xb} $bus {
    rect metal3 [expr {$xb - 0.5}] $busbot [expr {$xb + 0.5}] $bustop
}
rect metal3 [expr {$vssx - 1.0}] $busbot [expr {$vssx + 1.0}] $bustop

# track to a bus through via2
proc tobus {xb y} {
    rect metal2 [expr {$xb - 0.25}] [expr {$y - 0.25}] [expr {$xb + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$xb - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
}

# ---- series and parallel switches, one p-well each in one deep n-well
tops 12.6
set rows {
    {0.0 NA NB GSER {{ser 10 0.5 4 {a b a b a} g} {swa 4 0.5 1 {a w} b} {swb 4 0.5 1 {b w} a}}}
    {22.0 NA VNEG GPAR {{par 10 0.5 4 {a b a b a} g} {pwa 4 0.5 1 {a w} b} {pwb 4 0.5 1 {b w} a}}}
}
set r 0
foreach row $rows {
    lassign $row y0 a b g devices
    stage m$r 0 $y0 $devices [expr {[dict get $bus $g] + 0.5}]
    foreach {net node} [list a $a b $b g $g] {
        tobus [dict get $bus $node] [expr {$y0 + [dict get $toptrack $net]}]
    }
    incr r
}

set dx0 -5.5
set dx1 16.5
set dy0 -5.6
set dy1 38.7
rect dnwell $dx0 $dy0 $dx1 $dy1
rect nwell [expr {$dx0 - 0.5}] [expr {$dy0 - 0.5}] [expr {$dx0 + 2.5}] [expr {$dy1 + 0.5}]
rect nwell [expr {$dx1 - 2.5}] [expr {$dy0 - 0.5}] [expr {$dx1 + 0.5}] [expr {$dy1 + 0.5}]
rect nwell [expr {$dx0 - 0.5}] [expr {$dy0 - 0.5}] [expr {$dx1 + 0.5}] [expr {$dy0 + 2.5}]
rect nwell [expr {$dx0 - 0.5}] [expr {$dy1 - 2.5}] [expr {$dx1 + 0.5}] [expr {$dy1 + 0.5}]
rect nwell $dx0 14.3 $dx1 19.4

# n-well taps to VDDA on the left side of the frame
rect nsd [expr {$dx0 + 0.3}] [expr {$dy0 + 0.3}] [expr {$dx0 + 1.3}] [expr {$dy1 - 0.3}]
rect nsc [expr {$dx0 + 0.55}] [expr {$dy0 + 0.55}] [expr {$dx0 + 1.05}] [expr {$dy1 - 0.55}]
rect mcon [expr {$dx0 + 0.55}] [expr {$dy0 + 0.55}] [expr {$dx0 + 1.05}] [expr {$dy1 - 0.55}]
rect metal1 [expr {$dx0 + 0.4}] [expr {$dy0 + 0.4}] [expr {$dx0 + 1.2}] [expr {$dy1 - 0.4}]
pin VDDA metal1 [expr {$dx0 + 0.4}] [expr {$dy1 - 2.0}] [expr {$dx0 + 1.2}] [expr {$dy1 - 0.4}]

# ---- ground switch, PMOS with its n-well at VSS, below the deep n-well
tops 22.6
set y0 -34.0
set xend [stage mg 0 $y0 {{gnd 20 0.5 10 {a b a b a b a b a b a} g}} [expr {[dict get $bus GGND] + 0.5}] pfet_g5v0d10v5]
tobus [dict get $bus NB] [expr {$y0 + [dict get $toptrack a]}]
tobus [dict get $bus GGND] [expr {$y0 + [dict get $toptrack g]}]
# n-well ring (w track) and source (b track) to VSS
set yb [expr {$y0 + [dict get $toptrack b]}]
set yw [expr {$y0 + [dict get $toptrack w]}]
set xj [expr {$xend + 2.1}]
rect metal1 [expr {$xj - 0.15}] [expr {$yb - 0.16}] [expr {$xj + 0.15}] [expr {$yw + 0.16}]
via1 $xj $yb
via1 $xj $yw
rect metal2 [expr {[dict get $bus GGND] + 0.5}] [expr {$yb - 0.15}] $vssx [expr {$yb + 0.15}]
tobus $vssx $yb

# ---- tank caps, eight stacked 15.5 x 15.5 um pairs each in two columns; bottom plates to VSS, top plates on
# metal5 straps that drop to the node bars
# 18 um a unit keeps the middle nodes' metal5 strips 1.6 um apart (m5.2).
set cols {NA 34.0 NA 56.0 NB 78.0 NB 100.0}
set bary [dict create NA 41.5 NB 43.5]
set c 0
foreach {node xc} $cols {
    set i 0
    foreach yu {-30.0 -12.0 6.0 24.0} {
        mimpair c${node}_${c}_$i $xc $yu 15.5 15.5 [string tolower $node]m[lindex {a b c d e f g h} [expr {($c % 2) * 4 + $i}]]
        rect metal3 [expr {$xc + 16.5}] [expr {$yu + 6.0}] [expr {$vssx + 1.0}] [expr {$yu + 9.0}]
        incr i
    }
    set yb [dict get $bary $node]
    rect metal5 [expr {$xc + 4.0}] -29.6 [expr {$xc + 11.0}] [expr {$yb + 1.7}]
    rect via4 [expr {$xc + 6.91}] [expr {$yb + 0.11}] [expr {$xc + 8.09}] [expr {$yb + 1.29}]
    incr c
}
foreach {node xend} {NA 69.0 NB 113.0} {
    set xb [dict get $bus $node]
    set y [dict get $bary $node]
    rect metal4 [expr {$xb - 0.5}] $y $xend [expr {$y + 1.4}]
    rect via3 [expr {$xb - 0.2}] [expr {$y + 0.5}] [expr {$xb + 0.2}] [expr {$y + 0.9}]
}

# substrate tap to VSS, left of the frame, tied to the VSS bus along the bottom
set sx [expr {$dx0 - 3.5}]
rect psd $sx -36.0 [expr {$sx + 1.0}] $dy1
rect psc [expr {$sx + 0.25}] -35.75 [expr {$sx + 0.75}] [expr {$dy1 - 0.25}]
rect mcon [expr {$sx + 0.25}] -35.75 [expr {$sx + 0.75}] [expr {$dy1 - 0.25}]
rect metal1 [expr {$sx + 0.1}] -39.5 [expr {$sx + 0.9}] [expr {$dy1 - 0.1}]
via1 [expr {$sx + 0.5}] -39.0
rect metal2 [expr {$sx + 0.1}] -39.3 [expr {$vssx + 0.3}] -38.7
rect metal3 [expr {$vssx - 1.0}] -39.3 [expr {$vssx + 1.0}] $busbot
tobus $vssx -39.0
pin VSS metal1 [expr {$sx + 0.1}] [expr {$dy1 - 2.0}] [expr {$sx + 0.9}] [expr {$dy1 - 0.1}]

# ports
dict for {net xb} $bus {
    pin $net metal3 [expr {$xb - 0.5}] [expr {$bustop - 1.0}] [expr {$xb + 0.5}] $bustop
}

select top cell
gds write build/layout/modesw.gds
quit -noprompt
