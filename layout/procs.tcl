# drawing steps shared by the pump core's layouts

# rectangle on one layer, in microns
proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# via1 centred on a point, with 0.09 um of metal around it
proc via1 {x y} {
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# stacked via2 and via3 centred on a point
proc via23 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# label a port on metal
proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# one 5 V transistor from the kit's generator, gate contact at the bottom only
proc fet {name x y w l nf {tapvia 0} {model nfet_g5v0d10v5}} {
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p topc 0
    dict set p viagl $tapvia
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
}

# right edge of a device's diffusion, from its origin
proc diffright {l nf} {
    return [expr {0.525 + $nf * ($l + 0.29) + 0.29}]
}

# track heights of a row, from its device origin; the top tracks start topbase above it, clear of the devices
set topbase 7.6
set toptrack [dict create a 7.6 b 8.3 g 9.0 w 9.7]

proc tops {base} {
    global topbase toptrack
    set topbase $base
    set toptrack [dict create a $base b [expr {$base + 0.7}] g [expr {$base + 1.4}] w [expr {$base + 2.1}]]
}
set bottrack [dict create g -0.9 a -1.6 b -2.3]

# source and drain stripe to its top track
proc sd {x0 y0 w l k net} {
    global toptrack
    set xc [expr {$x0 + 0.67 + $k * ($l + 0.29)}]
    set yt [expr {$y0 + [dict get $toptrack $net]}]
    rect metal1 [expr {$xc - 0.115}] [expr {$y0 + 0.965 + $w - 0.1}] [expr {$xc + 0.115}] [expr {$yt + 0.16}]
    via1 $xc $yt
}

# gate pad to its bottom track
proc gate {x0 y0 l k net} {
    global bottrack
    set xc [expr {$x0 + 0.815 + $k * ($l + 0.29) + $l / 2.0}]
    set yb [expr {$y0 + [dict get $bottrack $net]}]
    rect metal1 [expr {$xc - 0.15}] [expr {$yb - 0.16}] [expr {$xc + 0.15}] [expr {$y0 + 0.7}]
    via1 $xc $yb
}

# one row of transistors in one well, with its nets on metal2 tracks above and below
# devices: list of {name w l nf sd-nets gate-net}; returns the x after the last device
proc stage {row x0 y0 devices xtrack {model nfet_g5v0d10v5}} {
    global toptrack bottrack
    set x $x0
    set first 1
    foreach d $devices {
        lassign $d name w l nf nets gnet
        fet ${row}_$name $x $y0 $w $l $nf $first $model
        if {$first} {
            # well tap ring to the w track
            set yt [expr {$y0 + [dict get $toptrack w]}]
            rect metal1 [expr {$x - 0.115}] [expr {$y0 + 0.1}] [expr {$x + 0.115}] [expr {$yt + 0.16}]
            via1 $x $yt
            set first 0
        }
        set k 0
        foreach net $nets {
            sd $x $y0 $w $l $k $net
            incr k
        }
        for {set f 0} {$f < $nf} {incr f} {
            gate $x $y0 $l $f $gnet
        }
        # separate tap rings, 0.4 um apart: abutted rings of unequal height overlap partly between subcells
        set x [expr {$x + [diffright $l $nf] + 0.67 + 0.145 + 0.4}]
    }
    set xend [expr {$x + 0.6}]

    # tracks on metal2
    foreach net {a b g w} {
        set yt [expr {$y0 + [dict get $toptrack $net]}]
        rect metal2 [expr {$x0 - 0.5}] [expr {$yt - 0.15}] $xtrack [expr {$yt + 0.15}]
    }
    foreach net {g a b} {
        set yb [expr {$y0 + [dict get $bottrack $net]}]
        rect metal2 [expr {$x0 - 0.5}] [expr {$yb - 0.15}] [expr {$xend + 2.6}] [expr {$yb + 0.15}]
    }

    # join each bottom track to its top track at the end of the row
    set xj $xend
    foreach net {g a b} {
        set yb [expr {$y0 + [dict get $bottrack $net]}]
        set yt [expr {$y0 + [dict get $toptrack $net]}]
        rect metal1 [expr {$xj - 0.15}] [expr {$yb - 0.16}] [expr {$xj + 0.15}] [expr {$yt + 0.16}]
        via1 $xj $yb
        via1 $xj $yt
        set xj [expr {$xj + 0.7}]
    }
    return $xend
}

# one stacked series pair in one footprint, for twice the voltage at half the capacitance
# A cap_mim_m3_1 (bottom plate on metal3, top on metal4) sits under a cap_mim_m3_2 (bottom on metal4, top on
# metal5). The upper one is mirrored so that its metal4 stays 1.46 um from the lower one's bottom contact strip,
# which cap2m.11 needs. The bottom plate spans x .. x+w+1.86, the top plate x-0.02 .. x+w-0.18 and
# y+0.275 .. y+l+0.115, and the middle node reaches x-3.3 on metal4 and metal5.
proc mimpair {name x y w l {mid ""}} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_l {*}$p
    set p [sky130::sky130_fd_pr__cap_mim_m3_2_defaults]
    dict set p w $w
    dict set p l $l
    set xu [expr {$x - 3.3}]
    set yu [expr {$y - 0.205}]
    box values $xu $yu $xu $yu
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_2 ${name}_u {*}$p
    select cell ${name}_u
    sideways
    select clear
    # name the middle node as the schematic does, on its metal5 strip
    if {$mid ne ""} {
        set ym [expr {$y + $l / 2.0}]
        box values [expr {$x - 3.3}] [expr {$ym - 0.8}] [expr {$x - 1.7}] [expr {$ym + 0.8}]
        paint metal5
        label $mid c metal5
    }
}
