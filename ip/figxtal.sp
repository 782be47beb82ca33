.subckt figxtal vdd vss ibias en xdrv xsns clk
* ports: vdd vss supply, ibias en in, xdrv out, xsns in, clk out
xcore vdd vss ibias en xdrv xsns clk xsns vtia vtia qd qdb qd qdb fold fold neut neut figxtal_core
.ends figxtal

* the loop points stay apart here so that a bench can open the loop at any of
* them; figxtal joins each pair (fb to xsns, vcmp to vtia, qdi/qdbi to qd/qdb, and
* the driver's fold to sink_gate and neut_fold to neut_gate)
.subckt figxtal_core vdd vss ibias en xdrv xsns clk fb vtia vcmp qd qdb qdi qdbi fold sink_gate neut_fold neut_gate
* ports: vdd vss supply, ibias en in, xdrv out, xsns in, clk out, fb vtia vcmp qd qdb qdi qdbi fold sink_gate neut_fold neut_gate loop points
xbias vdd vss ibias en ib_tia ib_drv ib_comp xo_bias
xtia vdd vss en ib_tia xsns fb vtia xo_tia
xcomp vdd vss en ib_comp vcmp q qd qdb xo_comp
xdrv vdd vss en ib_drv qdi qdbi xdrv xsns fold sink_gate neut_fold neut_gate xo_drv
xbuf vdd vss q clk xo_buf

* pad and route loads
xcpd xdrv vss cparasitic c=150f
xcps xsns vss cparasitic c=150f
xcwt vtia vss cparasitic c=10f
xcwq qd vss cparasitic c=5f
xcwb qdb vss cparasitic c=5f
.ends figxtal_core

