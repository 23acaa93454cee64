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

# CORE
# Each block is drawn as a cell of its own, named as its schematic, with its ports labelled
foreach block {pair averager trim} {
    if {[info procs $block] ne ""} {$block}
}
load cedrel_core -force

writeall force
quit -noprompt
