proc snap {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# vias from metal$from up to metal$to, with a pad on every level above the first
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect metal[expr {$level + 1}] [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    }
}

# resistor heads carry their own via1, so a stack on them starts at metal2
proc lift {x y} {
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    stack $x $y 2 5
}

proc unit {generator name x y args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    move to [snap $x]um [snap $y]um
    return [box values]
}

# poly resistors longer than 10 um lie on their side
proc place {generator name x y args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    if {$generator in {rppd rhigh} && [dict get $args l] > 10} { rotate 90 }
    move to [snap $x]um [snap $y]um
    return [box values]
}

proc where {name pin} {
    findlabel $name/$pin
    lassign [box values] x y
    return [list $x $y]
}

# transistor row: name, total width, length, fingers, drain, gate, source
proc place_row {type list x} {
    global mos
    set top 0
    foreach {name w l nf drain gate source} $list {
        set bottom [expr {$w / $nf >= 0.5}]
        set guard [expr {$bottom || $type ne "sg13_lv_nmos"}]
        lassign [place $type $name $x 0 w [expr {$w / $nf}] l $l nf $nf guard $guard \
            conn_gates 1 topc 1 botc $bottom gbc $bottom viasrc 0 viadrn 0 viagate 100] x1 y1 x2 y2
        set mos($name) [list $x1 $x2 $w $nf $drain $gate $source $guard]
        set top [expr {max($top, $y2)}]
        set x [expr {$x2 + 3}]
    }
    return [list $x $top]
}

# drain bar from the left edge to the last drain column, source bar from the first
# source column to the right edge, each with a riser to metal3 beyond the device
proc bars {x1 x2 first_source last_drain ydrain ysource drain source} {
    global risers
    rect metal2 [expr {$x1 - 1.2}] [expr {$ydrain - 0.11}] [expr {$last_drain + 0.15}] [expr {$ydrain + 0.11}]
    rect metal2 [expr {$first_source - 0.15}] [expr {$ysource - 0.11}] [expr {$x2 + 1.2}] [expr {$ysource + 0.11}]
    stack [expr {$x1 - 0.9}] $ydrain 2 3
    stack [expr {$x2 + 0.9}] $ysource 2 3
    lappend risers $drain [expr {$x1 - 0.9}] $ydrain 3 $source [expr {$x2 + 0.9}] $ysource 3
}

# drains on a metal2 bar leaving to the left, sources to the right
proc wire_transistors {} {
    global mos risers
    foreach name [array names mos] {
        lassign $mos($name) x1 x2 w nf drain gate source
        set half [expr {$w / $nf / 2 - 0.07}]
        if {$nf == 1} {
            lassign [where $name D] x0 yc
            set pitch [expr {[lindex [where $name S] 0] - $x0}]
            set ydrain $yc
            set ysource $yc
            if {$w < 0.5} {
                set ydrain [expr {$yc - 0.1}]
                set ysource $ydrain
            }
        } else {
            lassign [where $name D0] x0 yc
            set pitch [expr {[lindex [where $name S1] 0] - $x0}]
            set ydrain [expr {$yc + $half - 0.35}]
            set ysource [expr {$yc - $half + 0.25}]
        }
        for {set column 0} {$column <= $nf} {incr column} {
            set xc [expr {$x0 + $column * $pitch}]
            set yv [expr {$column % 2 ? $ysource : $ydrain}]
            rect via1 [expr {$xc - 0.13}] [expr {$yv - 0.11}] [expr {$xc + 0.13}] [expr {$yv + 0.11}]
            if {$w < 0.5} { rect metal1 [expr {$xc - 0.145}] [expr {$yc - 0.27}] [expr {$xc + 0.145}] [expr {$yc + 0.055}] }
            if {$column % 2} { set last_source $xc } else { set last_drain $xc }
        }
        bars $x1 $x2 [expr {$x0 + $pitch}] $last_drain $ydrain $ysource $drain $source

        lassign [where $name G] xg yg
        set side [expr {$yg > $yc ? 1 : -1}]
        rect metal2 [expr {$xg - 0.19}] [expr {$yg - 0.05 * $side}] [expr {$xg + 0.19}] [expr {$yg + 0.42 * $side}]
        if {$nf == 1 && $w >= 0.5} {
            set other [expr {2 * $yc - $yg}]
            rect metal2 [expr {$xg - 0.19}] [expr {$other + 0.1 * $side}] [expr {$xg + 0.19}] [expr {$other - 0.4 * $side}]
        }
        set yg [expr {$yg + 0.2 * $side}]
        stack $xg $yg 2 3
        lappend risers $gate $xg $yg 3
    }
}

# bulk rails under the row, tied up at the outer ends
proc wire_bulk {bulk} {
    global mos risers
    foreach {type start end} $bulk {
        set net [expr {$type eq "sg13_lv_nmos" ? "vss" : "vdd"}]
        rect metal1 $start -2 $end -1.2
        foreach name [array names mos] {
            lassign $mos($name) x1 x2 w nf drain gate source guard
            if {$x1 < $start || $x2 > $end || !$guard} continue
            lassign [where $name B] xb yb
            rect metal1 [expr {$xb - 0.4}] -1.6 [expr {$xb + 0.4}] $yb
        }
        set xr [expr {$net eq "vss" ? $start + 0.5 : $end - 0.5}]
        stack $xr -1.6 1 3
        lappend risers $net $xr -1.6 3
    }
}

# resistor ends: the lower end drops straight, the upper one beside the body
proc wire_upright {} {
    global res risers
    foreach name [array names res] {
        lassign $res($name) x2 first second
        lassign [where $name R1] xr yr
        lift $xr $yr
        rect metal5 [expr {$xr - 0.25}] [expr {$yr - 0.25}] [expr {$x2 + 1.05}] [expr {$yr + 0.25}]
        lappend risers $first [expr {$x2 + 0.8}] $yr 5
        lassign [where $name R2] xr yr
        lift $xr $yr
        lappend risers $second $xr $yr 5
    }
}

proc wire_turned {} {
    global turned risers
    foreach name [array names turned] {
        foreach end {R1 R2} net $turned($name) {
            lassign [where $name $end] xr yr
            lift $xr $yr
            lappend risers $net $xr $yr 5
        }
    }
}

# capacitor plates: the top one through TopMetal1, the bottom one on metal5
proc wire_capacitors {} {
    global cap risers
    foreach name [array names cap] {
        lassign $cap($name) x1 y1 top bottom
        lassign [where $name C1] xc yc
        lappend risers $top $xc $yc 6
        lappend risers $bottom [expr {$x1 + 1.5}] [expr {$y1 + 1.5}] 5
    }
}

# channel: one metal4 track for each net
proc wire_channel {nets channel} {
    global risers track span
    set index 0
    foreach net $nets {
        set track($net) [expr {$channel + 1 + 1.3 * [incr index]}]
        set span($net) {}
    }
    foreach {net x y level} $risers {
        set yt $track($net)
        switch $level {
            3 {
                rect metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $yt
                stack $x $yt 3 4
            }
            5 {
                rect metal5 [expr {$x - 0.25}] $yt [expr {$x + 0.25}] $y
                rect via4 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
                rect metal5 [expr {$x - 0.3}] [expr {$yt - 0.3}] [expr {$x + 0.3}] [expr {$yt + 0.3}]
            }
            6 {
                rect metal6 [expr {$x - 1}] [expr {$yt - 1}] [expr {$x + 1}] $y
                rect via5 [expr {$x - 0.45}] [expr {$yt - 0.45}] [expr {$x + 0.45}] [expr {$yt + 0.45}]
                rect metal5 [expr {$x - 0.6}] [expr {$yt - 0.6}] [expr {$x + 0.6}] [expr {$yt + 0.6}]
                rect via4 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
            }
        }
        lappend span($net) $x
    }
    foreach net $nets {
        set xs [lsort -real $span($net)]
        rect metal4 [expr {[lindex $xs 0] - 0.3}] [expr {$track($net) - 0.25}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$track($net) + 0.25}]
    }
}

# ports, in the order of the subcircuit
proc label_ports {ports} {
    global track span
    set number 0
    foreach net $ports {
        set x [lindex [lsort -real $span($net)] 0]
        box [snap $x]um [snap [expr {$track($net) - 0.2}]]um [snap [expr {$x + 0.2}]]um [snap [expr {$track($net) + 0.2}]]um
        label $net c metal4
        port make [incr number]
    }
}
