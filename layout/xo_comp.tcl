load xo_comp -silent
box 0 0 0 0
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
    repf 8 10 8 vrep nf2 vss
    sqdn 4 0.13 8 qd gd vd
    sqdf 8 10 8 vd nf2 vss
    sqdbn 4 0.13 8 qdb gdb vdb
    sqdbf 8 10 8 vdb nf2 vss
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

# fingers narrower than this are drawn as single-finger devices in parallel,
# because the drain and source bars of one device need the height
set narrow 2

# resistors: name, generator, width, length, ends; capacitors: name, width, length, top, bottom
set long {
    rlev rppd 0.5 39 ib nd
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
set unit_r {2 7.5}
set unit_c {13 13}
set strings {
    lead1 8 s1p s1n
    lead2 8 s2p s2n
    deg3 12 s3p s3n
}
set banks {
    lead1 8 s1p s1n
    lead2 8 s2p s2n
}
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
}

# transistor row
proc spread {list} {
    global narrow
    set out {}
    foreach {name w l nf drain gate source} $list {
        if {$nf > 1 && $w / $nf < $narrow} {
            for {set finger 1} {$finger <= $nf} {incr finger} {
                lappend out ${name}_$finger [expr {double($w) / $nf}] $l 1 $drain $gate $source
            }
        } else {
            lappend out $name $w $l $nf $drain $gate $source
        }
    }
    return $out
}
set x 0
set top_a 0
set bulk {}
foreach {type list} [list sg13_lv_nmos [spread $nmos] sg13_lv_pmos [spread $pmos]] {
    set start [expr {$x - 2.5}]
    lassign [place_row $type $list $x] x top
    set top_a [expr {max($top_a, $top)}]
    lappend bulk $type $start [expr {$x - 3}]
}
set channel [expr {$top_a + 2}]
set row_b [expr {$channel + 52}]

# upright units above the channel: strings, loads, capacitor banks
set x 0
set blocked {}
lassign $unit_r rw rl
lassign $unit_c cw cl
foreach {string count first last} $strings {
    lassign [unit rppd ${string}_dl $x $row_b w $rw l $rl bar 0] x1 y1 x2 y2
    set res(${string}_dl) [list $x2 vss vss]
    set x [expr {$x2 + 1}]
    set units {}
    for {set index 1} {$index <= $count} {incr index} {
        lassign [unit rppd ${string}_r$index $x $row_b w $rw l $rl bar 0] x1 y1 x2 y2
        lappend units ${string}_r$index
        set x [expr {$x2 + 1}]
    }
    lassign [unit rppd ${string}_dr $x $row_b w $rw l $rl bar 0] x1 y1 x2 y2
    set res(${string}_dr) [list $x2 vss vss]
    set x [expr {$x2 + 2.5}]
    set string_units($string) [list $units $first $last]
}
foreach {name generator w l first second} $loads {
    lassign [unit $generator $name $x $row_b w $w l $l bar 0] x1 y1 x2 y2
    set res($name) [list $x2 $first $second]
    set x [expr {$x2 + 2.5}]
}
foreach {bank count top bottom} $banks {
    set names [list ${bank}_cl]
    for {set index 1} {$index <= $count} {incr index} { lappend names ${bank}_c$index }
    lappend names ${bank}_cr
    foreach name $names {
        lassign [place cap_cmim $name $x $row_b w $cw l $cl lmax $cl wmax $cw] x1 y1 x2 y2
        set cap($name) [list $x1 $y1 $top $bottom]
        if {[string match {*_c[lr]} $name]} { set cap($name) [list $x1 $y1 vss vss] }
        set x [expr {$x2 + 2}]
    }
}
foreach {name w l first second} $capacitors {
    lassign [place cap_cmim $name $x $row_b w $w l $l lmax $l wmax $w] x1 y1 x2 y2
    set cap($name) [list $x1 $y1 $first $second]
    set x [expr {$x2 + 2}]
}

# every metal5 and metal6 riser from above, which the long resistors must miss
foreach name [array names res] {
    lassign $res($name) x2
    lappend blocked [expr {$x2 + 0.8}] [lindex [where $name R2] 0]
}
foreach string [array names string_units] {
    lassign $string_units($string) units
    lappend blocked [lindex [where [lindex $units 0] R1] 0] [lindex [where [lindex $units end] R1] 0]
}
foreach name [array names cap] {
    lassign $cap($name) x1
    lappend blocked [expr {$x1 + 1.5}] [lindex [where $name C1] 0]
}
proc clear {x} {
    global blocked
    foreach other $blocked {
        if {abs($x - $other) < 2.2} { return 0 }
    }
    return 1
}

# long resistors under the transistor row, each slid right until both ends are clear
set x 20
set y -6.2
foreach {name generator w l first second} $long {
    lassign [place $generator $name $x $y w $w l $l bar 0] x1 y1 x2 y2
    while {![clear [lindex [where $name R1] 0]] || ![clear [lindex [where $name R2] 0]]} {
        set x [expr {$x + 0.5}]
        select cell $name
        move to [snap $x]um [snap $y]um
    }
    lappend blocked [lindex [where $name R1] 0] [lindex [where $name R2] 0]
    set turned($name) [list $first $second]
    set x [expr {$x + 5}]
    set y [expr {2 * $y1 - $y2 - 1}]
}

select top cell
set risers {}
wire_transistors
wire_bulk $bulk
wire_upright
wire_turned
wire_capacitors

# strings snake between their heads on metal2, over the guard rings, their two ends drop straight
foreach string [array names string_units] {
    lassign $string_units($string) units first last
    set count [llength $units]
    for {set index 0} {$index < $count - 1} {incr index} {
        set head [expr {$index % 2 ? "R1" : "R2"}]
        lassign [where [lindex $units $index] $head] xa ya
        lassign [where [lindex $units [expr {$index + 1}]] $head] xb yb
        rect metal2 $xa [expr {$ya - 0.3}] $xb [expr {$ya + 0.3}]
    }
    foreach name [list [lindex $units 0] [lindex $units end]] net [list $first $last] {
        lassign [where $name R1] xr yr
        lift $xr $yr
        lappend risers $net $xr $yr 5
    }
}

wire_channel {vdd vss en enb ib nd inp inn s1p s1n d1n d1p s2p s2n d2p d2n s3p s3n d3n d3p
    nf2 nf3 trip vrep gd vd gdb vdb qd qdb qa vqa q vq vtia} $channel
label_ports {vdd vss en ib vtia q qd qdb}

gds write xo_comp.gds
quit -noprompt
