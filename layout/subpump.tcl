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
set bline [dict create B1 61.4 B2 63.4]
dict for {net xb} $bline {
    rect metal2 [expr {$xb - 0.5}] $busbot [expr {$xb + 0.5}] 70.0
}

# metal5 stub from a cap's top plate to a boost line, through via2, via3 and via4
proc toboost {x0 y xl} {
    rect metal5 $x0 [expr {$y - 0.8}] [expr {$xl + 0.8}] [expr {$y + 0.8}]
    rect metal4 [expr {$xl - 0.7}] [expr {$y - 0.7}] [expr {$xl + 0.7}] [expr {$y + 0.7}]
    rect via4 [expr {$xl - 0.59}] [expr {$y - 0.59}] [expr {$xl + 0.59}] [expr {$y + 0.59}]
    rect metal3 [expr {$xl - 0.5}] [expr {$y - 0.5}] [expr {$xl + 0.5}] [expr {$y + 0.5}]
    via23 $xl $y
    rect metal2 [expr {$xl - 0.5}] [expr {$y - 0.5}] [expr {$xl + 0.5}] [expr {$y + 0.5}]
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

    # boost cap, a stacked pair: its bottom plate on the gate track, its top plate to the boost line
    # The via sits on the bottom plate's contact end, clear of capm (capm.8).
    set yc [expr {$y0 - 1.0}]
    mimpair cb[expr {$k + 1}] $capx $yc 10 10 g[expr {$k + 1}]b
    set yg [expr {$y0 + [dict get $toptrack g]}]
    rect metal2 30.0 [expr {$yg - 0.15}] [expr {$capx + 11.3}] [expr {$yg + 0.15}]
    rect metal2 [expr {$capx + 10.3}] [expr {$yg - 0.3}] [expr {$capx + 11.3}] [expr {$yg + 0.3}]
    rect via2 [expr {$capx + 10.6}] [expr {$yg - 0.2}] [expr {$capx + 11.0}] [expr {$yg + 0.2}]
    toboost [expr {$capx + 8.0}] [expr {$yc + 4.8}] [dict get $bline $bnet]
    incr k
}

# well cap of the output stage, a stacked pair above row 4's boost cap: bottom plate to the w track, top to B1
set y0 [expr {3 * $rowpitch}]
set yw [expr {$y0 + [dict get $toptrack w]}]
set yc [expr {$y0 + 11.5}]
mimpair cw4 $capx $yc 5.66 5.66 w4b
rect metal2 30.0 [expr {$yw - 0.15}] [expr {$capx + 7.0}] [expr {$yw + 0.15}]
rect metal2 [expr {$capx + 6.2}] [expr {$yw - 0.15}] [expr {$capx + 7.0}] [expr {$yc + 1.7}]
rect via2 [expr {$capx + 6.4}] [expr {$yc + 1.0}] [expr {$capx + 6.8}] [expr {$yc + 1.4}]
toboost [expr {$capx + 4.0}] [expr {$yc + 3.0}] [dict get $bline B1]

# ---- flying caps: six columns of four identical stacked 19 x 19 um pairs, two columns a stage node
# Bottom plates go by metal3 stubs to the plate line; top plates are joined by a metal5 strap, which drops to a
# metal4 bar above the columns.
set cols {n1 72.0 n1 98.0 n2 124.0 n2 150.0 n3 176.0 n3 202.0}
set colplate [dict create n1 P1 n2 P2 n3 P1]
# 21.5 um a unit keeps the middle nodes' metal5 strips 1.6 um apart (m5.2)
set bary [dict create n1 85.1 n2 87.1 n3 89.1]
set units {0.0 21.5 43.0 64.5}
set c 0
foreach {node xc} $cols {
    set i 0
    foreach yu $units {
        mimpair c${node}_${c}_$i $xc $yu 19 19 ${node}m[lindex {a b c d e f g h} [expr {($c % 2) * 4 + $i}]]
        # bottom plate to the plate line
        rect metal3 [expr {$xc + 20.0}] [expr {$yu + 8.0}] [expr {$xc + 23.5}] [expr {$yu + 11.0}]
        for {set v 0} {$v < 4} {incr v} {
            set yv [expr {$yu + 8.4 + 0.6 * $v}]
            rect via2 [expr {$xc + 22.3}] $yv [expr {$xc + 22.7}] [expr {$yv + 0.4}]
        }
        incr i
    }
    # top plates, and the drop to the node bar
    set yb [dict get $bary $node]
    rect metal5 [expr {$xc + 6.0}] 0.4 [expr {$xc + 13.0}] [expr {$yb + 1.7}]
    rect via4 [expr {$xc + 8.91}] [expr {$yb + 0.11}] [expr {$xc + 10.09}] [expr {$yb + 1.29}]
    # plate line
    if {[dict get $colplate $node] eq "P1"} {
        rect metal2 [expr {$xc + 21.5}] -7.0 [expr {$xc + 23.5}] 84.0
    } else {
        rect metal2 [expr {$xc + 21.5}] 0.0 [expr {$xc + 23.5}] 89.0
    }
    incr c
}
# plate bars
rect metal2 [expr {72.0 + 21.5}] -7.0 [expr {202.0 + 23.5}] -5.0
rect metal2 [expr {124.0 + 21.5}] 87.0 [expr {150.0 + 23.5}] 89.0

# node bars on metal4 from the buses to the far column
foreach {node xend} {n1 111.0 n2 163.0 n3 215.0} {
    set xb [dict get $bus $node]
    set y [dict get $bary $node]
    rect metal4 [expr {$xb - 0.5}] $y $xend [expr {$y + 1.4}]
    rect via3 [expr {$xb - 0.2}] [expr {$y + 0.5}] [expr {$xb + 0.2}] [expr {$y + 0.9}]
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
pin P1 metal2 134.0 -7.0 136.0 -5.0
pin P2 metal2 171.5 87.0 173.5 89.0
dict for {net xl} $bline {
    pin $net metal2 [expr {$xl - 0.5}] 69.0 [expr {$xl + 0.5}] 70.0
}

select top cell
gds write build/layout/subpump.gds
quit -noprompt
