# subpump layout
# Run by `make layout`: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/subpump.tcl

drc off
units microns
cellname rename (UNNAMED) subpump
load subpump
source layout/procs.tcl

# ---- stage rows, one p-well each, 16 um apart
set rowpitch 16
set rows {
    {IN n1 g1 w1 B2 {
        {t 5 0.5 2 {a b a} g} {r 4 0.5 1 {g b} a} {h 1 0.5 1 {b g} b} {gd 0.42 8 1 {g b} g}
        {wb 2 0.5 1 {b w} a}}}
    {n1 n2 g2 w2 B1 {
        {t 5 0.5 2 {a b a} g} {r 4 0.5 1 {g b} a} {h 1 0.5 1 {b g} b} {gd 0.42 8 1 {g b} g}
        {wa 2 0.5 1 {a w} b} {wb 2 0.5 1 {b w} a} {wc 2 0.5 1 {a w} g}}}
    {n2 n3 g3 w3 B2 {
        {t 5 0.5 2 {a b a} g} {r 4 0.5 1 {g b} a} {h 1 0.5 1 {b g} b} {gd 0.42 8 1 {g b} g}
        {wa 2 0.5 1 {a w} b} {wb 2 0.5 1 {b w} a} {wc 2 0.5 1 {a w} g}}}
    {n3 OUT g4 w4 B1 {
        {t 5 0.5 2 {a b a} g} {r 4 0.5 1 {g b} a} {h 1 0.5 1 {b g} b} {gd 0.42 8 1 {g b} g}
        {wa 2 0.5 1 {a w} b} {wc 2 0.5 1 {a w} g}}}
}

# node buses on metal3, right of the rows
set bus [dict create IN 35.5 n1 37.5 n2 39.5 n3 41.5 OUT 43.5]
set bustop 91.0
set busbot -4.0
set capx 48.0
dict for {net xb} $bus {
    rect metal3 [expr {$xb - 0.5}] $busbot [expr {$xb + 0.5}] $bustop
}

# boost lines on metal2, right of the boost caps
set bline [dict create B1 58.4 B2 60.4]
dict for {net xb} $bline {
    rect metal2 [expr {$xb - 0.5}] $busbot [expr {$xb + 0.5}] 70.0
}

set k 0
foreach row $rows {
    lassign $row a b g w bnet devices
    set y0 [expr {$k * $rowpitch}]
    stage s[expr {$k + 1}] 0 $y0 $devices [expr {[dict get $bus $b] + 0.5}]

    # a and b tracks to their buses
    foreach {net node} [list a $a b $b] {
        set xb [dict get $bus $node]
        set yt [expr {$y0 + [dict get $toptrack $net]}]
        rect metal2 [expr {$xb - 0.3}] [expr {$yt - 0.15}] [expr {$xb + 0.3}] [expr {$yt + 0.15}]
        rect metal2 [expr {$xb - 0.25}] [expr {$yt - 0.25}] [expr {$xb + 0.25}] [expr {$yt + 0.25}]
        rect via2 [expr {$xb - 0.2}] [expr {$yt - 0.2}] [expr {$xb + 0.2}] [expr {$yt + 0.2}]
    }

    # boost cap: its top plate to the gate track, its bottom plate to the boost line
    set yc [expr {$y0 - 1.0}]
    mim cb[expr {$k + 1}] $capx $yc 7 7
    set yg [expr {$y0 + [dict get $toptrack g]}]
    rect metal2 30.0 [expr {$yg - 0.15}] [expr {$capx + 3.5}] [expr {$yg + 0.15}]
    rect metal2 [expr {$capx + 2.5}] [expr {$yg - 0.3}] [expr {$capx + 3.5}] [expr {$yg + 0.3}]
    rect metal3 [expr {$capx + 2.5}] [expr {$yg - 0.3}] [expr {$capx + 3.5}] [expr {$yg + 0.3}]
    via23 [expr {$capx + 3.0}] $yg
    rect metal4 [expr {$capx + 2.5}] [expr {$yc + 5.0}] [expr {$capx + 3.5}] [expr {$yg + 0.3}]
    set xl [dict get $bline $bnet]
    rect metal3 [expr {$capx + 8.0}] [expr {$yc + 2.0}] [expr {$xl + 0.5}] [expr {$yc + 3.0}]
    rect via2 [expr {$xl - 0.2}] [expr {$yc + 2.3}] [expr {$xl + 0.2}] [expr {$yc + 2.7}]
    incr k
}

# well cap of the output stage: its top plate to the w track of row 4, its bottom plate to B1
set y0 [expr {3 * $rowpitch}]
set yw [expr {$y0 + [dict get $toptrack w]}]
set yc [expr {$y0 + 12.0}]
mim cw4 $capx $yc 4 4
rect metal2 30.0 [expr {$yw - 0.15}] [expr {$capx + 1.0}] [expr {$yw + 0.15}]
rect metal2 $capx [expr {$yw - 0.3}] [expr {$capx + 1.0}] [expr {$yw + 0.3}]
rect metal3 $capx [expr {$yw - 0.3}] [expr {$capx + 1.0}] [expr {$yw + 0.3}]
via23 [expr {$capx + 0.5}] $yw
rect metal4 $capx [expr {$yw - 0.3}] [expr {$capx + 1.0}] [expr {$yc + 2.0}]
set xl [dict get $bline B1]
rect metal3 [expr {$capx + 5.0}] [expr {$yc + 1.5}] [expr {$xl + 0.5}] [expr {$yc + 2.5}]
rect via2 [expr {$xl - 0.2}] [expr {$yc + 1.8}] [expr {$xl + 0.2}] [expr {$yc + 2.2}]

# ---- flying caps: three columns of four identical 19 x 19 um units, one orientation
# Top plates (stage nodes) are joined by a metal4 strap; bottom plates go by metal3 stubs to the plate line.
set colx [dict create n1 66.0 n2 92.0 n3 118.0]
set colplate [dict create n1 P1 n2 P2 n3 P1]
set strapend [dict create n1 86.0 n2 88.0 n3 90.0]
set units {0.0 21.0 42.0 63.0}
dict for {node xc} $colx {
    set i 0
    foreach yu $units {
        mim c${node}_$i $xc $yu 19 19
        # bottom plate to the plate line
        rect metal3 [expr {$xc + 20.0}] [expr {$yu + 8.0}] [expr {$xc + 23.5}] [expr {$yu + 11.0}]
        for {set v 0} {$v < 4} {incr v} {
            set yv [expr {$yu + 8.4 + 0.6 * $v}]
            rect via2 [expr {$xc + 22.3}] $yv [expr {$xc + 22.7}] [expr {$yv + 0.4}]
        }
        incr i
    }
    # top plates
    rect metal4 [expr {$xc + 6.0}] 0.4 [expr {$xc + 13.0}] [dict get $strapend $node]
    # plate line
    if {[dict get $colplate $node] eq "P1"} {
        rect metal2 [expr {$xc + 21.5}] -7.0 [expr {$xc + 23.5}] 82.0
    } else {
        rect metal2 [expr {$xc + 21.5}] 0.0 [expr {$xc + 23.5}] 89.0
    }
}
# plate bars
rect metal2 [expr {[dict get $colx n1] + 21.5}] -7.0 [expr {[dict get $colx n3] + 23.5}] -5.0
rect metal2 [expr {[dict get $colx n2] + 21.5}] 87.0 [expr {[dict get $colx n2] + 31.0}] 89.0

# node bars on metal4 from the buses to the straps
foreach {node y} {n1 85.0 n2 87.0 n3 89.0} {
    set xb [dict get $bus $node]
    rect metal4 [expr {$xb - 0.5}] $y [expr {[dict get $colx $node] + 13.0}] [expr {$y + 1.0}]
    rect via3 [expr {$xb - 0.3}] [expr {$y + 0.3}] [expr {$xb + 0.1}] [expr {$y + 0.7}]
}

# ---- deep n-well under the rows; an n-well frame and strips split it into one p-well a row
set dx0 -5.5
set dx1 35.0
set dy0 -5.6
set dy1 [expr {3 * $rowpitch + 11.7}]
rect dnwell $dx0 $dy0 $dx1 $dy1
rect nwell [expr {$dx0 - 0.5}] [expr {$dy0 - 0.5}] [expr {$dx0 + 2.5}] [expr {$dy1 + 0.5}]
rect nwell [expr {$dx1 - 2.5}] [expr {$dy0 - 0.5}] [expr {$dx1 + 0.5}] [expr {$dy1 + 0.5}]
rect nwell [expr {$dx0 - 0.5}] [expr {$dy0 - 0.5}] [expr {$dx1 + 0.5}] [expr {$dy0 + 2.5}]
rect nwell [expr {$dx0 - 0.5}] [expr {$dy1 - 2.5}] [expr {$dx1 + 0.5}] [expr {$dy1 + 0.5}]
for {set k 0} {$k < 3} {incr k} {
    set y0 [expr {$k * $rowpitch}]
    rect nwell $dx0 [expr {$y0 + 9.4}] $dx1 [expr {$y0 + 13.2}]
}

# n-well taps to VDDA on the left side of the frame
rect nsd [expr {$dx0 + 0.3}] [expr {$dy0 + 0.3}] [expr {$dx0 + 1.3}] [expr {$dy1 - 0.3}]
rect nsc [expr {$dx0 + 0.55}] [expr {$dy0 + 0.55}] [expr {$dx0 + 1.05}] [expr {$dy1 - 0.55}]
rect mcon [expr {$dx0 + 0.55}] [expr {$dy0 + 0.55}] [expr {$dx0 + 1.05}] [expr {$dy1 - 0.55}]
rect metal1 [expr {$dx0 + 0.4}] [expr {$dy0 + 0.4}] [expr {$dx0 + 1.2}] [expr {$dy1 - 0.4}]
pin VDDA metal1 [expr {$dx0 + 0.4}] [expr {$dy1 - 2.0}] [expr {$dx0 + 1.2}] [expr {$dy1 - 0.4}]

# substrate tap to VSS, left of the frame
set sx [expr {$dx0 - 3.5}]
rect psd $sx $dy0 [expr {$sx + 1.0}] $dy1
rect psc [expr {$sx + 0.25}] [expr {$dy0 + 0.25}] [expr {$sx + 0.75}] [expr {$dy1 - 0.25}]
rect mcon [expr {$sx + 0.25}] [expr {$dy0 + 0.25}] [expr {$sx + 0.75}] [expr {$dy1 - 0.25}]
rect metal1 [expr {$sx + 0.1}] [expr {$dy0 + 0.1}] [expr {$sx + 0.9}] [expr {$dy1 - 0.1}]
pin VSS metal1 [expr {$sx + 0.1}] [expr {$dy1 - 2.0}] [expr {$sx + 0.9}] [expr {$dy1 - 0.1}]

# ports
set xb [dict get $bus IN]
pin IN metal3 [expr {$xb - 0.5}] [expr {$bustop - 1.0}] [expr {$xb + 0.5}] $bustop
set xb [dict get $bus OUT]
pin OUT metal3 [expr {$xb - 0.5}] [expr {$bustop - 1.0}] [expr {$xb + 0.5}] $bustop
pin P1 metal2 [expr {[dict get $colx n2] + 10.0}] -7.0 [expr {[dict get $colx n2] + 12.0}] -5.0
pin P2 metal2 [expr {[dict get $colx n2] + 29.0}] 87.0 [expr {[dict get $colx n2] + 31.0}] 89.0
dict for {net xl} $bline {
    pin $net metal2 [expr {$xl - 0.5}] 69.0 [expr {$xl + 0.5}] 70.0
}

select top cell
gds write build/layout/subpump.gds
quit -noprompt
