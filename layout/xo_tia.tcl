load xo_tia -silent
box 0 0 0 0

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

proc place {generator name x y args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    if {$generator in {rppd rhigh} && [dict get $args l] > 10} { rotate 90 }
    move to [snap $x]um [snap $y]um
    return [box values]
}

proc where {label} {
    findlabel $label
    lassign [box values] x y
    return [list $x $y]
}

# devices: name, generator, total width, length, fingers, drain, gate, source
set nmos {
    offb 0.5 0.13 1 ib enb vss
    invn 0.5 0.13 1 enb en vss
    mb 8 2 1 ib ib vss
    leg 8 2 1 pb ib vss
    sink 40 2 5 xsns ib vss
    sls 4 2 1 gn ib vss
    lego 4 2 1 pbo ib vss
    offgn 0.5 0.13 1 gn enb vss
    rep 8 0.3 2 vb vb vr
    m1 80 0.3 20 a vb xsns
    rd 24 0.13 6 vr vr vd
    offvb 0.5 0.13 1 vb enb vss
    mn 40 0.13 10 vtia gn vss
    offv 0.5 0.13 1 vtia enb vss
}
set pmos {
    invp 1 0.13 1 enb en vdd
    offp 0.5 0.13 1 pb en vdd
    pb 20 0.3 5 pb pb vdd
    srcb 12 0.3 3 vb pb vdd
    load 120 0.3 30 a pb vdd
    pbo 3 0.13 1 pbo pbo vdd
    offpo 0.5 0.13 1 pbo en vdd
    offgp 0.5 0.13 1 gp en vdd
    mp 24 0.13 12 vtia gp vdd
}

# resistors: name, generator, width, length, ends; capacitors: name, width, length, top, bottom
set long {
    ro rppd 0.5 200 vtia a
    rp rhigh 0.5 150 gp pbo
    rls rppd 0.5 134 a gn
    rb rppd 0.5 12 vd vss
}
set matched {
    rfd rppd 2 7.5 vss vss
    rf rppd 2 7.5 vtia fb
}
set capacitors {
    cf 13 13 fb vtia
    cfd 13 13 vss vss
    cls 18 18 a gn
    cp 18 18 a gp
    cb 40 40 vb vss
}

# transistor row
set x 0
set top_a 0
set bulk {}
foreach {type list} [list sg13_lv_nmos $nmos sg13_lv_pmos $pmos] {
    set start [expr {$x - 2.5}]
    foreach {name w l nf drain gate source} $list {
        lassign [place $type $name $x 0 w [expr {$w / $nf}] l $l nf $nf guard 1 \
            conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 100] x1 y1 x2 y2
        set mos($name) [list $x1 $x2 $w $nf $drain $gate $source]
        set top_a [expr {max($top_a, $y2)}]
        set x [expr {$x2 + 3}]
    }
    lappend bulk $type $start [expr {$x - 3}]
}

# long resistors lie under the transistor row, their ends staggered
set rhigh {}
set x 40
set y -6.2
foreach {name generator w l first second} $long {
    lassign [place $generator $name $x $y w $w l $l bar 0] x1 y1 x2 y2
    set turned($name) [list $first $second]
    if {$generator eq "rhigh"} { lappend rhigh $x1 $y1 $x2 $y2 }
    set x [expr {$x + 5}]
    set y [expr {2 * $y1 - $y2 - 1}]
}

# matched units and capacitors, above the routing channel
set channel [expr {$top_a + 2}]
set row_b [expr {$channel + 24}]
set x 0
foreach {name generator w l first second} $matched {
    lassign [place $generator $name $x $row_b w $w l $l bar 0] x1 y1 x2 y2
    set res($name) [list $x2 $first $second]
    set x [expr {$x2 + 2.5}]
}
foreach {name w l first second} $capacitors {
    lassign [place cap_cmim $name $x $row_b w $w l $l lmax $l wmax $w] x1 y1 x2 y2
    set cap($name) [list $x1 $y1 $first $second]
    set x [expr {$x2 + 2}]
}

select top cell
flatten xo_tia_flat
load xo_tia_flat
cellname delete xo_tia
cellname rename xo_tia_flat xo_tia
load xo_tia
select top cell

# transistor wiring: drains on a metal2 bar leaving to the left, sources to the right
set risers {}
foreach name [array names mos] {
    lassign $mos($name) x1 x2 w nf drain gate source
    set half [expr {$w / $nf / 2 - 0.07}]
    if {$nf == 1} {
        lassign [where $name.D] x0 yc
        set pitch [expr {[lindex [where $name.S] 0] - $x0}]
        set ydrain $yc
        set ysource $yc
    } else {
        lassign [where $name.D0] x0 yc
        set pitch [expr {[lindex [where $name.S1] 0] - $x0}]
        set ydrain [expr {$yc + $half - 0.35}]
        set ysource [expr {$yc - $half + 0.25}]
    }
    for {set column 0} {$column <= $nf} {incr column} {
        set xc [expr {$x0 + $column * $pitch}]
        set yv [expr {$column % 2 ? $ysource : $ydrain}]
        rect via1 [expr {$xc - 0.13}] [expr {$yv - 0.11}] [expr {$xc + 0.13}] [expr {$yv + 0.11}]
        if {$column % 2} { set last_source $xc } else { set last_drain $xc }
    }
    rect metal2 [expr {$x1 - 1.2}] [expr {$ydrain - 0.11}] [expr {$last_drain + 0.15}] [expr {$ydrain + 0.11}]
    rect metal2 [expr {$x0 + $pitch - 0.15}] [expr {$ysource - 0.11}] [expr {$x2 + 1.2}] [expr {$ysource + 0.11}]
    stack [expr {$x1 - 0.9}] $ydrain 2 3
    stack [expr {$x2 + 0.9}] $ysource 2 3
    lappend risers $drain [expr {$x1 - 0.9}] $ydrain 3 $source [expr {$x2 + 0.9}] $ysource 3

    lassign [where $name.G] xg yg
    set side [expr {$yg > $yc ? 1 : -1}]
    rect metal2 [expr {$xg - 0.19}] [expr {$yg - 0.05 * $side}] [expr {$xg + 0.19}] [expr {$yg + 0.42 * $side}]
    if {$nf == 1} {
        set other [expr {2 * $yc - $yg}]
        rect metal2 [expr {$xg - 0.19}] [expr {$other + 0.1 * $side}] [expr {$xg + 0.19}] [expr {$other - 0.4 * $side}]
    }
    set yg [expr {$yg + 0.2 * $side}]
    stack $xg $yg 2 3
    lappend risers $gate $xg $yg 3
}

# bulk rails under the row, tied up at the outer ends
foreach {type start end} $bulk {
    set net [expr {$type eq "sg13_lv_nmos" ? "vss" : "vdd"}]
    rect metal1 $start -2 $end -1.2
    foreach name [array names mos] {
        lassign $mos($name) x1 x2
        if {$x1 < $start || $x2 > $end} continue
        lassign [where $name.B] xb yb
        rect metal1 [expr {$xb - 0.4}] -1.6 [expr {$xb + 0.4}] $yb
    }
    set xr [expr {$net eq "vss" ? $start + 0.5 : $end - 0.5}]
    stack $xr -1.6 1 3
    lappend risers $net $xr -1.6 3
}

# resistor ends: the lower end drops straight, the upper one beside the body
foreach name [array names res] {
    lassign $res($name) x2 first second
    lassign [where $name.R1] xr yr
    stack $xr $yr 1 5
    rect metal5 [expr {$xr - 0.25}] [expr {$yr - 0.25}] [expr {$x2 + 1.05}] [expr {$yr + 0.25}]
    lappend risers $first [expr {$x2 + 0.8}] $yr 5
    lassign [where $name.R2] xr yr
    stack $xr $yr 1 5
    lappend risers $second $xr $yr 5
}
foreach name [array names turned] {
    foreach end {R1 R2} net $turned($name) {
        lassign [where $name.$end] xr yr
        stack $xr $yr 1 5
        lappend risers $net $xr $yr 5
    }
}

# capacitor plates: the top one through TopMetal1, the bottom one on metal5
foreach name [array names cap] {
    lassign $cap($name) x1 y1 top bottom
    lassign [where $name.C1] xc yc
    lappend risers $top $xc $yc 6
    lappend risers $bottom [expr {$x1 + 1.5}] [expr {$y1 + 1.5}] 5
}

# channel: one metal4 track for each net
set nets {vdd vss en enb ib pb vb vr vd a xsns fb vtia gn pbo gp}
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

# ports, in the order of the subcircuit
set number 0
foreach net {vdd vss en ib xsns fb vtia} {
    set x [lindex [lsort -real $span($net)] 0]
    box [snap $x]um [snap [expr {$track($net) - 0.2}]]um [snap [expr {$x + 0.2}]]um [snap [expr {$track($net) + 0.2}]]um
    label $net c metal4
    port make [incr number]
}

gds write xo_tia.gds

# magic writes no nSD over an rhigh body, and LVS then reads it as rppd
exec python3 -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
coords = [round(float(value) / layout.dbu) for value in sys.argv[2:]]
for index in range(0, len(coords), 4):
    area = db.Region(db.Box(*coords[index:index + 4]))
    top.shapes(layout.layer(7, 0)).insert((bodies & area).sized(180))
layout.write(sys.argv[1])
} xo_tia.gds {*}$rhigh
quit -noprompt
