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
    rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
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

# PAIR

# AVERAGER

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

proc trim_centre {box} {expr {([lindex $box 0] + [lindex $box 2]) / 2.0}}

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
        set x [trim_centre [lindex $strips $index]]
        trim_via $x [expr {$top - 0.18}]
    }
    foreach index $down {
        set x [trim_centre [lindex $strips $index]]
        trim_via $x [expr {$bottom + 0.18}]
    }
    set rise [trim_centre [lindex $strips [lindex $up 0]]]
    set last [trim_centre [lindex $strips [lindex $up end]]]
    trim_rect metal2 [expr {$rise - 0.13}] [expr {$top - 0.34}] [expr {$last + 0.13}] [expr {$top - 0.02}]
    trim_rect metal2 [expr {$rise - 0.07}] [expr {$top - 0.18}] [expr {$rise + 0.07}] $join
    trim_stack $rise $join metal2 metal4
    set fall [trim_centre [lindex $strips [lindex $down 0]]]
    set last [trim_centre [lindex $strips [lindex $down end]]]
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
    # MON scales at 0.84 um a unit and MOFF at 0.42 um, with no finger over 13.44 um. Each pair stands
    # under the first of two columns, where its bus drop meets no line.
    set index 0
    set first {}
    foreach group $::trim_groups {
        set level [expr {$base - 1.4 - 0.85 * $index}]
        set drop [expr {[lindex $columns [expr {1 + 2 * $index}]] + 1.5}]
        lappend extent($group) $drop
        set extent($group) [lsort -real $extent($group)]
        trim_rect metal3 [expr {[lindex $extent($group) 0] - 0.26}] [expr {$level - 0.15}] \
            [expr {[lindex $extent($group) end] + 0.26}] [expr {$level + 0.15}]
        trim_stack $drop $level metal3 metal4
        trim_rect metal4 [expr {$drop - 0.15}] $join [expr {$drop + 0.15}] $level

        set units [expr {$group eq "x" ? 1 : $group}]
        set x [expr {$drop - 0.57}]
        foreach kind {ON OFF} scale {0.84 0.42} {
            set name M$kind$side$group
            set width [expr {$scale * $units}]
            set fingers [expr {max(1, round($width / 13.44))}]
            lassign [trim_device $name sky130_fd_pr__nfet_01v8 $x $switches \
                w [format %.2f [expr {$width / $fingers}]] l 0.15 nf $fingers guard 1 viagb 100] x0 y0 x1 y1
            set even {}
            set odd {}
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                if {$strip % 2} {lappend odd $strip} else {lappend even $strip}
            }
            if {$kind eq "ON"} {
                lassign [trim_switch $name $fingers $even $odd $join] gate level fall low rise
                trim_rect metal2 [expr {$fall - 0.07}] [expr {$switches - 0.9}] [expr {$fall + 0.07}] $low
                trim_stack $fall [expr {$switches - 0.9}] metal2 metal3
                if {$first eq ""} {set first $fall}
            } else {
                if {$fingers == 1} {set strips {0 1}} else {set strips [list $odd $even]}
                lassign [trim_switch $name $fingers {*}$strips $join] gate level fall low rise
                trim_rect metal2 [expr {$fall - 0.07}] $switches [expr {$fall + 0.07}] $low
                trim_via $fall $switches
            }
            if {$side eq "N"} {
                set high [expr {($kind eq "ON") == ($group eq "64")}]
                set tie [expr {$high ? $switches - 1.7 : $switches}]
                trim_rect metal2 [expr {$gate - 0.07}] $tie [expr {$gate + 0.07}] $level
                trim_via $gate $tie
            } else {
                # Take the gate down on metal4, since the decode's outputs rise on metal2 at any x.
                set track [lsearch $::trim_gate_nets [dict get $::trim_gate_of $kind$group]]
                set y [expr {$switches - 2.6 - 0.85 * $track}]
                trim_stack $gate $level metal1 metal4
                trim_rect metal4 [expr {$gate - 0.15}] $y [expr {$gate + 0.15}] $level
                trim_stack $gate $y metal3 metal4
                lappend ::trim_gate_track($track) $gate
            }
            set x [expr {$x1 + 1.265}]
        }
        trim_rect metal4 [expr {$drop - 0.15}] [expr {$join - 0.15}] [expr {$rise + 0.15}] [expr {$join + 0.15}]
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
        set right [trim_centre [lindex $strips 1]]
        set left [trim_centre [lindex $strips 0]]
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
load cedrel_core -force

writeall force
quit -noprompt
