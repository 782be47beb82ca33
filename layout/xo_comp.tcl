source [file join [file dirname [info script]] draw.tcl]

# devices: name, total width, length, fingers, drain, gate, source
# each input pair is split in halves, common-centroid between dummies
set nmos {
    enbn 0.3 0.13 1 enb en vss
    dio 4 1 4 nd nd vss
    diooff 0.3 0.13 1 nd enb vss
    tail1p 8 1 8 s1p nd vss
    tail1n 8 1 8 s1n nd vss
    dummy1l 4 0.5 1 vss vss vss
    m1pa 4 0.5 1 d1n inp s1p
    m1na 4 0.5 1 d1p inn s1n
    m1nb 4 0.5 1 d1p inn s1n
    m1pb 4 0.5 1 d1n inp s1p
    dummy1r 4 0.5 1 vss vss vss
    tail2p 6 1 6 s2p nd vss
    tail2n 6 1 6 s2n nd vss
    dummy2l 4 0.13 1 vss vss vss
    m2pa 4 0.13 1 d2p d1n s2p
    m2na 4 0.13 1 d2n d1p s2n
    m2nb 4 0.13 1 d2n d1p s2n
    m2pb 4 0.13 1 d2p d1n s2p
    dummy2r 4 0.13 1 vss vss vss
    tail3p 6 1 6 s3p nd vss
    tail3n 6 1 6 s3n nd vss
    dummy3l 4 0.13 1 vss vss vss
    m3pa 4 0.13 1 d3n d2p s3p
    m3na 4 0.13 1 d3p d2n s3n
    m3nb 4 0.13 1 d3p d2n s3n
    m3pb 4 0.13 1 d3n d2p s3p
    dummy3r 4 0.13 1 vss vss vss
    repn 4 0.13 8 trip trip vrep
    repf 8 4 8 vrep nf2 vss
    sqdn 4 0.13 8 qd gd vd
    sqdf 8 4 8 vd nf2 vss
    sqdbn 4 0.13 8 qdb gdb vdb
    sqdbf 8 4 8 vdb nf2 vss
    qdoff 0.3 0.13 1 qd enb vss
    qdboff 0.3 0.13 1 qdb enb vss
    qan 0.5 0.13 1 qa qd vqa
    qadn 0.5 0.13 1 vss qdb vss
    qaf 1 10 1 vqa nf3 vss
    qn 1 0.13 2 q qa vq
    qf 2 10 2 vq nf3 vss
}
set pmos {
    enbp 0.6 0.13 1 enb en vdd
    repp 8 0.13 8 trip trip vdd
    repoff 0.3 0.13 1 trip en vdd
    sqdp 8 0.13 8 qd gd vdd
    sqdbp 8 0.13 8 qdb gdb vdd
    qap 1 0.13 1 qa qd vdd
    qadp 1 0.13 1 vdd qdb vdd
    qp 2 0.13 2 q qa vdd
    qoff 0.6 0.13 1 q en vdd
}

# fingers narrower than this leave no room for drain and source bars over the
# diffusion: drains leave upwards on metal2 to a bar above the device, sources
# downwards to a bar below it, and the gate through a stacked via on its strap
set narrow 2

# the 0.3 um pmos switch has no ring of its own: its n-tap ring would sit
# 0.07 um from the gate end and cut back the psd. its well is joined to the
# well of the pmos beside it instead.
set ringless {repoff repp}

# resistors: name, generator, width, length, ends; capacitors: name, width, length, top, bottom
set long {
    rlev rppd 0.5 39 nd ib
    rinp rhigh 0.5 310 inp ib
    rinn rhigh 0.5 310 inn ib
    rnf2 rhigh 0.5 75 nd nf2
    rnf3 rhigh 0.5 75 nd nf3
    rbd rhigh 0.5 150 gd trip
    rbdb rhigh 0.5 150 gdb trip
    rld rhigh 0.5 20 qd trip
    rldb rhigh 0.5 20 qdb trip
}
set loads {
    rl1l rppd 0.5 29 vss vss
    rl1n rppd 0.5 29 vdd d1n
    rl1p rppd 0.5 29 vdd d1p
    rl1r rppd 0.5 29 vss vss
    rl2l rppd 0.5 29 vss vss
    rl2p rppd 0.5 29 vdd d2p
    rl2n rppd 0.5 29 vdd d2n
    rl2r rppd 0.5 29 vss vss
    rl3l rppd 0.5 29 vss vss
    rl3p rppd 0.5 29 vdd d3p
    rl3n rppd 0.5 29 vdd d3n
    rl3r rppd 0.5 29 vss vss
}

# lead and degeneration: series strings of the tia's rf unit, parallel banks of its cf unit
# the degeneration string is drawn in two halves on either side of its loads; a tap names
# the node after that many units from the first end
set unit_r {2 7.5}
set unit_c {13 13}
set strings {
    lead1 8 s1p s1n {}
    lead2 8 s2p s2n {}
    deg3a 6 s3p deg3m {3 deg3_3}
    deg3b 6 deg3m s3n {3 deg3_9}
}
set banks {
    lead1 6 s1p s1n
    lead2 6 s2p s2n
}
# the third stage's two lead units stand at the outer ends of the degeneration halves, mirrored
set capacitors {
    cin 26 26 vtia inp
    cref 26 26 inn vss
    crep 20 20 trip vss
    ccd 18 18 d3n gd
    ccdb 18 18 d3p gdb
    cfd 20 20 vd vss
    cfdb 20 20 vdb vss
    cqa 10 10 vqa vss
    cq 10 10 vq vss
    cdeg3a 13 13 deg3_3 deg3_9
    cdeg3b 13 13 deg3_3 deg3_9
}

proc fingers {name count} {
    set out {}
    for {set index 1} {$index <= $count} {incr index} { lappend out ${name}_$index }
    return $out
}

# floorplan: three bands stacked by signal flow, each mirror-symmetric about x = 0
# row and upright list devices and units left to right; axis and upright_axis name the ends of the centre group
# long: resistor, row under the band, side, device that its inner end aims at
# low: nets on their own metal4 track just above or below their devices, outside the channel; each
# inverter's gate and drain tracks lie on opposite sides of the row to keep the miller coupling small,
# and the clock path's tracks lie one step further out
# the third band's degeneration tracks follow the string (s3p, deg3_3, deg3m, deg3_9, s3n), so that each
# tap couples to its own end and both to the middle alike
set bands {xo_comp_front xo_comp_stage3 xo_comp_replica}
set band(xo_comp_front) [dict create \
    row {dio_l tail2p tail1p dummy2l m2pa m2na dummy1l m1pa m1na m1nb m1pb dummy1r m2nb m2pb dummy2r
        tail1n tail2n dio_r diooff} \
    axis {dummy2l dummy2r} \
    upright {cap:cin string:lead1 bank:lead1 lane:d2p rl2l rl2p rl1l rl1n rl1p rl1r rl2n rl2r lane:d2n bank:lead2 string:lead2 cap:cref} \
    upright_axis {rl2l rl2r} \
    long {rinp 0 left m2pa rinn 0 right m2pb rlev 1 left tail1p} \
    tracks {d2p d2n d1n d1p inp inn s1n s1p s2p s2n nd} \
    low {} \
    flip 1 \
    channel 16]
set band(xo_comp_stage3) [dict create \
    row {sqdf qf qaf qoff qp qn qap qan qdoff sqdp sqdn tail3p
        dummy3l m3pa m3na m3nb m3pb dummy3r tail3n sqdbn sqdbp qdboff qadn qadp sqdbf} \
    axis {dummy3l dummy3r} \
    upright {cap:cfd cap:cq cap:cqa cap:cdeg3a string:deg3a cap:ccd rl3l rl3p rl3n rl3r cap:ccdb string:deg3b
        cap:cdeg3b cap:cfdb} \
    upright_axis {rl3l rl3r} \
    long {rld 0 left qdoff rldb 0 right qdboff rbd 1 left sqdn rbdb 1 right sqdbn} \
    tracks {d3n d3p d2p d2n s3p deg3_3 deg3m deg3_9 s3n qa vd vdb} \
    low {gd above qd below gdb above qdb below qa above2 q below2} \
    flip 0 \
    channel 21]
set band(xo_comp_replica) [dict create \
    row {enbn enbp repoff repp repn repf} \
    axis {repp repn} \
    upright {cap:crep} \
    upright_axis {crep crep} \
    long {rnf2 0 left repp rnf3 0 right repn} \
    tracks {trip vrep} \
    low {} \
    flip 0 \
    channel 9]

# nets shared between bands run on metal5 lanes left of every band
set shared {vdd vss en enb nd nf2 nf3 trip}
set lane_x -375
set lane_gap 6

# the bias diode is drawn in two halves, one at each end of the first row
set halves {dio}

proc enter {list type} {
    global device halves
    foreach {name w l nf drain gate source} $list {
        if {$name in $halves} {
            foreach side {l r} { set device(${name}_$side) [list $type [expr {$w / 2.0}] $l [expr {$nf / 2}] $drain $gate $source] }
        } else {
            set device($name) [list $type $w $l $nf $drain $gate $source]
        }
    }
}
enter $nmos sg13_lv_nmos
enter $pmos sg13_lv_pmos
foreach {name generator w l first second} $loads { set load($name) [list $generator $w $l $first $second] }
foreach {name count first last taps} $strings { set string($name) [list $count $first $last $taps] }
foreach {name count top bottom} $banks { set bank($name) [list $count $top $bottom] }
foreach {name w l top bottom} $capacitors { set capacitor($name) [list $w $l $top $bottom] }
foreach {name generator w l first second} $long { set resistor($name) [list $generator $w $l $first $second] }

# transistor row of mixed types, a bulk rail segment for each run of one type
# a change of type leaves 2 um more for the rails' risers: an n rail's sits before its first device,
# a p rail's runs on past its last one, clear of that device's gate riser
proc rail_end {type x} { return [expr {$type eq "sg13_lv_pmos" ? $x - 0.7 : $x - 3}] }

proc place_mixed {names} {
    global device mos fine ringless narrow
    set x 0
    set top 0
    set bulk {}
    set previous {}
    foreach name $names {
        lassign $device($name) type w l nf drain gate source
        if {$type ne $previous} {
            if {$previous ne {}} {
                lappend bulk $previous $start [rail_end $previous $x]
                set x [expr {$x + 2}]
            }
            set start [expr {$x - 2.5}]
            set previous $type
        }
        set finger [expr {double($w) / $nf}]
        set bottom [expr {$finger >= 0.5}]
        set thin [expr {$nf > 1 && $finger < $narrow}]
        set guard [expr {($bottom || $type ne "sg13_lv_nmos") && $name ne [lindex $ringless 0]}]
        lassign [place $type $name $x 0 w $finger l $l nf $nf guard $guard \
            conn_gates 1 topc 1 botc $bottom gbc $bottom viasrc 0 viadrn 0 viagate [expr {$thin ? 0 : 100}]] x1 y1 x2 y2
        if {$thin} {
            set fine($name) [list $x1 $x2 $w $nf $drain $gate $source $y1 $y2]
        } else {
            set mos($name) [list $x1 $x2 $w $nf $drain $gate $source $guard]
        }
        set top [expr {max($top, $y2)}]
        set x [expr {$x2 + 3}]
    }
    lappend bulk $previous $start [rail_end $previous $x]
    return [list $top $bulk]
}

# narrow multi-finger devices
proc wire_fine {} {
    global fine risers
    foreach name [array names fine] {
        lassign $fine($name) x1 x2 w nf drain gate source y1 y2
        lassign [where $name D0] x0 yc
        set pitch [expr {[lindex [where $name S1] 0] - $x0}]
        set ydrain [expr {$y2 + 0.3}]
        set ysource [expr {$y1 + 0.1}]
        for {set column 0} {$column <= $nf} {incr column} {
            set xc [expr {$x0 + $column * $pitch}]
            if {$column % 2} {
                set yv [expr {$yc - 0.03}]
                rect via1 [expr {$xc - 0.13}] [expr {$yv - 0.11}] [expr {$xc + 0.13}] [expr {$yv + 0.11}]
                rect metal2 [expr {$xc - 0.13}] [expr {$ysource - 0.11}] [expr {$xc + 0.13}] [expr {$yv + 0.145}]
                set last_source $xc
            } else {
                rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.11}] [expr {$xc + 0.13}] [expr {$yc + 0.11}]
                rect metal2 [expr {$xc - 0.13}] [expr {$yc - 0.145}] [expr {$xc + 0.13}] [expr {$ydrain + 0.11}]
                set last_drain $xc
            }
        }
        bars $x1 $x2 [expr {$x0 + $pitch}] $last_drain $ydrain $ysource $drain $source

        # gate: via1 on the top strap between two drain strips, via2 just above it;
        # the strap is narrower than the via, so the pad is widened along it
        lassign [where $name G] xg yg
        if {$yg < $yc} { set yg [expr {2 * $yc - $yg}] }
        set xs [expr {$x0 + $pitch}]
        rect via1 [expr {$xs - 0.13}] [expr {$yg - 0.11}] [expr {$xs + 0.13}] [expr {$yg + 0.11}]
        rect metal1 [expr {$xs - 0.18}] [expr {$yg - 0.11}] [expr {$xs + 0.18}] [expr {$yg + 0.11}]
        rect metal2 [expr {$xs - 0.15}] [expr {$yg - 0.135}] [expr {$xs + 0.15}] [expr {$yg + 0.35}]
        stack $xs [expr {$yg + 0.2}] 2 3
        lappend risers $gate $xs [expr {$yg + 0.2}] 3

        lassign [where $name B] xb yb
        rect metal1 [expr {$xb - 0.4}] -1.6 [expr {$xb + 0.4}] $yb
    }
}

# head that joins a string's unit number count to the next one
proc tap_head {count} { return [expr {$count % 2 ? "R2" : "R1"}] }

proc bounds {name} {
    select cell $name
    return [box values]
}

proc shift {name dx} {
    lassign [bounds $name] x1 y1
    move to [snap [expr {$x1 + $dx}]]um [snap $y1]um
}

proc clear {x} {
    global blocked
    foreach other $blocked {
        if {abs($x - $other) < 2.2} { return 0 }
    }
    return 1
}

# one band in a cell of its own, drawn with its axis at the centre group
proc draw_band {name} {
    global band device mos fine res cap turned risers blocked unit_r unit_c load string bank capacitor \
        resistor lanes shared lane_x lane_gap track span used placed
    array unset mos
    array unset fine
    array unset res
    array unset cap
    array unset turned
    set risers {}
    set blocked {}
    set spec $band($name)
    load $name -silent
    box 0 0 0 0

    lassign [place_mixed [dict get $spec row]] top_a bulk
    lassign [dict get $spec axis] first last
    set axis [expr {([lindex [bounds $first] 0] + [lindex [bounds $last] 2]) / 2}]
    set channel [expr {$top_a + 2}]
    set row_b [expr {$channel + 1.3 * [dict get $spec channel] + 3}]

    # upright units above the channel, centred on the axis afterwards
    set x 0
    set units {}
    set own_lanes {}
    lassign $unit_r rw rl
    lassign $unit_c cw cl
    set string_units {}
    foreach item [dict get $spec upright] {
        lassign [split $item :] kind item_name
        if {$item_name eq ""} { set item_name $kind; set kind load }
        switch $kind {
            load {
                lassign $load($item_name) generator w l first second
                lassign [unit $generator $item_name $x $row_b w $w l $l bar 0] x1 y1 x2 y2
                lappend units [list res $item_name $first $second]
                set x [expr {$x2 + 2.5}]
            }
            string {
                lassign $string($item_name) count first last taps
                set members {}
                foreach unit_name [list ${item_name}_dl {*}[fingers ${item_name}_r $count] ${item_name}_dr] {
                    lassign [unit rppd $unit_name $x $row_b w $rw l $rl bar 0] x1 y1 x2 y2
                    if {[string match *_d? $unit_name]} {
                        lappend units [list res $unit_name vss vss]
                    } else {
                        lappend members $unit_name
                    }
                    set x [expr {$x2 + 1}]
                }
                set x [expr {$x + 1.5}]
                lappend string_units [list $members $first $last $taps]
            }
            bank {
                lassign $bank($item_name) count top bottom
                foreach cap_name [list ${item_name}_cl {*}[fingers ${item_name}_c $count] ${item_name}_cr] {
                    lassign [place cap_cmim $cap_name $x $row_b w $cw l $cl lmax $cl wmax $cw] x1 y1 x2 y2
                    if {[string match {*_c[lr]} $cap_name]} {
                        lappend units [list cap $cap_name vss vss]
                    } else {
                        lappend units [list cap $cap_name $top $bottom]
                    }
                    set x [expr {$x2 + 2}]
                }
            }
            cap {
                lassign $capacitor($item_name) w l top bottom
                lassign [place cap_cmim $item_name $x $row_b w $w l $l lmax $l wmax $w] x1 y1 x2 y2
                lappend units [list cap $item_name $top $bottom]
                set x [expr {$x2 + 2}]
            }
            lane {
                lappend own_lanes $item_name [expr {$x + 2.5}]
                set x [expr {$x + $lane_gap}]
            }
        }
    }
    lassign [dict get $spec upright_axis] first last
    set centre [expr {([lindex [bounds $first] 0] + [lindex [bounds $last] 2]) / 2}]
    set dx [snap [expr {$axis - $centre}]]
    set top_b 0
    foreach entry $units { shift [lindex $entry 1] $dx }
    foreach entry $string_units { foreach member [lindex $entry 0] { shift $member $dx } }
    foreach entry $units {
        lassign $entry kind unit_name first second
        lassign [bounds $unit_name] x1 y1 x2 y2
        set top_b [expr {max($top_b, $y2)}]
        if {$kind eq "res"} { set res($unit_name) [list $x2 $first $second] } else { set cap($unit_name) [list $x1 $y1 $first $second] }
    }
    foreach entry $string_units {
        foreach member [lindex $entry 0] { set top_b [expr {max($top_b, [lindex [bounds $member] 3])}] }
    }

    # every metal5 and metal6 riser from above, which the long resistors must miss
    foreach unit_name [array names res] {
        lassign $res($unit_name) x2
        lappend blocked [expr {$x2 + 0.8}] [lindex [where $unit_name R2] 0]
    }
    foreach entry $string_units {
        lassign $entry members first last taps
        lappend blocked [lindex [where [lindex $members 0] R1] 0] [lindex [where [lindex $members end] R1] 0]
        foreach {after net} $taps { lappend blocked [lindex [where [lindex $members [expr {$after - 1}]] [tap_head $after]] 0] }
    }
    foreach cap_name [array names cap] {
        lassign $cap($cap_name) x1
        lappend blocked [expr {$x1 + 1.5}] [lindex [where $cap_name C1] 0]
    }

    # lanes: shared nets at the left edge, and the nets handed to the next band
    set exits {}
    foreach {net x} $own_lanes {
        set lanes($net) [expr {$x + $dx - $axis}]
        lappend exits $net [expr {$x + $dx}] up
    }
    foreach {net x_abs} [array get lanes] {
        if {$net in [dict get $spec tracks] && $net ni [dict keys $own_lanes]} {
            lappend exits $net [expr {$x_abs + $axis}] down
        }
    }
    foreach {net x direction} $exits { lappend blocked $x }

    # long resistors under the row, each slid outwards until both ends are clear
    set bottom -2
    foreach {resistor_name row side target} [dict get $spec long] {
        lassign $resistor($resistor_name) generator w l first second
        if {$side eq "right"} { lassign [list $second $first] first second }
        set y [expr {-6.2 - 3.55 * $row}]
        lassign [place $generator $resistor_name 0 $y w $w l $l bar 0] x1 y1 x2 y2
        set length [expr {$x2 - $x1}]
        lassign [bounds $target] tx1 ty1 tx2
        if {$side eq "left"} {
            set x [expr {$tx2 - $length}]
            set step -0.5
        } else {
            set x $tx1
            set step 0.5
        }
        select cell $resistor_name
        move to [snap $x]um [snap $y]um
        while {![clear [lindex [where $resistor_name R1] 0]] || ![clear [lindex [where $resistor_name R2] 0]]} {
            set x [expr {$x + $step}]
            select cell $resistor_name
            move to [snap $x]um [snap $y]um
        }
        lappend blocked [lindex [where $resistor_name R1] 0] [lindex [where $resistor_name R2] 0]
        set turned($resistor_name) [list $first $second]
        set bottom [expr {min($bottom, $y1)}]
    }
    set y_top [expr {$top_b + 1}]
    set y_bottom [expr {$bottom - 1}]

    select top cell
    wire_transistors
    wire_fine
    wire_bulk $bulk
    wire_upright
    wire_turned
    wire_capacitors

    # strings snake between their heads on metal2, over the guard rings; their two ends and taps drop straight
    foreach entry $string_units {
        lassign $entry members first last taps
        set count [llength $members]
        for {set index 0} {$index < $count - 1} {incr index} {
            set head [tap_head [expr {$index + 1}]]
            lassign [where [lindex $members $index] $head] xa ya
            lassign [where [lindex $members [expr {$index + 1}]] $head] xb yb
            rect metal2 $xa [expr {$ya - 0.3}] $xb [expr {$ya + 0.3}]
        }
        foreach unit_name [list [lindex $members 0] [lindex $members end]] net [list $first $last] {
            lassign [where $unit_name R1] xr yr
            lift $xr $yr
            lappend risers $net $xr $yr 5
        }
        foreach {after net} $taps {
            lassign [where [lindex $members [expr {$after - 1}]] [tap_head $after]] xr yr
            lift $xr $yr
            lappend risers $net $xr $yr 5
        }
    }

    set flip [dict get $spec flip]
    foreach {net x direction} $exits {
        lappend risers $net $x [expr {($direction eq "up") != $flip ? $y_top : $y_bottom}] 5
    }
    set nets {}
    foreach {net x y level} $risers { if {$net ni $nets} { lappend nets $net } }
    set index 0
    foreach net $shared {
        if {$net in $nets} {
            lappend risers $net [expr {$lane_x - 1.6 * $index + $axis}] $y_top 5
            lappend risers $net [expr {$lane_x - 1.6 * $index + $axis}] $y_bottom 5
            lappend used($net) $name
        }
        incr index
    }
    set all $risers
    foreach {net side} [dict get $spec low] {
        set risers {}
        set low_top 0
        foreach {riser_net x y level} $all { if {$riser_net eq $net} { lappend risers $net $x $y $level } }
        foreach device_name [concat [array names mos] [array names fine]] {
            set entry [expr {[info exists mos($device_name)] ? $mos($device_name) : $fine($device_name)}]
            if {$net in [lrange $entry 4 6]} {
                set low_top [expr {max($low_top, [lindex [bounds $device_name] 3])}]
            }
        }
        set y [dict get [list above [expr {$low_top + 0.9}] above2 [expr {$low_top + 2.2}] below -0.6 below2 -1.9] $side]
        wire_channel [list $net] [expr {$y - 2.3}]
        set placed($name,$net) [list $track($net) [expr {[lindex [lsort -real $span($net)] 0] - $axis}]]
    }
    set low [dict keys [dict get $spec low]]
    set risers {}
    foreach {net x y level} $all { if {$net ni $low} { lappend risers $net $x $y $level } }
    set order {}
    foreach net [concat [dict get $spec tracks] $nets] {
        if {$net in $nets && $net ni $order && $net ni $low} { lappend order $net }
    }
    puts "BAND $name [llength $order] of [dict get $spec channel] tracks"
    if {[llength $order] > [dict get $spec channel]} { error "$name: [llength $order] nets for [dict get $spec channel] tracks" }
    wire_channel $order $channel

    foreach net $order {
        set placed($name,$net) [list $track($net) [expr {[lindex [lsort -real $span($net)] 0] - $axis}]]
    }
    select top cell
    return [list $axis $y_bottom $y_top [lindex [box values] 0]]
}

# the ringless switch shares the well of its neighbour
proc join_wells {} {
    global ringless
    lassign [bounds [lindex $ringless 0]] ax1 ay1 ax2 ay2
    lassign [bounds [lindex $ringless 1]] bx1 by1 bx2 by2
    rect nwell [expr {$ax1 - 0.4}] [expr {min($ay1, $by1)}] [expr {$bx1 + 1}] [expr {max($ay2, $by2)}]
}

# the first band is turned upside down, so that its long resistors face the next band
# and the lanes handed to it stay short
set y 0
foreach name $bands {
    lassign [draw_band $name] axis y_bottom y_top x_left
    if {$name eq "xo_comp_replica"} { join_wells }
    set frame($name) [list $axis $y $y_bottom $y_top $x_left [dict get $band($name) flip]]
    set edge($name) [list $y [expr {$y - $y_bottom + $y_top}]]
    set y [expr {$y - $y_bottom + $y_top + 3}]
}

proc absolute {name local} {
    global frame
    lassign $frame($name) axis y y_bottom y_top x_left flip
    return [expr {$flip ? $y + $y_top - $local : $y + $local - $y_bottom}]
}

load xo_comp -silent
foreach name $bands {
    lassign $frame($name) axis y y_bottom y_top x_left flip
    box 0 0 0 0
    getcell $name child 0 0
    if {$flip} { upsidedown }
    move to [snap [expr {$x_left - $axis}]]um [snap $y]um
}

# lanes between the bands
set index 0
foreach net $shared {
    if {[info exists used($net)] && [llength $used($net)] > 1} {
        set x [expr {$lane_x - 1.6 * $index}]
        set low [lindex $edge([lindex $used($net) 0]) 1]
        set high [lindex $edge([lindex $used($net) end]) 0]
        rect metal5 [expr {$x - 0.25}] [expr {$low - 1}] [expr {$x + 0.25}] [expr {$high + 1}]
    }
    incr index
}
foreach {net x} [array get lanes] {
    set low [lindex $edge([lindex $bands 0]) 1]
    set high [lindex $edge([lindex $bands 1]) 0]
    rect metal5 [expr {$x - 0.25}] [expr {$low - 1}] [expr {$x + 0.25}] [expr {$high + 1}]
}

# ports, in the order of the subcircuit
set number 0
foreach net {vdd vss en ib vtia q qd qdb} {
    foreach name $bands {
        if {[info exists placed($name,$net)]} break
    }
    lassign $placed($name,$net) yt x
    set yt [absolute $name $yt]
    rect metal4 [expr {$x - 0.25}] [expr {$yt - 0.25}] [expr {$x + 0.25}] [expr {$yt + 0.25}]
    box [snap [expr {$x - 0.1}]]um [snap [expr {$yt - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$yt + 0.1}]]um
    label $net c metal4
    port make [incr number]
}

gds write xo_comp.gds
quit -noprompt
