load xo_tia -silent
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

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
    lassign [place_row $type $list $x] x top
    set top_a [expr {max($top_a, $top)}]
    lappend bulk $type $start [expr {$x - 3}]
}

# long resistors lie under the transistor row, their ends staggered
set x 40
set y -6.2
foreach {name generator w l first second} $long {
    lassign [place $generator $name $x $y w $w l $l bar 0] x1 y1 x2 y2
    set turned($name) [list $first $second]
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
set risers {}
wire_transistors
wire_bulk $bulk
wire_upright
wire_turned
wire_capacitors
wire_channel {vdd vss en enb ib pb vb vr vd a xsns fb vtia gn pbo gp} $channel
label_ports {vdd vss en ib xsns fb vtia}

gds write xo_tia.gds
quit -noprompt
