units microns
drc off

# TOOLKIT
# All coordinates in um, on the 5 nm grid

proc snapped {value} {expr {round($value * 200) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    box [snapped [expr {min($x0, $x1)}]]um [snapped [expr {min($y0, $y1)}]]um \
        [snapped [expr {max($x0, $x1)}]]um [snapped [expr {max($y0, $y1)}]]um
    paint $layer
}

# Wire of a given width from (x0, y0) to (x1, y1), straight or as an L (horizontal first)
proc wire {layer width x0 y0 x1 y1} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {min($y0, $y1) - $h}] [expr {$x1 + $h}] [expr {max($y0, $y1) + $h}]
}

# Via stack between two metals at a point, with the metals around each cut
array set cut {mcon 0.23 via1 0.32 via2 0.32 via3 0.4 via4 1.3}
array set upper {mcon metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
array set lower {mcon locali via1 metal1 via2 metal2 via3 metal3 via4 metal4}
array set metal_width {locali 0.17 metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3 metal5 1.6}
proc stack {x y from to} {
    set order {locali metal1 metal2 metal3 metal4 metal5}
    set vias {mcon via1 via2 via3 via4}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        set via [lindex $vias $i]
        set h [expr {$::cut($via) / 2.0}]
        set m [expr {$h + 0.06}]
        rect $::lower($via) [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
        rect $::upper($via) [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
        rect $via [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Port label on a shape drawn in this cell
proc pin {name layer x y} {
    set ::pins([cellname list self],$name) [list $layer $x $y]
    set h [expr {max(0.1, $::metal_width($layer) / 2.0)}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Generator device with its lower left corner at (x, y)
proc device {name generator x y args} {
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    return [box values]
}

# Connected metal1 shapes of a generator device, as bounding boxes in the parent's um:
# vertical ones (source and drain) from left to right, then horizontal ones (gates, guard)
proc pads {name} {
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    writeall force $cell
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set scale 0.01
    set layer ""
    set shapes {}
    set x0min 1e9
    set y0min 1e9
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set scale [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1] && $layer ne "checkpaint"} {
            set x0min [expr {min($x0min, $x0)}]
            set y0min [expr {min($y0min, $y0)}]
            if {$layer in {metal1 viali mcon via1}} {lappend shapes [list $x0 $y0 $x1 $y1]}
        }
    }
    set groups {}
    foreach shape $shapes {
        lassign $shape ax0 ay0 ax1 ay1
        set merged [list $shape]
        set rest {}
        foreach group $groups {
            set touch 0
            foreach other $group {
                lassign $other cx0 cy0 cx1 cy1
                if {$ax0 <= $cx1 && $cx0 <= $ax1 && $ay0 <= $cy1 && $cy0 <= $ay1} {set touch 1; break}
            }
            if {$touch} {set merged [concat $merged $group]} else {lappend rest $group}
        }
        set groups [concat $rest [list $merged]]
    }
    set vertical {}
    set horizontal {}
    foreach group $groups {
        set gx0 1e9; set gy0 1e9; set gx1 -1e9; set gy1 -1e9
        foreach shape $group {
            lassign $shape sx0 sy0 sx1 sy1
            set gx0 [expr {min($gx0, $sx0)}]; set gy0 [expr {min($gy0, $sy0)}]
            set gx1 [expr {max($gx1, $sx1)}]; set gy1 [expr {max($gy1, $sy1)}]
        }
        set box [list [expr {$bx0 + ($gx0 - $x0min) * $scale}] [expr {$by0 + ($gy0 - $y0min) * $scale}] \
                      [expr {$bx0 + ($gx1 - $x0min) * $scale}] [expr {$by0 + ($gy1 - $y0min) * $scale}]]
        if {$gy1 - $gy0 > $gx1 - $gx0} {lappend vertical $box} else {lappend horizontal $box}
    }
    return [list [lsort -real -index 0 $vertical] [lsort -real -index 1 $horizontal]]
}

proc cx {r} {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}
proc cy {r} {expr {([lindex $r 1] + [lindex $r 3]) / 2.0}}
proc centre {r} {list [cx $r] [cy $r]}

# Metal2 track at height y over some strips of a device, with a via on each
proc track {strips indices y} {
    set xs {}
    foreach k $indices {
        set x [cx [lindex $strips $k]]
        stack $x $y metal1 metal2
        lappend xs $x
    }
    wire metal2 0.44 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Metal1 bar over a row of pads
proc join_pads {pads} {
    set x0 [tcl::mathfunc::min {*}[lmap p $pads {lindex $p 0}]]
    set x1 [tcl::mathfunc::max {*}[lmap p $pads {lindex $p 2}]]
    rect metal1 $x0 [lindex [lindex $pads 0] 1] $x1 [lindex [lindex $pads 0] 3]
}

# PAIR
# C and 2C: 1 pF units in a 6 x 5 grid, the outer ring dummies. Columns 1 and 4 are gp's, 2 and 3 gn's;
# the middle row holds C (to inp, inn), the rows above and below 2C (to vf), so that every group
# shares the array's centre
set unit_pitch_x 25.3       ;# metal3 of one unit 1.34 um from the next unit's MIM
set unit_pitch_y 23.8
set array_y 44.0
set pair_top 165.5          ;# vf leaves the array's left column above its top
proc unit_centre {column row} {
    list [expr {$column * $::unit_pitch_x + 12.03}] [expr {$::array_y + $row * $::unit_pitch_y + 11.3}]
}

proc pair_mos {name generator x y width length fingers gates} {
    # gates on top with the guard's metal1 below, or the other way round
    if {$gates eq "top"} {set sides {topc 1 botc 0 viagb 100}} else {set sides {topc 0 botc 1 viagt 100}}
    device $name $generator $x $y w $width l $length nf $fingers guard 1 {*}$sides
    return [pads $name]
}

# Metal4 from a shape to its net's bus, with vias at both ends
proc drop {x y layer net} {
    stack $x $y $layer metal4
    wire metal4 0.5 $x $y $x $::bus($net)
    stack $x $::bus($net) metal3 metal4
}

set centre 75.28            ;# the array's vertical centre line
set gp_trunk 20.0
set gn_trunk [expr {2 * $centre - $gp_trunk}]
array set bus {vss 1.0 vdd 2.0 vb 3.0 vbr 4.0 vbrn 5.0 settle_b 6.0 rfb 7.0}


# Origin of a device in the side row, offset from gp's trunk or reflected for gn's side
proc side_x {offset width mirror} {
    expr {$mirror ? 2 * $::centre - ($::gp_trunk + $offset) - ($width - 0.53) : $::gp_trunk + $offset}
}

# Gate resistors and settle switch of one side, in a row below the buses. Every terminal rises
# on metal4 to its bus; the gate's own terminals go to a metal3 line that joins its trunk
proc side {gate trunk mirror} {
    if {$gate eq "gp"} {
        set switch {m11 m16 m18}
        set outer vb
        set devices {m6a m6b m6c m7 m14}
        set far {vb vb vb vb vb}
    } else {
        set switch {m13 m17 m19}
        set outer rfb
        set devices {m8a m8b m8c m9 m15}
        set far {rfb rfb rfb rfb vb}
    }
    set y0 -16.0
    set dir [expr {$mirror ? -1 : 1}]
    lassign $switch inner outer_pfet hold

    # SETTLE SWITCH
    # gate-side pfet, well at vb, with the gate on its two inner strips and the middle node on the other three
    lassign [pair_mos $inner sky130_fd_pr__pfet_01v8_lvt [side_x 2.0 4.23 $mirror] $y0 10 0.35 4 bottom] strips bars
    if {$mirror} {set strips [lreverse $strips]}
    set inner_strips $strips
    set pads [lrange $bars 0 end-1]
    set guard [lindex $bars end]
    track $strips {1 3} [expr {$y0 + 8.0}]
    track $strips {0 2 4} [expr {$y0 + 2.0}]
    wire metal2 0.44 [cx [lindex $strips 1]] [expr {$y0 + 8.0}] $trunk [expr {$y0 + 8.0}]
    stack $trunk [expr {$y0 + 8.0}] metal2 metal4
    drop [cx [lindex $strips 2]] [cy $guard] metal1 vb
    join_pads $pads
    set xs [expr {$mirror ? [lindex $guard 2] + 0.6 : [lindex $guard 0] - 0.6}]
    rect metal1 [expr {min($xs, [lindex [lindex $pads 0] 0])}] [lindex [lindex $pads 0] 1] [expr {max($xs, [lindex [lindex $pads end] 2])}] [lindex [lindex $pads 0] 3]
    drop $xs [cy [lindex $pads 0]] metal1 settle_b

    # outer pfet across the trunk, in its own well at vdd 3.8 um from the gate-side well. It and the
    # hold nfet stay clear of x = 12.03 on gp's side, where the dummy ring drops to vss on metal4
    lassign [pair_mos $outer_pfet sky130_fd_pr__pfet_01v8_lvt [side_x -8.6 6.79 $mirror] $y0 10 0.35 8 bottom] strips bars
    if {$mirror} {set strips [lreverse $strips]}
    set pads [lrange $bars 0 end-1]
    set guard [lindex $bars end]
    track $strips {0 2 4 6 8} [expr {$y0 + 2.0}]
    track $strips {1 3 5 7} [expr {$y0 + 5.0}]
    drop [cx [lindex $strips 3]] [expr {$y0 + 5.0}] metal2 $outer
    drop [cx [lindex $strips 5]] [cy $guard] metal1 vdd
    join_pads $pads
    set xs [expr {$mirror ? [lindex $guard 2] + 0.6 : [lindex $guard 0] - 0.6}]
    set gate_bar [lindex $pads 0]
    rect metal1 [expr {min($xs, [lindex $gate_bar 0])}] [lindex $gate_bar 1] [expr {max($xs, [lindex [lindex $pads end] 2])}] [lindex $gate_bar 3]
    drop $xs [cy $gate_bar] metal1 settle_b

    # hold nfet, raised so that its strips meet the middle node's track. Its strips are too close
    # for a via each, so both leave sideways on metal1 over the guard
    lassign [pair_mos $hold sky130_fd_pr__nfet_01v8_lvt [side_x -12.8 2.11 $mirror] [expr {$y0 + 1.005}] 0.42 0.15 1 bottom] strips bars
    if {$mirror} {set strips [lreverse $strips]}
    lassign $bars pad guard
    set y [cy [lindex $strips 0]]
    set xv [expr {[cx [lindex $strips 0]] - $dir * 1.3}]
    set xm [expr {[cx [lindex $strips 1]] + $dir * 1.3}]
    rect metal1 [cx [lindex $strips 0]] [expr {$y - 0.115}] $xv [expr {$y + 0.115}]
    rect metal1 [cx [lindex $strips 1]] [expr {$y - 0.115}] $xm [expr {$y + 0.115}]
    drop $xv $y metal1 vb
    stack $xm $y metal1 metal2
    wire metal2 0.44 $xm $y [cx [lindex $inner_strips 4]] $y
    drop [cx $guard] [cy $guard] metal1 vss
    rect metal1 [lindex $pad 0] [lindex $gate_bar 1] [lindex $pad 2] [lindex $pad 3]
    rect metal1 [expr {min($xs, [lindex $pad 0])}] [lindex $gate_bar 1] [expr {max($xs, [lindex $pad 2])}] [lindex $gate_bar 3]

    # RESISTORS AND GATE TIES
    set generators {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_01v8_hvt
                    sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt}
    set sizes {{0.42 0.7 1} {0.42 0.7 1} {0.42 0.7 1} {0.42 4 1} {1.34 4 1}}
    set offsets {8.0 12.0 16.0 19.5 27.0}
    set widths {2.66 2.66 2.66 5.96 5.96}
    set resistor_gates {}
    set resistor_guards {}
    foreach name $devices generator $generators size $sizes offset $offsets width $widths net $far {
        lassign $size w l nf
        lassign [pair_mos $name $generator [side_x $offset $width $mirror] $y0 $w $l $nf bottom] strips bars
        if {$mirror} {set strips [lreverse $strips]}
        set pads [lrange $bars 0 end-1]
        set guard [lindex $bars end]
        foreach strip $strips terminal [list $gate $net] {
            set xs [cx $strip]
            set ys [cy $strip]
            stack $xs $ys metal1 metal4
            if {$terminal eq $gate} {
                wire metal4 0.5 $xs $ys $xs -2.5
                stack $xs -2.5 metal3 metal4
            } else {
                wire metal4 0.5 $xs $ys $xs $::bus($terminal)
                stack $xs $::bus($terminal) metal3 metal4
            }
        }
        if {[string match *hvt $generator]} {
            lappend resistor_gates {*}$pads
            lappend resistor_guards $guard
        } else {
            set xp [cx [lindex $pads 0]]
            stack $xp [cy [lindex $pads 0]] metal1 metal4
            set gate_net [expr {$name in {m7 m9} ? "vbrn" : "vss"}]
            wire metal4 0.5 $xp [cy [lindex $pads 0]] $xp $::bus($gate_net)
            stack $xp $::bus($gate_net) metal3 metal4
            set xq [expr {$xp + ($mirror ? -1.1 : 1.1)}]
            stack $xq [cy $guard] metal1 metal4
            wire metal4 0.5 $xq [cy $guard] $xq $::bus(vss)
            stack $xq $::bus(vss) metal3 metal4
        }
    }

    # the three resistor pfets: gates joined on metal1, guards (their wells at vdd) on metal2
    set xr [expr {$mirror ? 2 * $::centre - ($::gp_trunk + 18.9) : $::gp_trunk + 18.9}]
    set g0 [lindex $resistor_gates 0]
    set xa [tcl::mathfunc::min {*}[lmap p $resistor_gates {lindex $p 0}]]
    set xb [tcl::mathfunc::max {*}[lmap p $resistor_gates {lindex $p 2}]]
    rect metal1 [expr {min($xa, $xr - 0.2)}] [lindex $g0 1] [expr {max($xb, $xr + 0.2)}] [lindex $g0 3]
    stack $xr [cy $g0] metal1 metal4
    wire metal4 0.5 $xr [cy $g0] $xr $::bus(vbr)
    stack $xr $::bus(vbr) metal3 metal4
    set u0 [lindex $resistor_guards 0]
    set yu [cy $u0]
    foreach guard $resistor_guards {stack [cx $guard] $yu metal1 metal2}
    set xv [expr {$mirror ? 2 * $::centre - ($::gp_trunk + 7.0) : $::gp_trunk + 7.0}]
    wire metal2 0.44 $xv $yu [cx [lindex $resistor_guards end]] $yu
    stack $xv $yu metal2 metal4
    wire metal4 0.5 $xv $yu $xv $::bus(vdd)
    stack $xv $::bus(vdd) metal3 metal4

    # the gate's line and its trunk
    wire metal3 0.5 $trunk -2.5 [expr {$mirror ? 2 * $::centre - ($::gp_trunk + 34.0) : $::gp_trunk + 34.0}] -2.5
    stack $trunk -2.5 metal3 metal4
}

proc pair {} {
    load cedrel_pair -force
    set units {}

    # CAPACITOR ARRAY
    for {set row 0} {$row < 5} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            lassign [unit_centre $column $row] x y
            device c${column}_$row sky130_fd_pr__cap_mim_m3_1 [expr {$x - 12.03}] [expr {$y - 11.3}] w 22.2 l 22.2
        }
    }

    # dummies: both plates shorted on metal4 and tied to vss
    foreach row {0 4} {
        lassign [unit_centre 0 $row] x0 y
        lassign [unit_centre 5 $row] x1 y
        wire metal4 1.0 [expr {$x0 - 10}] $y [expr {$x1 + 11.9}] $y
    }
    foreach column {0 5} {
        lassign [unit_centre $column 0] x y0
        lassign [unit_centre $column 4] x y1
        wire metal4 1.0 $x $y0 $x $y1
        foreach row {1 2 3} {
            lassign [unit_centre $column $row] x y
            wire metal4 1.0 $x $y [expr {$x + 11.9}] $y
        }
    }
    lassign [unit_centre 0 0] x y
    wire metal4 0.6 $x $y $x $::bus(vss)
    stack $x $::bus(vss) metal3 metal4

    # top plates: one metal5 strap per column
    foreach column {1 2 3 4} bottom {40.0 36.0 36.0 40.0} {
        lassign [unit_centre $column 3] x ytop
        foreach row {1 2 3} {
            lassign [unit_centre $column $row] x y
            stack $x $y metal4 metal5
        }
        wire metal5 2.0 $x $ytop $x $bottom
    }

    # bottom plates: a via2 in each unit's metal3 margin, metal2 and metal1 tracks under the array
    foreach column {1 2 3 4} {
        foreach row {1 2 3} {
            lassign [unit_centre $column $row] x y
            stack [expr {$x + 11.0}] $y metal2 metal3
        }
    }
    lassign [unit_centre 1 1] x1 y1
    lassign [unit_centre 5 1] x5 y1
    lassign [unit_centre 1 3] x1 y3
    lassign [unit_centre 1 2] x1 y2
    lassign [unit_centre 2 2] x2 y2
    lassign [unit_centre 3 2] x3 y2
    lassign [unit_centre 4 2] x4 y2
    lassign [unit_centre 0 2] x0 y2
    foreach y [list $y1 $y3] {wire metal2 0.6 $x0 $y [expr {$x4 + 11.0}] $y}
    wire metal2 0.6 $x0 $y1 $x0 $::pair_top
    wire metal2 0.6 [expr {$x2 + 11.0}] $y2 [expr {$x3 + 11.0}] $y2
    foreach x [list $x1 $x4] {stack [expr {$x + 11.0}] $y2 metal1 metal2}
    wire metal1 0.6 0.3 $y2 [expr {$x4 + 11.0}] $y2
    # inn leaves on metal1 just above inp
    wire metal2 0.6 [expr {$x2 + 11.0}] $y2 [expr {$x2 + 11.0}] [expr {$y2 + 1.3}]
    stack [expr {$x2 + 11.0}] [expr {$y2 + 1.3}] metal1 metal2
    wire metal1 0.6 0.3 [expr {$y2 + 1.3}] [expr {$x2 + 11.0}] [expr {$y2 + 1.3}]

    # gate straps: gp on metal4 from the outer columns, gn on metal5 from the inner ones
    lassign [unit_centre 1 0] xgp1 y
    lassign [unit_centre 4 0] xgp4 y
    lassign [unit_centre 2 0] xgn2 y
    foreach x [list $xgp1 $xgp4] {stack $x 40.0 metal4 metal5}
    wire metal4 1.0 $::gp_trunk 40.0 $xgp4 40.0
    wire metal5 2.0 $xgn2 36.0 $::gn_trunk 36.0
    stack $::gn_trunk 36.0 metal4 metal5
    wire metal4 1.0 $::gp_trunk 40.0 $::gp_trunk -8.0
    wire metal4 1.0 $::gn_trunk 36.0 $::gn_trunk -8.0
    side gp $::gp_trunk 0
    side gn $::gn_trunk 1

    # BUSES
    foreach net {vss vdd vb vbr vbrn settle_b rfb} {
        wire metal3 0.5 1.0 $::bus($net) 149.5 $::bus($net)
    }

    # INPUT PAIR, ABBA
    set x [expr {$::centre - 2 * 14.12 + 0.5}]
    foreach name {m1a m2a m2b m1b} gate {gp gn gn gp} drain {out1 dn dn out1} {
        lassign [pair_mos $name sky130_fd_pr__nfet_01v8 $x 22.0 10 2 5 top] strips bars
        track $strips {0 2 4} 24.5
        track $strips {1 3 5} [expr {$drain eq "out1" ? 27.5 : 30.5}]
        set pads [lrange $bars 1 end]
        join_pads $pads
        set xg [expr {([lindex [lindex $pads 0] 0] + [lindex [lindex $pads end] 2]) / 2.0}]
        set yg [cy [lindex $pads 0]]
        if {$gate eq "gp"} {
            stack $xg $yg metal1 metal4
            wire metal4 1.0 $xg $yg $xg 40.0
        } else {
            stack $xg $yg metal1 metal5
            wire metal5 2.0 $xg $yg $xg 36.0
        }
        lappend ::pair_guards [lindex $bars 0]
        lappend ::pair_x [cx [lindex $strips 0]] [cx [lindex $strips 5]]
        set x [expr {$x + 14.12}]
    }

    set xa [tcl::mathfunc::min {*}$::pair_x]
    set xb [tcl::mathfunc::max {*}$::pair_x]
    foreach y {24.5 27.5} {wire metal2 0.44 $xa $y $xb $y}
    wire metal2 0.44 [expr {$xa + 14.12}] 30.5 [expr {$xb - 14.12}] 30.5

    # MIRROR, ABBA
    set x [expr {$::centre - 2 * 5.75 + 0.75}]
    set gates {}
    foreach name {m3a m4a m4b m3b} drain {dn out1 out1 dn} {
        lassign [pair_mos $name sky130_fd_pr__pfet_01v8_lvt $x 9.0 10 1 2 bottom] strips bars
        track $strips {0 2} 11.0
        track $strips {1} [expr {$drain eq "dn" ? 14.0 : 17.0}]
        lappend ::mirror($drain) [cx [lindex $strips 1]]
        lappend gates {*}[lrange $bars 0 end-1]
        drop [cx [lindex $strips 2]] 11.0 metal2 vdd
        set guard [lindex $bars end]
        drop [expr {[lindex $guard 2] - 0.4}] [cy $guard] metal1 vdd
        set x [expr {$x + 5.75}]
    }
    join_pads $gates
    set xd [cx [lindex $gates 0]]
    set yg [cy [lindex $gates 0]]
    stack $xd $yg metal1 metal3
    stack $xd 14.0 metal2 metal3
    wire metal3 0.5 $xd $yg $xd 14.0
    wire metal2 0.44 $xd 14.0 [tcl::mathfunc::max {*}$::mirror(dn)] 14.0
    wire metal2 0.44 [tcl::mathfunc::min {*}$::mirror(out1)] 17.0 [tcl::mathfunc::max {*}$::mirror(out1)] 17.0

    # TAIL
    # Four rows of ten 8 um fingers right of the array, the fingers of the vbn diode. Sources and
    # guards reach the vss bus on metal3 over the last strip, drains join on metal3 at the left edge
    set x5 154.0
    set xt [expr {$x5 - 1.0}]
    set xg [expr {$x5 + 10.875}]   ;# between strips 4 and 5
    set tail_ys {}
    set gate_ys {}
    foreach name {m5a m5b m5c m5d} y {8.7 19.0 29.3 39.6} {
        lassign [pair_mos $name sky130_fd_pr__nfet_01v8 $x5 $y 8 2 10 top] strips bars
        set ys [expr {$y + 2.0}]
        set yd [expr {$y + 5.5}]
        track $strips {0 2 4 6 8 10} $ys
        track $strips {1 3 5 7 9} $yd
        set xs [cx [lindex $strips 10]]
        stack $xs $ys metal2 metal3
        set guard [lindex $bars 0]
        stack $xs [cy $guard] metal1 metal3
        wire metal2 0.44 $xt $yd [cx [lindex $strips 1]] $yd
        stack $xt $yd metal2 metal3
        lappend tail_ys $yd
        set pads [lrange $bars 1 end]
        join_pads $pads
        stack $xg [cy [lindex $pads 0]] metal1 metal4
        lappend gate_ys [cy [lindex $pads 0]]
    }
    wire metal3 0.5 $xt [lindex $tail_ys 0] $xt [lindex $tail_ys end]
    wire metal3 0.5 149.5 $::bus(vss) $xs $ys
    wire metal4 0.5 $xg 7.5 $xg [lindex $gate_ys end]
    pin vbn metal4 $xg 7.5
    wire metal2 0.44 $xb 24.5 $xt 24.5

    # rows joined on metal3: out1 and dn
    foreach x {75.0 82.0} y0 {17.0 14.0} y1 {27.5 30.5} {
        stack $x $y0 metal2 metal3
        stack $x $y1 metal2 metal3
        wire metal3 0.5 $x $y0 $x $y1
    }
    stack 75.0 17.0 metal2 metal4
    wire metal4 0.5 75.0 17.0 75.0 8.0
    pin out1 metal4 75.0 8.0

    # input pair's guards on one metal2 line to the vss bus
    foreach guard $::pair_guards {stack [cx $guard] [cy $guard] metal1 metal2}
    set yv [cy [lindex $::pair_guards 0]]
    wire metal2 0.44 46.0 $yv [cx [lindex $::pair_guards end]] $yv
    drop 46.0 $yv metal2 vss

    # PINS
    foreach net {vss vdd vb vbr vbrn settle_b rfb} {pin $net metal3 1.5 $::bus($net)}
    pin gp metal4 $::gp_trunk -8.0
    pin gn metal4 $::gn_trunk -8.0
    lassign [unit_centre 0 2] x y
    pin inp metal1 0.5 $y
    pin inn metal1 0.5 [expr {$y + 1.3}]
    pin vf metal2 $x [expr {$::pair_top - 0.5}]

    save cedrel_pair
}

# AVERAGER
# Units listed column by column from the lower left. A ring of dummies surrounds the rows
# Cf Cd Cf, Ca1 Ca3 Ca2 and Cf Cd Cf, which puts the centroid of the inputs and that of the
# four Cf at the centre. The input units are 11.25 um against 11 um for the rest, and each is
# centred on its grid point.
set avg_grid {
    {Cd1 Cd2 Cd3 Cd4 Cd5}
    {Cd6 Cf1 Ca1 Cf3 Cd7}
    {Cd8 Cd9 Ca3 Cd10 Cd11}
    {Cd12 Cf2 Ca2 Cf4 Cd13}
    {Cd14 Cd15 Cd16 Cd17 Cd18}
}
set avg_pitch_x 16.0
set avg_pitch_y 15.0
set avg_origin 3.0

proc avg_unit_x {column} {expr {$::avg_origin + $column * $::avg_pitch_x}}
proc avg_unit_y {row} {expr {$::avg_origin + $row * $::avg_pitch_y}}

# Plates from an 11 um unit's lower left corner: metal3 0 to 12.86, top plate 0.395 to 11.005 and
# the bottom plate's metal4 strip 12.36 to 12.84. The strip jumper keeps to 12.485 to 12.84,
# where the strips of both unit sizes lie.
proc avg_jumper {plate column y0 y1} {
    set x [avg_unit_x $column]
    if {$plate eq "top"} {
        rect metal4 [expr {$x + 5.2}] $y0 [expr {$x + 6.2}] $y1
    } else {
        rect metal4 [expr {$x + 12.485}] $y0 [expr {$x + 12.84}] $y1
    }
}
proc avg_link {plates column row} {
    foreach plate $plates {
        avg_jumper $plate $column [expr {[avg_unit_y $row] + 10.5}] [expr {[avg_unit_y [expr {$row + 1}]] + 1.0}]
    }
}

# Metal1 bars of a device merged by height, from the bottom
proc avg_rows {bars} {
    set rows {}
    foreach bar $bars {
        lassign $bar x0 y0 x1 y1
        set last [lindex $rows end]
        if {$last ne "" && abs([lindex $last 1] - $y0) < 0.01} {
            lset rows end [list [expr {min([lindex $last 0], $x0)}] $y0 [expr {max([lindex $last 2], $x1)}] $y1]
        } else {
            lappend rows $bar
        }
    }
    return $rows
}

proc avg_series {first last step} {
    set values {}
    for {set k $first} {$k <= $last} {incr k $step} {lappend values $k}
    return $values
}

# Metal2 line from a point out to the cell's right edge
proc avg_out {x y edge} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}

# Strips of a device drawn on to a bar above or below them
proc avg_reach {strips indices bar} {
    lassign $bar - y0 - y1
    foreach k $indices {
        lassign [lindex $strips $k] sx0 sy0 sx1 sy1
        rect metal1 $sx0 [expr {min($sy0, $y0)}] $sx1 [expr {max($sy1, $y1)}]
    }
}

# Metal1 bar over some gate pads of a device, given by finger
proc avg_gates {pads fingers} {
    set x0 [tcl::mathfunc::min {*}[lmap k $fingers {lindex $pads $k 0}]]
    set x1 [tcl::mathfunc::max {*}[lmap k $fingers {lindex $pads $k 2}]]
    lassign [lindex $pads [lindex $fingers 0]] - y0 - y1
    rect metal1 $x0 $y0 $x1 $y1
    list $x0 $y0 $x1 $y1
}

# Via from a gate pad's metal1 up to metal2 or above, set off the pad away from the strips
proc avg_pad_via {pad side to} {
    lassign $pad x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {$side eq "up" ? $y1 + 0.1 : $y0 - 0.1}]
    rect metal1 [expr {$x - 0.22}] [expr {min($y, $y0)}] [expr {$x + 0.22}] [expr {max($y, $y1)}]
    stack $x $y metal1 $to
    list $x $y
}

proc averager {} {
    load cedrel_avg -force

    # CAPACITOR ARRAY
    foreach column {0 1 2 3 4} names $::avg_grid {
        foreach row {0 1 2 3 4} name $names {
            set x [avg_unit_x $column]
            set y [avg_unit_y $row]
            if {[string match Ca* $name]} {
                device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x - 0.125}] [expr {$y - 0.125}] w 11.25 l 11.25
            } else {
                device $name sky130_fd_pr__cap_mim_m3_1 $x $y w 11 l 11
            }
        }
    }
    set bottom [avg_unit_y 0]
    set top [expr {[avg_unit_y 4] + 11.4}]

    # Dummy plates to vss through metal4 columns and a bus above and below
    set vss_low [expr {$bottom - 1.8}]
    set vss_high [expr {$top + 1.0}]
    set ceiling [expr {$vss_high + 1.4}]
    rect metal4 0 [expr {$vss_low - 0.5}] 80.9 [expr {$vss_low + 0.5}]
    rect metal4 [avg_unit_x 0] [expr {$vss_high - 0.5}] [expr {[avg_unit_x 4] + 13.0}] [expr {$vss_high + 0.5}]
    foreach column {0 1 2 3 4} {
        foreach plate {top strip} {
            avg_jumper $plate $column $vss_low [expr {$bottom + 1.0}]
            avg_jumper $plate $column [expr {$top - 0.9}] $vss_high
        }
    }
    foreach column {0 4} {
        foreach row {0 1 3} {avg_link {top strip} $column $row}
    }
    avg_link {top strip} 0 2
    avg_link {top strip} 2 0
    avg_link {top strip} 2 3
    # Ca3's bottom plate joins the dummy below it
    avg_link strip 2 1

    # Gate node ga on metal4, in the channel above Ca1, Ca3 and Ca2, then down the right side
    set ga_y [expr {[avg_unit_y 2] + 13.2}]
    set ga_x 82.0
    foreach column {1 3} {
        avg_link top $column 1
        avg_link top $column 2
    }
    set x [avg_unit_x 2]
    rect metal4 [expr {$x + 5.2}] [expr {[avg_unit_y 2] + 10.5}] [expr {$x + 6.2}] $ga_y
    wire metal4 1.0 [expr {[avg_unit_x 1] + 5.7}] $ga_y $ga_x $ga_y

    # Bottom plates on metal3 in the channels: inputs down past the lower edge, the four Cf
    # joined below and above the core and taken down the second channel as vfb
    set channel [expr {$::avg_pitch_x - 1.94}]
    set inp_x [expr {[avg_unit_x 0] + $channel}]
    set inn_x [expr {[avg_unit_x 3] + $channel}]
    set inp_y -3.0
    set inn_y -2.0
    set mid [expr {[avg_unit_y 2] + 5.7}]
    rect metal3 [expr {$inp_x - 0.3}] $inp_y [expr {$inp_x + 0.3}] [expr {$mid + 0.5}]
    rect metal3 [expr {$inp_x - 0.3}] [expr {$mid - 0.5}] [expr {[avg_unit_x 1] + 0.1}] [expr {$mid + 0.5}]
    rect metal3 [expr {$inn_x - 0.3}] $inn_y [expr {$inn_x + 0.3}] [expr {$mid + 0.5}]
    rect metal3 [expr {[avg_unit_x 3] + 12.76}] [expr {$mid - 0.5}] [expr {$inn_x + 0.3}] [expr {$mid + 0.5}]

    set low [expr {[avg_unit_y 0] + 13.2}]
    set high [expr {[avg_unit_y 3] + 13.2}]
    foreach column {1 3} {
        set x [expr {[avg_unit_x $column] + 5.7}]
        rect metal3 [expr {$x - 0.5}] [expr {$low - 0.3}] [expr {$x + 0.5}] [expr {[avg_unit_y 1] + 0.1}]
        rect metal3 [expr {$x - 0.5}] [expr {[avg_unit_y 3] + 11.3}] [expr {$x + 0.5}] [expr {$high + 0.3}]
    }
    set vfb_x [expr {[avg_unit_x 1] + $channel}]
    rect metal3 [expr {[avg_unit_x 1] + 5.2}] [expr {$low - 0.3}] [expr {[avg_unit_x 3] + 6.2}] [expr {$low + 0.3}]
    rect metal3 [expr {[avg_unit_x 1] + 5.2}] [expr {$high - 0.3}] [expr {$inn_x + 0.3}] [expr {$high + 0.3}]
    rect metal3 [expr {$vfb_x - 0.3}] [expr {$low - 0.3}] [expr {$vfb_x + 0.3}] [expr {$high + 0.3}]
    rect metal3 [expr {$inn_x - 0.3}] [expr {$high - 0.3}] [expr {$inn_x + 0.3}] $ceiling

    # inputs on metal2 under the array to the right edge
    set edge 104.0
    foreach net {inp inn} x [list $inp_x $inn_x] y [list $inp_y $inn_y] {
        stack $x $y metal2 metal3
        avg_out $x $y $edge
        pin $net metal2 [expr {$edge - 0.2}] $y
    }
    pin vfb metal3 $inn_x [expr {$ceiling - 0.3}]

    # DRIVER
    # MN1 in 20 fingers with MNG as one more finger on its left end, sharing the diffusion,
    # so that MNG copies the driver's Vgs: strip 0 is vret, odd strips vss, even strips vf
    device MN1 sky130_fd_pr__nfet_01v8_lvt 55.0 -10.5 w 3 l 1 nf 21 guard 1 topc 1 botc 0 viagb 100
    lassign [pads MN1] strips bars
    set guard [lindex $bars 0]
    set gate_pads [lsort -real -index 0 [lrange $bars 1 end]]
    set gate_pads_mn $gate_pads
    set strips_mn $strips
    set guard_mn $guard
    avg_reach $strips [avg_series 1 21 2] $guard
    set ga_bar [avg_gates $gate_pads [avg_series 1 20 1]]
    lassign [lindex $gate_pads 0] gx0 gy0 gx1 gy1
    lassign [lindex $strips 0] sx0 sy0 sx1 sy1
    rect metal1 $sx0 $sy0 $sx1 $gy1
    rect metal1 $sx0 $gy0 $gx1 $gy1
    set vf_mn [expr {[lindex $strips 0 1] + 1.5}]
    track $strips [avg_series 2 20 2] $vf_mn
    set vret_x [cx [lindex $strips 0]]
    set ga_via_y [expr {[lindex $ga_bar 3] + 0.2}]
    stack $ga_x $ga_via_y metal1 metal4
    rect metal1 [expr {$ga_x - 0.22}] [lindex $ga_bar 1] [expr {$ga_x + 0.22}] $ga_via_y
    rect metal4 [expr {$ga_x - 0.5}] $ga_via_y [expr {$ga_x + 0.5}] $ga_y
    set mn_guard_y [cy $guard]

    # MP1 in 10 fingers of 7 um with MPT, the return amplifier's tail source, as one more finger
    # of 5 um drawn at 7 um on its left end (7/5 of the 2 uA it was drawn for):
    # strip 0 is tail_ref, odd strips vdd, even strips vf; gates at vbp below
    device MP1 sky130_fd_pr__pfet_01v8 56.0 -19.7 w 7 l 2 nf 11 guard 1 topc 0 botc 1 viagt 100
    lassign [pads MP1] strips bars
    set gate_pads [lsort -real -index 0 [lrange $bars 0 end-1]]
    set ring [lindex $bars end]
    avg_reach $strips [avg_series 1 11 2] $ring
    set vbp_bar [avg_gates $gate_pads [avg_series 0 10 1]]
    set vf_mp [expr {[lindex $strips 0 1] + 2.5}]
    track $strips {2 4 6 8 10} $vf_mp
    set tail_ref_x [cx [lindex $strips 0]]
    set tail_ref_y [expr {[lindex $strips 0 1] + 1.0}]
    set mp_ring_y [cy $ring]

    # vf: both tracks to a riser right of the driver, up the right side to the top
    set vf_x 93.0
    wire metal2 0.44 [lindex [centre [lindex $strips 10]] 0] $vf_mp $vf_x $vf_mn
    wire metal2 0.44 80.0 $vf_mn $vf_x $vf_mn
    stack $vf_x $vf_mn metal2 metal3
    wire metal3 0.6 $vf_x $vf_mn $vf_x [expr {$ceiling - 0.3}]
    stack $vf_x [expr {$ceiling - 0.3}] metal2 metal3
    pin vf metal2 $vf_x [expr {$ceiling - 0.3}]

    # vbp: the gate bar out to the right edge
    lassign $vbp_bar bx0 by0 bx1 by1
    set vbp_y [expr {($by0 + $by1) / 2.0}]
    rect metal1 $bx1 $by0 83.6 $by1
    rect metal1 83.0 [expr {$vbp_y - 0.22}] 83.6 [expr {$vbp_y + 0.22}]
    stack 83.3 $vbp_y metal1 metal2
    avg_out 83.3 $vbp_y $edge
    pin vbp metal2 [expr {$edge - 0.2}] $vbp_y

    # PSEUDO-RESISTOR
    # MNQ, MNR (two fingers in series about mid) and MS1 in a row left of MNG, taps on top.
    # Strips from the left: MNQ gr mid, MNR vret mid ga, MS1 ga vret
    device MNQ sky130_fd_pr__nfet_01v8_lvt 42.5 -10.0 w 0.42 l 1 nf 1 guard 1 viagt 100
    device MNR sky130_fd_pr__nfet_01v8_lvt 46.0 -10.0 w 0.42 l 1 nf 2 guard 1 viagt 100
    device MS1 sky130_fd_pr__nfet_01v8 51.0 -10.0 w 0.42 l 0.15 nf 1 guard 1 viagt 100
    lassign [pads MNQ] q_strips q_bars
    lassign [pads MNR] r_strips r_bars
    lassign [pads MS1] s_strips s_bars
    lassign [avg_rows $q_bars] - q_gate q_tap
    lassign [avg_rows $r_bars] - r_gate r_tap
    lassign [avg_rows $s_bars] s_settle s_spare s_tap
    lassign [lindex $s_strips 0] - strip_y0 - strip_y1
    set row_y [expr {($strip_y0 + $strip_y1) / 2.0}]

    # ga: MNR's right strip to MS1's left strip, then over MNG to the driver's gate bar
    rect metal1 [lindex $r_strips 2 0] $strip_y0 [lindex $s_strips 0 2] $strip_y1
    set ga_link_x 50.36
    stack $ga_link_x $row_y metal1 metal2
    lassign [avg_pad_via [lindex $gate_pads_mn 1] up metal2] gx gy
    rect metal2 [expr {$ga_link_x - 0.15}] $row_y [expr {$ga_link_x + 0.15}] -5.65
    wire metal2 0.3 $ga_link_x -5.8 $gx $gy

    # vret: MS1's right strip straight to MNG's, MNR's left strip over the row on metal3
    set vret_spine 54.0
    rect metal1 [lindex $s_strips 1 0] $strip_y0 [lindex $strips_mn 0 2] $strip_y1
    stack $vret_spine $row_y metal1 metal3
    set x [cx [lindex $r_strips 0]]
    stack $x $row_y metal1 metal3
    wire metal3 0.4 $x $row_y $vret_spine $row_y

    # mid: MNQ's right strip to MNR's middle one, over the row on metal2
    set mid_y -7.0
    set mid_x0 [cx [lindex $q_strips 1]]
    set mid_x1 [cx [lindex $r_strips 1]]
    foreach x [list $mid_x0 $mid_x1] {
        stack $x $row_y metal1 metal2
        rect metal2 [expr {$x - 0.15}] $row_y [expr {$x + 0.15}] [expr {$mid_y + 0.15}]
    }
    wire metal2 0.3 $mid_x0 $mid_y $mid_x1 $mid_y

    # gr: MNQ's diode and the MNR gates on the upper pads, to metal4 left of the row
    set gr_x 41.6
    avg_reach $q_strips 0 $q_gate
    lassign $q_gate - gate_y0 - gate_y1
    rect metal1 [expr {$gr_x - 0.22}] $gate_y0 [lindex $r_gate 2] $gate_y1
    set gr_y [expr {($gate_y0 + $gate_y1) / 2.0}]
    stack $gr_x $gr_y metal1 metal4

    # Taps joined and up to the array's vss bus
    lassign $q_tap tx0 ty0 - ty1
    rect metal1 $tx0 $ty0 [lindex $s_tap 2] $ty1
    set tap_y [expr {($ty0 + $ty1) / 2.0}]
    stack 45.2 $tap_y metal1 metal4
    rect metal4 44.9 $tap_y 45.5 [expr {$vss_low + 0.5}]

    # settle: MS1's lower pad down to metal2. The upper pad of the short gate is widened to the
    # metal1 minimum area.
    rect metal1 51.3 [lindex $s_spare 1] [lindex $s_spare 2] [lindex $s_spare 3]
    set settle_x [cx $s_settle]
    rect metal1 [lindex $s_settle 0] -10.9 [lindex $s_settle 2] [lindex $s_settle 3]
    stack $settle_x -10.7 metal1 metal2
    set settle_y -39.0
    rect metal2 [expr {$settle_x - 0.15}] $settle_y [expr {$settle_x + 0.15}] -10.7

    # MS2 ties gr to vret while settle is high; its tap joins the driver's guard
    device MS2 sky130_fd_pr__nfet_01v8 52.1 -14.0 w 0.42 l 1 nf 1 guard 1 viagt 100
    lassign [pads MS2] m_strips m_bars
    lassign [avg_rows $m_bars] m_settle - m_tap
    lassign [lindex $m_strips 0] - y0 - y1
    set ms2_y [expr {($y0 + $y1) / 2.0}]
    stack [cx [lindex $m_strips 1]] $ms2_y metal1 metal3
    set ms2_gr [cx [lindex $m_strips 0]]
    stack $ms2_gr $ms2_y metal1 metal4
    lassign $m_tap x0 y0 x1 y1
    rect metal1 $x0 $y0 54.7 $y1
    rect metal1 54.3 $y0 54.7 $mn_guard_y
    rect metal1 54.3 [expr {$mn_guard_y - 0.115}] 55.2 [expr {$mn_guard_y + 0.115}]
    lassign $m_settle x0 - x1 y1
    rect metal1 $x0 -14.9 $x1 $y1
    set x [expr {($x0 + $x1) / 2.0}]
    stack $x -14.7 metal1 metal2
    rect metal2 [expr {$x - 0.15}] $settle_y [expr {$x + 0.15}] -14.7
    avg_out $settle_x $settle_y $edge
    pin settle metal2 [expr {$edge - 0.2}] $settle_y

    # Gate divider: Cg1 gr to vret above Cg2 gr to vss, top plates at gr on metal4
    device Cg1 sky130_fd_pr__cap_mim_m3_1 43.0 -20.0 w 7 l 7
    device Cg2 sky130_fd_pr__cap_mim_m3_1 43.0 -28.5 w 6 l 6
    rect metal4 [expr {$gr_x - 0.3}] -16.3 [expr {$gr_x + 0.3}] $gr_y
    rect metal4 [expr {$gr_x - 0.3}] -16.3 44.5 -15.7
    rect metal4 45.5 -23.0 46.5 -19.0
    rect metal4 [expr {$ms2_gr - 0.3}] -11.6 [expr {$ms2_gr + 0.3}] $ms2_y
    rect metal4 48.0 -11.6 [expr {$ms2_gr + 0.3}] -11.0
    rect metal4 48.0 -13.3 48.6 -11.0
    rect metal3 51.5 -16.3 [expr {$vret_spine + 0.2}] -15.7
    rect metal3 [expr {$vret_spine - 0.2}] -46.0 [expr {$vret_spine + 0.2}] $row_y
    set cg2_vss_x 52.0
    rect metal4 50.36 -25.5 [expr {$cg2_vss_x + 0.3}] -24.9

    # Replica pfets for the pair's current, five like the gp pseudo-resistor's own, in two rows;
    # wells and rings at vdd
    set replicas {MPQ1 39.5 -33.5 MPQ2 43.5 -33.5 MPQ3 47.5 -33.5 MPQ4 39.5 -37.5 MPQ5 43.5 -37.5}
    set ring_x 38.6
    set vbr_x 51.0
    foreach {name x y} $replicas {
        device $name sky130_fd_pr__pfet_01v8_hvt $x $y w 0.42 l 0.7 nf 1 guard 1 viagb 100
        lassign [pads $name] strips bars
        set strip($name) $strips
        set bar($name) [avg_rows $bars]
        lassign [lindex $bar($name) 0] x0 y0 x1 y1
        rect metal1 $ring_x $y0 $x1 $y1
    }
    set vdd_y -41.4
    rect metal1 $ring_x $vdd_y [expr {$ring_x + 0.4}] [lindex $bar(MPQ1) 0 3]
    stack [expr {$ring_x + 0.2}] $vdd_y metal1 metal2

    # gr from the drains: a bus above the upper row and one below the lower row, joined on the
    # left and taken up to Cg2
    set gr_high -30.0
    set gr_low -38.3
    set gr_left 38.6
    foreach {name x y} $replicas {
        lassign [centre [lindex $strip($name) 0]] dx dy
        set bus [expr {$y > -35.0 ? $gr_high : $gr_low}]
        stack $dx $dy metal1 metal2
        rect metal2 [expr {$dx - 0.15}] [expr {min($dy, $bus)}] [expr {$dx + 0.15}] [expr {max($dy, $bus)}]
        rect metal2 $gr_left [expr {$bus - 0.15}] [expr {$dx + 0.15}] [expr {$bus + 0.15}]
    }
    rect metal2 [expr {$gr_left - 0.15}] [expr {$gr_low - 0.15}] [expr {$gr_left + 0.15}] [expr {$gr_high + 0.15}]
    stack 46.0 $gr_high metal2 metal4
    rect metal4 45.7 $gr_high 46.3 -27.5

    # vb from the sources on a bus between the rows, down on metal3 right of the rows
    set vb_bus -34.5
    set vb_x 50.2
    set vb_y -39.8
    foreach {name x y} $replicas {
        lassign [centre [lindex $strip($name) 1]] sx sy
        stack $sx $sy metal1 metal2
        rect metal2 [expr {$sx - 0.15}] [expr {min($sy, $vb_bus)}] [expr {$sx + 0.15}] [expr {max($sy, $vb_bus)}]
    }
    rect metal2 [cx [lindex $strip(MPQ4) 1]] [expr {$vb_bus - 0.15}] $vb_x [expr {$vb_bus + 0.15}]
    stack $vb_x $vb_bus metal2 metal3
    rect metal3 [expr {$vb_x - 0.15}] $vb_y [expr {$vb_x + 0.15}] $vb_bus
    stack $vb_x $vb_y metal2 metal3
    avg_out $vb_x $vb_y $edge
    pin vb metal2 [expr {$edge - 0.2}] $vb_y

    # vbr on the upper gate pads of each row, joined on metal3 right of the rows
    set vbr_y -40.6
    foreach row {MPQ1 MPQ4} {
        lassign [lindex $bar($row) 2] x0 y0 - y1
        rect metal1 $x0 $y0 [expr {$vbr_x + 0.22}] $y1
        set vbr_row($row) [expr {($y0 + $y1) / 2.0}]
        stack $vbr_x $vbr_row($row) metal1 metal3
    }
    rect metal3 [expr {$vbr_x - 0.15}] $vbr_y [expr {$vbr_x + 0.15}] $vbr_row(MPQ1)
    stack $vbr_x $vbr_y metal2 metal3
    avg_out $vbr_x $vbr_y $edge
    pin vbr metal2 [expr {$edge - 0.2}] $vbr_y

    # settle_b has no device in this cell; the port stays
    rect metal2 101.6 -42.35 $edge -42.05
    pin settle_b metal2 [expr {$edge - 0.2}] -42.2

    # RETURN AMPLIFIER
    # MA and MB interdigitated A B B A on a shared tail: strips load_a tail load_b tail load_a.
    # Upper gate pads: vfb on the outer fingers, vref on the inner ones
    device MAB sky130_fd_pr__nfet_01v8_lvt 26.0 -47.8 w 4 l 2 nf 4 guard 1 topc 1 botc 0 viagb 100
    lassign [pads MAB] a_strips a_bars
    set a_guard [lindex $a_bars 0]
    set a_pads [lsort -real -index 0 [lrange $a_bars 1 end]]
    lassign [lindex $a_strips 0] - a_y0 - a_y1
    set vref_bar [avg_gates $a_pads {1 2}]
    set vfb_y [expr {[lindex $vref_bar 3] + 0.45}]
    foreach k {0 3} {
        lassign [avg_pad_via [lindex $a_pads $k] up metal2] x y
        rect metal2 [expr {$x - 0.15}] [expr {min($y, $vfb_y)}] [expr {$x + 0.15}] [expr {max($y, $vfb_y)}]
    }
    wire metal2 0.3 [cx [lindex $a_pads 0]] $vfb_y [cx [lindex $a_pads 3]] $vfb_y
    stack $vfb_x $vfb_y metal2 metal3
    rect metal3 [expr {$vfb_x - 0.3}] $vfb_y [expr {$vfb_x + 0.3}] [expr {$low + 0.3}]
    set vref_x [expr {[lindex $vref_bar 0] + 1.0}]
    set vref_y [expr {$vfb_y + 0.95}]
    rect metal1 [expr {$vref_x - 0.15}] [lindex $vref_bar 1] [expr {$vref_x + 0.15}] $vref_y
    stack $vref_x $vref_y metal1 metal3

    # tail on the lower part of the strips, loads on the upper part
    set tail_y [expr {$a_y0 + 0.8}]
    set load_a_y [expr {$a_y1 - 0.6}]
    set load_b_y [expr {$a_y1 - 1.8}]
    track $a_strips {1 3} $tail_y
    track $a_strips {0 4} $load_a_y
    set x [cx [lindex $a_strips 2]]
    stack $x $load_b_y metal1 metal3
    set load_b_x $x

    # MNT and MT interdigitated A B B A: strips tail_ref vss tail vss tail_ref, gates joined above
    device MTT sky130_fd_pr__nfet_01v8 26.0 -54.0 w 2 l 2 nf 4 guard 1 topc 1 botc 0 viagb 100
    lassign [pads MTT] t_strips t_bars
    set t_guard [lindex $t_bars 0]
    set t_pads [lsort -real -index 0 [lrange $t_bars 1 end]]
    set t_bar [avg_gates $t_pads {0 1 2 3}]
    rect metal1 [lindex $t_strips 0 0] [lindex $t_bar 1] [lindex $t_strips 4 2] [lindex $t_bar 3]
    avg_reach $t_strips {0 4} $t_bar
    avg_reach $t_strips {1 3} $t_guard
    lassign [centre [lindex $t_strips 2]] x y
    stack $x $y metal1 metal3
    set tail_x [expr {[cx [lindex $a_strips 1]] + 0.9}]
    stack $tail_x $tail_y metal2 metal3
    wire metal3 0.4 $x $y $tail_x $tail_y

    # tail_ref from MPT down the driver's left side and under the loads
    set tail_ref_run -49.5
    stack $tail_ref_x $tail_ref_y metal1 metal3
    rect metal3 [expr {$tail_ref_x - 0.15}] $tail_ref_run [expr {$tail_ref_x + 0.15}] $tail_ref_y
    stack $tail_ref_x $tail_ref_run metal2 metal3
    lassign [avg_pad_via [lindex $t_pads 0] up metal2] x y
    wire metal2 0.3 $tail_ref_x $tail_ref_run $x $y

    # MPA, MPB and MPO: strips vret vdd load_a vdd load_b vdd vret; fingers MPO MPA MPA MPB MPB MPO.
    # Gates below, the two diodes drawn down on to their gate bars
    device MPL sky130_fd_pr__pfet_01v8 38.3 -47.5 w 2 l 2 nf 6 guard 1 topc 0 botc 1 viagt 100
    lassign [pads MPL] l_strips l_bars
    set l_ring [lindex $l_bars end]
    set l_pads [lsort -real -index 0 [lrange $l_bars 0 end-1]]
    avg_reach $l_strips {1 3 5} $l_ring
    set load_a_bar [avg_gates $l_pads {0 1 2}]
    set load_b_bar [avg_gates $l_pads {3 4}]
    avg_reach $l_strips 2 $load_a_bar
    avg_reach $l_strips 4 $load_b_bar
    lassign [lindex $l_strips 0] - l_y0 - l_y1
    set vret_y [expr {($l_y0 + $l_y1) / 2.0}]
    track $l_strips {0 6} $vret_y
    wire metal2 0.44 [cx [lindex $l_strips 6]] $vret_y $vret_spine $vret_y
    stack $vret_spine $vret_y metal2 metal3
    lassign [avg_pad_via [lindex $l_pads 5] down metal2] x5 y5
    lassign [avg_pad_via [list [lindex $l_pads 0 0] [lindex $load_a_bar 1] [lindex $l_pads 0 2] [lindex $load_a_bar 3]] down metal2] x0 y0
    set load_a_run [expr {$y0 - 0.9}]
    rect metal2 [expr {$x0 - 0.15}] $load_a_run [expr {$x0 + 0.15}] $y0
    rect metal2 [expr {$x5 - 0.15}] $load_a_run [expr {$x5 + 0.15}] $y5
    wire metal2 0.3 $x0 $load_a_run $x5 $load_a_run
    set x [expr {[lindex $a_strips 4 2] + 1.2}]
    wire metal2 0.3 [cx [lindex $a_strips 4]] $load_a_y $x $load_a_run
    wire metal2 0.3 $x $load_a_run $x0 $load_a_run
    lassign [avg_pad_via [list [lindex $l_pads 3 0] [lindex $load_b_bar 1] [lindex $l_pads 3 2] [lindex $load_b_bar 3]] down metal3] xb yb
    wire metal3 0.3 $load_b_x $load_b_y $xb $yb
    lassign $l_ring x0 y0 x1 y1
    set x [expr {$x1 - 0.5}]
    stack $x [expr {($y0 + $y1) / 2.0}] metal1 metal2
    rect metal2 [expr {$x - 0.15}] [expr {($y0 + $y1) / 2.0}] [expr {$x + 0.15}] $vdd_y

    # REFERENCE DIVIDER
    # 21 res_high_po units in series from vdd at the first unit's lower end, with a dummy at each
    # end of the row; vref is the join of units 11 and 12, at the top
    device RD sky130_fd_pr__res_high_po_0p35 2.0 -131.0 l 86 nx 23 guard 1 viagb 100 viagt 100
    lassign [pads RD] r_ends r_rings
    lassign $r_rings ring_low ring_high
    set centre_y [expr {([lindex $ring_low 1] + [lindex $ring_high 3]) / 2.0}]
    set lower {}
    set upper {}
    foreach end $r_ends {
        if {[cy $end] < $centre_y} {lappend lower $end} else {lappend upper $end}
    }
    set lower [lsort -real -index 0 $lower]
    set upper [lsort -real -index 0 $upper]
    for {set k 1} {$k < 21} {incr k} {
        set ends [expr {$k % 2 ? $upper : $lower}]
        lassign [lindex $ends $k] x0 y0
        lassign [lindex $ends [expr {$k + 1}]] - - x1 y1
        rect metal1 $x0 $y0 $x1 $y1
    }
    avg_reach $upper {0 21 22} $ring_high
    avg_reach $lower {0 22} $ring_low
    set x [expr {([cx [lindex $upper 11]] + [cx [lindex $upper 12]]) / 2.0}]
    stack $x $vref_y metal1 metal3
    wire metal3 0.4 $x $vref_y $vref_x $vref_y
    lassign [centre [lindex $lower 1]] x y
    stack $x $y metal1 metal2
    set vdd_low -132.0
    rect metal2 [expr {$x - 0.15}] $vdd_low [expr {$x + 0.15}] $y

    # SUPPLIES
    # vss: a metal4 ring of the left edge, the bottom and the right side, from the array's bus
    set vss_x 100.0
    set vss_bottom -133.5
    rect metal4 0 $vss_bottom 1.0 [expr {$vss_low + 0.5}]
    rect metal4 0 [expr {$vss_bottom - 0.5}] [expr {$vss_x + 0.5}] [expr {$vss_bottom + 0.5}]
    rect metal4 [expr {$vss_x - 0.5}] $vss_bottom [expr {$vss_x + 0.5}] $mn_guard_y
    foreach line [list $ring_low $ring_high] {
        rect metal1 0.3 [lindex $line 1] [lindex $line 0] [lindex $line 3]
        stack 0.5 [cy $line] metal1 metal4
    }
    rect metal1 [lindex $guard_mn 2] [lindex $guard_mn 1] [expr {$vss_x + 0.22}] [lindex $guard_mn 3]
    stack $vss_x $mn_guard_y metal1 metal4
    foreach line [list $a_guard $t_guard] {
        rect metal1 24.6 [lindex $line 1] [lindex $line 0] [lindex $line 3]
        stack 24.8 [cy $line] metal1 metal4
    }
    rect metal4 24.5 $vss_bottom 25.1 [cy $a_guard]
    rect metal4 [expr {$cg2_vss_x - 0.3}] $vss_bottom [expr {$cg2_vss_x + 0.3}] -24.9
    pin vss metal4 $vss_x -25.0

    # vdd: MP1's ring to a metal3 column right of the driver, down to the divider's row
    set vdd_x 97.0
    lassign $ring x0 y0 x1 y1
    rect metal1 $x1 $y0 [expr {$vdd_x + 0.22}] $y1
    stack $vdd_x $mp_ring_y metal1 metal3
    rect metal3 [expr {$vdd_x - 0.3}] $vdd_low [expr {$vdd_x + 0.3}] $mp_ring_y
    stack $vdd_x $vdd_y metal2 metal3
    stack $vdd_x $vdd_low metal2 metal3
    avg_out [expr {$ring_x + 0.2}] $vdd_y $edge
    wire metal2 0.3 [lindex [centre [lindex $lower 1]] 0] $vdd_low $vdd_x $vdd_low
    pin vdd metal2 [expr {$edge - 0.2}] $vdd_y

    save cedrel_avg
}

# TRIM
# The gn half is the gp half reflected about the centre line, so every shape of a half goes through
# trim_x. Each column of units holds one group, except the two middle columns, which share the groups of
# 8 and fewer. The columns of a group stand in pairs about the array's centre.

set trim_mirror 0
set trim_axis 0
set trim_groups {64 32 16 8 4 2 1 x}
set trim_column_groups {middle 64 32 64 16 64 32 64}    ;# by distance from the centre
set trim_centre_groups {{8 4 2 8 8 1 4 8} {8 4 x 8 8 2 4 8}}    ;# rows 1 to 8 of columns 8 and 9

proc trim_x {x} {expr {$::trim_mirror ? 2 * $::trim_axis - $x : $x}}

proc trim_rect {layer x0 y0 x1 y1} {rect $layer [trim_x $x0] $y0 [trim_x $x1] $y1}

proc trim_stack {x y from to} {stack [trim_x $x] $y $from $to}

proc trim_pin {name layer x y} {pin $name $layer [trim_x $x] $y}

# Narrow via1, to fit the 0.44 um strip pitch of a single finger
proc trim_via {x y} {
    trim_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    trim_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    trim_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A gn device is first placed aside and then moved to its reflection, because Magic refuses a cell on
# top of its own copy. A MIM is also flipped.
proc trim_device {name generator x y args} {
    set aside [expr {$::trim_mirror ? 1000 : 0}]
    lassign [device $name $generator [expr {$x + $aside}] $y {*}$args] x0 y0 x1 y1
    if {$::trim_mirror} {
        set shift [snapped [expr {2 * $::trim_axis - $x1 - $x0 + $aside}]]
        select cell $name
        if {$shift < 0} {move w [format %.3f [expr {-$shift}]]um} else {move e [format %.3f $shift]um}
        if {[string match *cap_mim* $generator]} {sideways}
    }
    return [list [expr {$x0 - $aside}] $y0 [expr {$x1 - $aside}] $y1]
}

# pads in the half's coordinates
proc trim_pads {name} {
    lassign [pads $name] vertical horizontal
    if {!$::trim_mirror} {return [list $vertical $horizontal]}
    set result {}
    foreach boxes [list [lreverse $vertical] $horizontal] {
        set flipped {}
        foreach box $boxes {
            lassign $box x0 y0 x1 y1
            lappend flipped [list [trim_x $x1] $y0 [trim_x $x0] $y1]
        }
        lappend result $flipped
    }
    return $result
}

proc trim_group {column row} {
    if {$column < 1 || $column > 16 || $row < 1 || $row > 8} {return ""}
    set group [lindex $::trim_column_groups [expr {$column <= 8 ? 8 - $column : $column - 9}]]
    if {$group eq "middle"} {set group [lindex $::trim_centre_groups [expr {$column - 8}] [expr {$row - 1}]]}
    return $group
}

# groups of a column's lines
proc trim_lines {column} {
    set lines {}
    for {set row 1} {$row <= 8} {incr row} {
        set group [trim_group $column $row]
        if {$group ne "" && $group ni $lines} {lappend lines $group}
    }
    return $lines
}

# Left edges of the 18 columns and of the space after them. Metal3 other than a unit's own plate must
# keep 1.34 um from its MIM (capm.11), and this sets the gaps between columns and rows.
proc trim_columns {} {
    set columns {}
    set x 2.5
    for {set column 0} {$column < 18} {incr column} {
        lappend columns $x
        set x [expr {$x + 5.0 + 0.85 * [llength [trim_lines $column]]}]
    }
    lappend columns $x
}

# Switch with its gate pads joined, its up strips taken to the bus drop at join and its down strips
# joined at their lower ends. Returns the gate's x and y, the first down strip's x and y, and the up x.
proc trim_switch {name fingers up down join} {
    lassign [trim_pads $name] strips bars
    set bottom [lindex $strips 0 1]
    set top [lindex $strips 0 3]
    set gate [expr {[lindex $strips 0 0] - 0.405}]

    # gate pads
    foreach end {below above} {
        set pads {}
        foreach bar $bars {
            lassign $bar x0 y0 x1 y1
            if {$x1 - $x0 > 0.5} continue
            if {($end eq "below") == ($y1 < $bottom)} {lappend pads $bar}
        }
        lassign [lindex $pads 0] x0 y0 x1 y1
        foreach pad $pads {set x1 [expr {max($x1, [lindex $pad 2])}]}
        if {$end eq "above" && $fingers == 1} {
            # a lone pad is under metal1's minimum area
            trim_rect metal1 [expr {$x0 - 0.06}] $y0 [expr {$x1 + 0.06}] $y1
            continue
        }
        trim_rect metal1 [expr {$gate - 0.16}] $y0 $x1 $y1
        trim_via $gate [expr {($y0 + $y1) / 2.0}]
        set level($end) [expr {($y0 + $y1) / 2.0}]
    }
    if {$fingers > 1} {trim_rect metal2 [expr {$gate - 0.07}] $level(below) [expr {$gate + 0.07}] $level(above)}

    # strips
    foreach index $up {
        set x [cx [lindex $strips $index]]
        trim_via $x [expr {$top - 0.18}]
    }
    foreach index $down {
        set x [cx [lindex $strips $index]]
        trim_via $x [expr {$bottom + 0.18}]
    }
    set rise [cx [lindex $strips [lindex $up 0]]]
    set last [cx [lindex $strips [lindex $up end]]]
    trim_rect metal2 [expr {$rise - 0.13}] [expr {$top - 0.34}] [expr {$last + 0.13}] [expr {$top - 0.02}]
    trim_rect metal2 [expr {$rise - 0.07}] [expr {$top - 0.18}] [expr {$rise + 0.07}] $join
    trim_stack $rise $join metal2 metal4
    set fall [cx [lindex $strips [lindex $down 0]]]
    set last [cx [lindex $strips [lindex $down end]]]
    trim_rect metal2 [expr {$fall - 0.13}] [expr {$bottom + 0.02}] [expr {$last + 0.13}] [expr {$bottom + 0.34}]
    return [list $gate $level(below) $fall [expr {$bottom + 0.18}] $rise]
}

proc trim_half {side switches} {
    set columns [trim_columns]
    set axis [expr {[lindex $columns end] + 1.835}]
    set riser [expr {$axis - 1.2}]
    set join [expr {$switches + 16.3}]
    set base [expr {$join + 8.25}]
    set top [expr {$base + 9 * 3.54 + 2.4}]

    # ARRAY
    # rows 0 and 9 and columns 0 and 17 are dummies
    array set count {}
    set dummies 0
    for {set column 0} {$column < 18} {incr column} {
        set x [lindex $columns $column]
        set lines [trim_lines $column]
        for {set row 0} {$row < 10} {incr row} {
            set y [expr {$base + 3.54 * $row}]
            set middle [expr {$y + 1.2}]
            set group [trim_group $column $row]
            if {$group eq ""} {
                trim_device CD$side[incr dummies] sky130_fd_pr__cap_mim_m3_1 $x $y w 2 l 2
                set shield [expr {$x - 0.43}]
                trim_rect metal3 [expr {$shield - 0.26}] [expr {$middle - 0.26}] [expr {$x + 0.2}] [expr {$middle + 0.26}]
                trim_rect metal4 [expr {$shield - 0.26}] [expr {$middle - 0.26}] [expr {$x + 0.6}] [expr {$middle + 0.26}]
                trim_stack $shield $middle metal3 metal4
            } else {
                trim_device CU$side${group}_[incr count($group)] sky130_fd_pr__cap_mim_m3_1 $x $y w 2 l 2
                set line [expr {$x + 4.45 + 0.85 * [lsearch $lines $group]}]
                trim_rect metal3 [expr {$x + 3.8}] [expr {$middle - 0.26}] $line [expr {$middle + 0.26}]
                trim_stack $line $middle metal3 metal4
                set reach($column,$group) [list $line $middle]
            }
        }
    }

    # shields, joined through the dummy rows
    foreach x $columns {
        set shield [expr {$x - 0.43}]
        trim_rect metal4 [expr {$shield - 0.15}] $base [expr {$shield + 0.15}] $top
    }
    trim_rect metal4 [expr {$axis - 0.15}] $base [expr {$axis + 0.15}] $top
    foreach row {0 9} {
        set middle [expr {$base + 3.54 * $row + 1.2}]
        trim_rect metal3 [lindex $columns 0] [expr {$middle - 0.26}] $axis [expr {$middle + 0.26}]
        trim_stack [expr {[lindex $columns end] - 0.43}] $middle metal3 metal4
        trim_stack $axis $middle metal3 metal4
    }

    # supply trunks down the outer edge, the outer shield being the vss one
    set outer [expr {[lindex $columns 0] - 0.43}]
    trim_rect metal4 [expr {$outer - 0.15}] 0.0 [expr {$outer + 0.15}] $base
    trim_stack $outer $switches metal1 metal4
    trim_rect metal4 0.11 0.0 0.41 [expr {$switches - 1.7}]
    trim_stack 0.26 [expr {$switches - 1.7}] metal1 metal4
    trim_pin vdd metal4 0.26 0.2
    trim_pin vss metal4 $outer 0.2

    # XP
    # top plates up each column to the bus
    set bus [expr {$top + 0.4}]
    for {set column 1} {$column <= 16} {incr column} {
        set x [lindex $columns $column]
        set high [expr {$base + 8 * 3.54 + 2.7}]
        trim_rect metal4 [expr {$x + 0.395}] [expr {$base + 3.54 + 0.395}] [expr {$x + 2.005}] $high
        trim_rect metal4 [expr {$x + 0.395}] [expr {$high - 0.3}] [expr {$x + 2.88}] $high
        trim_rect metal4 [expr {$x + 2.48}] [expr {$high - 0.3}] [expr {$x + 2.88}] [expr {$bus + 0.6}]
    }
    trim_rect metal4 [expr {[lindex $columns 1] + 0.395}] $bus [expr {$riser + 0.2}] [expr {$bus + 0.6}]

    # series capacitor
    set series [expr {$riser + 0.2 - 10.99}]
    set lift [expr {$bus + 1.1}]
    trim_device CS$side sky130_fd_pr__cap_mim_m3_1 $series $lift w 9.15 l 9.15
    trim_rect metal4 [expr {$riser - 0.28}] $bus [expr {$riser + 0.2}] [expr {$lift + 1.0}]
    set edge [expr {$lift + 9.55 + 1.0}]
    set plate [expr {$series + 4.775}]
    trim_rect metal4 [expr {$plate - 0.5}] [expr {$lift + 8.0}] [expr {$plate + 0.5}] $edge
    trim_pin [expr {$side eq "P" ? "gp" : "gn"}] metal4 $plate [expr {$edge - 0.3}]

    # CHANNEL
    # bus per group, below the array
    foreach group $::trim_groups {
        set extent($group) {}
    }
    foreach key [array names reach] {
        lassign [split $key ,] column group
        lassign $reach($key) line middle
        set level [expr {$base - 1.4 - 0.85 * [lsearch $::trim_groups $group]}]
        trim_rect metal4 [expr {$line - 0.15}] $level [expr {$line + 0.15}] $middle
        trim_stack $line $level metal3 metal4
        lappend extent($group) $line
    }

    # SWITCHES
    # Each group's vf gate (MON, MOP) and vss switch (MOFF) stand side by side, packed from the left.
    # Widths scale with the unit count, with no finger over 13.44 um. A group's bus drop leaves from
    # the first point right of its MON that meets no line of the array.
    set lines [lsort -real [lmap key [array names reach] {lindex $reach($key) 0}]]
    set x [expr {[lindex $columns 0] + 1.5}]
    set first {}
    set index 0
    foreach group $::trim_groups {
        set units [expr {$group eq "x" ? 1 : $group}]
        set rises {}
        foreach kind {ON OP OFF} generator {nfet_01v8_lvt pfet_01v8_lvt nfet_01v8} \
                scale {1.26 1.26 0.42} length {0.25 0.42 0.15} {
            set name M$kind$side$group
            set width [expr {$scale * $units}]
            set fingers [expr {max(1, round($width / 13.44))}]
            # The pfet stands higher so that its guard and well tie clear the vss rail.
            set y [expr {$kind eq "OP" ? $switches + 0.45 : $switches}]
            lassign [trim_device $name sky130_fd_pr__$generator $x $y \
                w [format %.2f [expr {$width / $fingers}]] l $length nf $fingers guard 1 viagb 100] x0 y0 x1 y1
            set even {}
            set odd {}
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                if {$strip % 2} {lappend odd $strip} else {lappend even $strip}
            }
            switch $kind {
                ON {set strips [list $even $odd]}
                OP {set strips [list $odd $even]}
                OFF {set strips [expr {$fingers == 1 ? {0 1} : [list $odd $even]}]}
            }
            lassign [trim_switch $name $fingers {*}$strips $join] gate level fall low rise
            lappend rises $rise
            if {$kind eq "OFF"} {
                trim_rect metal2 [expr {$fall - 0.07}] $switches [expr {$fall + 0.07}] $low
                trim_via $fall $switches
            } else {
                trim_rect metal2 [expr {$fall - 0.07}] [expr {$switches - 0.9}] [expr {$fall + 0.07}] $low
                trim_stack $fall [expr {$switches - 0.9}] metal2 metal3
                if {$first eq ""} {set first $fall}
            }

            # well tie
            if {$kind eq "OP"} {
                set tie [expr {$x1 - 0.395}]
                trim_via $tie $y
                trim_rect metal2 [expr {$tie - 0.07}] [expr {$switches - 1.7}] [expr {$tie + 0.07}] $y
                trim_via $tie [expr {$switches - 1.7}]
            }

            set role [expr {$kind eq "ON" ? "ON" : "OFF"}]
            if {$side eq "N"} {
                set high [expr {($role eq "ON") == ($group eq "64")}]
                set tie [expr {$high ? $switches - 1.7 : $switches}]
                trim_rect metal2 [expr {$gate - 0.07}] $tie [expr {$gate + 0.07}] $level
                trim_via $gate $tie
            } else {
                # Take the gate down on metal4, since the decode's outputs rise on metal2 at any x.
                set track [lsearch $::trim_gate_nets [dict get $::trim_gate_of $role$group]]
                set y [expr {$switches - 2.6 - 0.85 * $track}]
                trim_stack $gate $level metal1 metal4
                trim_rect metal4 [expr {$gate - 0.15}] $y [expr {$gate + 0.15}] $level
                trim_stack $gate $y metal3 metal4
                lappend ::trim_gate_track($track) $gate
            }
            set x [expr {$x1 + 1.265}]
        }

        # bus drop and join
        set drop [lindex $rises 0]
        foreach line $lines {
            if {abs($line - $drop) < 0.9} {set drop [expr {$line + 0.9}]}
        }
        set level [expr {$base - 1.4 - 0.85 * $index}]
        lappend extent($group) $drop
        set extent($group) [lsort -real $extent($group)]
        trim_rect metal3 [expr {[lindex $extent($group) 0] - 0.26}] [expr {$level - 0.15}] \
            [expr {[lindex $extent($group) end] + 0.26}] [expr {$level + 0.15}]
        trim_stack $drop $level metal3 metal4
        trim_rect metal4 [expr {$drop - 0.15}] $join [expr {$drop + 0.15}] $level
        set rises [lsort -real [lappend rises $drop]]
        trim_rect metal4 [expr {[lindex $rises 0] - 0.15}] [expr {$join - 0.15}] \
            [expr {[lindex $rises end] + 0.15}] [expr {$join + 0.15}]
        incr index
    }

    # vss, vf and vdd rails
    trim_rect metal1 $outer [expr {$switches - 0.115}] $axis [expr {$switches + 0.115}]
    trim_rect metal3 [expr {$first - 0.22}] [expr {$switches - 1.05}] $axis [expr {$switches - 0.75}]
    trim_rect metal1 0.0 [expr {$switches - 1.9}] $axis [expr {$switches - 1.5}]

    # X NODE
    # pseudo-resistor and settle switches
    set block [expr {$riser - 9.7}]
    set lower [expr {$switches + 4.4}]
    set upper [expr {$lower + 4.0}]
    set feed [expr {$switches + 0.8}]
    set xp [expr {$upper + 2.6}]
    trim_device MPR$side sky130_fd_pr__pfet_01v8 [expr {$block + 0.265}] $upper \
        w 0.42 l 6 nf 1 guard 1 viagt 100 topc 0
    trim_device MSP$side sky130_fd_pr__pfet_01v8 [expr {$block + 2.5}] $lower \
        w 0.42 l 0.15 nf 1 guard 1 viagt 100 topc 0
    trim_device MSN$side sky130_fd_pr__nfet_01v8 [expr {$block + 5.5}] $lower \
        w 0.42 l 0.15 nf 1 guard 1 viagb 100 botc 0
    foreach name [list MPR$side MSP$side MSN$side] gate_net {1 3 2} {
        lassign [trim_pads $name] strips bars
        lassign [lindex $strips 0] x0 floor x1 ceiling
        set gate [expr {$x0 - 0.405}]
        set right [cx [lindex $strips 1]]
        set left [cx [lindex $strips 0]]
        foreach bar $bars {
            lassign $bar bx0 by0 bx1 by1
            if {$bx0 > $gate + 0.3} {set pad $bar}
            if {$bx0 < $gate + 0.3} {set ring $bar}
        }
        lassign $pad bx0 by0 bx1 by1
        set y [expr {($by0 + $by1) / 2.0}]
        trim_rect metal1 [expr {$gate - 0.13}] $by0 $bx1 $by1
        trim_via $gate $y
        foreach x [list $gate $left] net [list $gate_net 0] from [list $y [expr {$floor + 0.18}]] {
            set y [expr {$feed + 0.85 * $net}]
            if {$net == 0} {trim_via $x $from}
            trim_rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $from
            trim_stack $x $y metal2 metal3
            lappend reached($net) $x
        }
        trim_via $right [expr {$ceiling - 0.18}]
        trim_rect metal2 [expr {$right - 0.07}] [expr {$ceiling - 0.18}] [expr {$right + 0.07}] $xp
        trim_stack $right $xp metal2 metal3
        lappend reached(xp) $right

        # body ties
        lassign $ring rx0 ry0 rx1 ry1
        set x [expr {$right + 0.44}]
        set tie [expr {[string match MSN* $name] ? $switches : $switches - 1.7}]
        trim_via $x [expr {($ry0 + $ry1) / 2.0}]
        trim_rect metal2 [expr {$x - 0.07}] $tie [expr {$x + 0.07}] [expr {($ry0 + $ry1) / 2.0}]
        trim_via $x $tie
    }
    foreach net {0 1 2 3} {
        set y [expr {$feed + 0.85 * $net}]
        trim_rect metal3 [expr {[lindex [lsort -real $reached($net)] 0] - 0.22}] [expr {$y - 0.22}] $axis [expr {$y + 0.22}]
    }
    set leftmost [lindex [lsort -real $reached(xp)] 0]
    trim_rect metal3 [expr {$leftmost - 0.22}] [expr {$xp - 0.22}] [expr {$riser + 0.26}] [expr {$xp + 0.22}]
    trim_stack $riser $xp metal3 metal4
    trim_rect metal4 [expr {$riser - 0.2}] $xp [expr {$riser + 0.2}] [expr {$bus + 0.6}]
}

# Decode slice of pfets over a channel of tracks over nfets. A device is its name, its gate's net and its
# strips' nets. Returns the net, x and y of each pin that leaves the slice.
proc trim_slice {x y upper lower} {
    set tracks {tm n_a n_b mag_b p sign_b sign_buf off on}
    set above [expr {$y + 9.65}]
    set pins {}
    set taken {}
    foreach row [list $upper $lower] kind {pfet nfet} {
        set index 0
        foreach device $row {
            lassign $device name gate_net left_net right_net
            if {$kind eq "pfet"} {
                set place [expr {$x + 2.8 * $index}]
                device $name sky130_fd_pr__pfet_01v8 $place $above w 0.84 l 0.15 nf 1 guard 1 viagt 100 topc 0
            } else {
                set place [expr {$x + 1.4 + 2.8 * $index}]
                device $name sky130_fd_pr__nfet_01v8 $place $y w 0.42 l 0.15 nf 1 guard 1 viagb 100 botc 0
            }
            incr index
            lassign [pads $name] strips bars
            lassign [lindex $strips 0] x0 bottom x1 top
            set gate [expr {$x0 - 0.405}]
            foreach bar $bars {
                lassign $bar bx0 by0 bx1 by1
                if {$bx1 - $bx0 < 0.5} {set pad $bar} else {set ring $bar}
            }
            lassign $pad bx0 by0 bx1 by1
            set level [expr {($by0 + $by1) / 2.0}]
            rect metal1 [expr {$gate - 0.13}] $by0 $bx1 $by1
            trim_via $gate $level
            set ends [list $gate $level $gate_net]
            foreach strip $strips net [list $left_net $right_net] {
                lassign $strip sx0 sy0 sx1 sy1
                if {$net in {vdd vss}} {
                    lassign $ring rx0 ry0 rx1 ry1
                    rect metal1 $sx0 [expr {min($sy0, $ry0)}] $sx1 [expr {max($sy1, $ry1)}]
                    continue
                }
                set end [expr {$kind eq "pfet" ? $sy0 + 0.18 : $sy1 - 0.18}]
                trim_via [expr {($sx0 + $sx1) / 2.0}] $end
                lappend ends [expr {($sx0 + $sx1) / 2.0}] $end $net
            }
            foreach {pin level net} $ends {
                set track [expr {$y + 2.1 + 0.85 * [lsearch $tracks $net]}]
                rect metal2 [expr {$pin - 0.07}] [expr {min($level, $track)}] [expr {$pin + 0.07}] [expr {max($level, $track)}]
                stack $pin $track metal2 metal3
                lappend reached($net) $pin
                if {$net ni $taken && (($kind eq "nfet" && $net eq "tm") || ($kind eq "pfet" && $net in {on off sign_b sign_buf}))} {
                    lappend pins $net $pin $level
                    lappend taken $net
                }
            }
        }
    }
    foreach net [array names reached] {
        set track [expr {$y + 2.1 + 0.85 * [lsearch $tracks $net]}]
        set xs [lsort -real $reached($net)]
        rect metal3 [expr {[lindex $xs 0] - 0.22}] [expr {$track - 0.22}] [expr {[lindex $xs end] + 0.22}] [expr {$track + 0.22}]
    }
    return $pins
}

proc trim {} {
    load cedrel_trim -force
    set columns [trim_columns]
    set ::trim_axis [expr {[lindex $columns end] + 1.835}]
    set switches 27.45
    set ::trim_gate_nets {sign_b sign_buf on32 off32 on16 off16 on8 off8 on4 off4 on2 off2 on1 off1}
    set ::trim_gate_of {ON64 sign_b OFF64 sign_buf ONx sign_buf OFFx sign_b}
    foreach group {32 16 8 4 2 1} {
        dict set ::trim_gate_of ON$group on$group
        dict set ::trim_gate_of OFF$group off$group
    }
    array unset ::trim_gate_track
    foreach side {P N} mirror {0 1} {
        set ::trim_mirror $mirror
        trim_half $side $switches
    }
    set ::trim_mirror 0

    # DECODE
    # sign inverters, then a slice per bit
    set bottom [expr {$switches - 26.25}]
    set x 1.5
    set slices [list {} [list {MPS1 tm vdd sign_b} {MPS2 sign_b vdd sign_buf}] \
        [list {MNS1 tm vss sign_b} {MNS2 sign_b vss sign_buf}] trim_sign]
    foreach group {32 16 8 4 2 1} bit {5 4 3 2 1 0} {
        lappend slices $group [list "MPI$group tm vdd mag_b" "MPX${group}a tm vdd p" "MPX${group}b sign_b p vdd" \
            "MPX${group}c mag_b p off" "MPX${group}d sign_buf p off" "MPO$group off vdd on"] \
            [list "MNI$group tm vss mag_b" "MNX${group}a tm n_a off" "MNX${group}b sign_b n_a vss" \
            "MNX${group}c mag_b n_b off" "MNX${group}d sign_buf n_b vss" "MNO$group off vss on"] trim_mag$bit
    }
    foreach {group upper lower input} $slices {
        set pins [trim_slice $x $bottom $upper $lower]
        foreach {net pin level} $pins {
            if {$net eq "tm"} {
                rect metal2 [expr {$pin - 0.07}] [expr {$bottom - 1.2}] [expr {$pin + 0.07}] $level
                pin $input metal2 $pin [expr {$bottom - 1.0}]
                continue
            }
            if {$net in {on off}} {set net $net$group}
            if {$group ne "" && $net in {sign_b sign_buf}} continue
            set track [lsearch $::trim_gate_nets $net]
            set y [expr {$switches - 2.6 - 0.85 * $track}]
            rect metal2 [expr {$pin - 0.07}] $level [expr {$pin + 0.07}] $y
            stack $pin $y metal2 metal3
            lappend ::trim_gate_track($track) $pin
        }
        set x [expr {$x + 2.8 * [llength $upper]}]
    }
    foreach track [array names ::trim_gate_track] {
        set y [expr {$switches - 2.6 - 0.85 * $track}]
        set xs [lsort -real $::trim_gate_track($track)]
        rect metal3 [expr {[lindex $xs 0] - 0.22}] [expr {$y - 0.22}] [expr {[lindex $xs end] + 0.22}] [expr {$y + 0.22}]
    }

    # sign tracks through all slices
    foreach index {5 6} {
        set y [expr {$bottom + 2.1 + 0.85 * $index}]
        rect metal3 1.5 [expr {$y - 0.22}] $x [expr {$y + 0.22}]
    }

    # well and rails
    rect nwell 1.235 [expr {$bottom + 9.65 - 0.265}] [expr {$x - 0.69}] [expr {$bottom + 9.65 + 2.415}]
    set outer [expr {[lindex $columns 0] - 0.43}]
    rect metal1 0.0 [expr {$bottom + 9.65 + 2.035}] [expr {$x - 0.69}] [expr {$bottom + 9.65 + 2.265}]
    rect metal1 $outer [expr {$bottom - 0.115}] [expr {$x + 0.71}] [expr {$bottom + 0.115}]
    stack 0.26 [expr {$bottom + 9.65 + 2.15}] metal1 metal4
    stack $outer $bottom metal1 metal4

    # CENTRE
    # The X nodes' feeds run down beside the centre line. vf leaves under the gn half, which has no decode,
    # to keep it off them.
    set axis $::trim_axis
    foreach net {vbr settle settle_b vb vf} offset {-1.35 -0.45 0.45 1.35 6.0} feed {1 2 3 0 {}} {
        set x [expr {$axis + $offset}]
        set y [expr {$feed eq "" ? $switches - 0.9 : $switches + 0.8 + 0.85 * $feed}]
        rect metal4 [expr {$x - 0.15}] [expr {$bottom - 1.2}] [expr {$x + 0.15}] $y
        stack $x $y metal3 metal4
        pin $net metal4 $x [expr {$bottom - 1.0}]
    }
}

# CORE
# Each block is drawn as a cell of its own, named as its schematic, with its ports labelled
foreach block {pair averager trim} {
    if {[info procs $block] ne ""} {$block}
}

# A block placed so that its own origin lands on (x, y)
proc place {cell x y} {
    load $cell
    select top cell
    lassign [box values] x0 y0
    load cedrel_core
    box [snapped [expr {$x + $x0}]]um [snapped [expr {$y + $y0}]]um [snapped [expr {$x + $x0}]]um [snapped [expr {$y + $y0}]]um
    getcell $cell
    set ::origin($cell) [list $x $y]
}

# A block's pin, in the core's um
proc block_pin {cell name} {
    lassign $::pins($cell,$name) layer x y
    lassign $::origin($cell) dx dy
    list $layer [expr {$x + $dx}] [expr {$y + $dy}]
}

# The trim array is centred under the pair, the averager sits left of the pair's array. The nets
# that several blocks share run on a bundle of metal4 lines between the averager and the pair,
# and along the trim's lower edge on metal3
load cedrel_core -force
place cedrel_pair 0 0
place cedrel_avg -160.0 85.0
place cedrel_trim -37.755 -120.61
array set bundle {vss -41.0 vdd -42.5 vb -44.0 vbr -45.5 settle -47.0 settle_b -48.5 vf -50.0}
array set under {vss -123.0 vdd -124.0 vb -125.0 vbr -126.0 settle -127.0 settle_b -128.0 vf -129.0}
set top 168.0

# BUNDLE
foreach net [array names bundle] {
    set y0 [expr {$net eq "vf" ? $pair_top : 10.0}]
    wire metal4 0.6 $bundle($net) [expr {max($y0, $top - 4.0)}] $bundle($net) $under($net)
    stack $bundle($net) $under($net) metal3 metal4
}

# the pair's buses extended to the bundle
foreach net {vss vdd vb vbr settle_b} {
    wire metal3 0.5 1.0 $bus($net) $bundle($net) $bus($net)
    stack $bundle($net) $bus($net) metal3 metal4
}

# the averager's bias pins on metal2 to the bundle
foreach net {vdd vb vbr settle settle_b} {
    lassign [block_pin cedrel_avg $net] layer x y
    wire metal2 0.3 $x $y $bundle($net) $y
    stack $bundle($net) $y metal2 metal4
}
# the averager's vss bus on metal5 over the bundle
lassign [block_pin cedrel_avg vss] layer x y
set xe [expr {[lindex $::origin(cedrel_avg) 0] + 100.0}]
stack $xe $y metal4 metal5
stack $bundle(vss) $y metal4 metal5
wire metal5 1.6 $xe $y $bundle(vss) $y

# vf: the averager's output over the averager to the pair's left column and down the bundle
lassign [block_pin cedrel_avg vf] layer xv yv
lassign [block_pin cedrel_pair vf] layer xp yp
wire metal2 0.6 $xv $yv $xv $pair_top
wire metal2 0.6 $xv $pair_top $xp $pair_top
stack $bundle(vf) $pair_top metal2 metal4

# along the trim's lower edge
foreach net {vss vdd vb vbr settle settle_b vf} {
    lassign [block_pin cedrel_trim $net] layer x y
    wire metal3 0.4 $bundle($net) $under($net) $x $under($net)
    stack $x $under($net) metal3 metal4
    wire metal4 0.3 $x $under($net) $x $y
}

# inputs: from the pair's left edge down to the averager's pins on its right edge
foreach net {inp inn} x {-52.0 -54.0} {
    lassign [block_pin cedrel_pair $net] layer xp yp
    lassign [block_pin cedrel_avg $net] layer xa ya
    wire metal1 0.6 $xp $yp $x $yp
    stack $x $yp metal1 metal3
    wire metal3 0.5 $x $yp $x $ya
    wire metal3 0.5 $x $ya $xa $ya
    stack $xa $ya metal2 metal3
    pin $net metal3 $x [expr {$ya + 4.0}]
}

# gates: the pair's trunks to the trim's top edge, mirrored
foreach net {gp gn} {
    lassign [block_pin cedrel_pair $net] layer xp yp
    lassign [block_pin cedrel_trim $net] layer xt yt
    wire metal4 1.0 $xp $yp $xp -19.0
    wire metal4 1.0 $xp -19.0 $xt -19.0
    wire metal4 1.0 $xt -19.0 $xt $yt
    pin $net metal4 [expr {($xp + $xt) / 2.0}] -19.0
}

# PORTS
foreach net {vss vdd vb vbr settle settle_b vf} {pin $net metal4 $bundle($net) 12.0}
foreach net {out1 vbn vbrn rfb} {pin $net {*}[block_pin cedrel_pair $net]}
foreach net {vbp vfb} {pin $net {*}[block_pin cedrel_avg $net]}
foreach net {trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0} {
    pin $net {*}[block_pin cedrel_trim $net]
}
save cedrel_core

writeall force
quit -noprompt
