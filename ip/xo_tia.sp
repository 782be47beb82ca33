.subckt xo_tia vdd vss en ib xsns fb vtia
* ports: vdd vss supply, en ib in, xsns in, fb feedback end (joined to xsns above), vtia out
xamp vdd vss en ib xsns vtia xo_tia_amp
xfb fb vtia vss xo_tia_fb
.ends xo_tia

* rf and cf are one unit each, the units that the comparator's lead is drawn from
.subckt xo_tia_fb xsns vtia vss
* ports: xsns vtia inout, vss substrate
xrf vtia xsns vss rppd w=2u l=7.5u b=0
xcf xsns vtia cap_cmim w=13u l=13u
.ends xo_tia_fb

.subckt xo_tia_amp vdd vss en ib xsns vtia
* ports: vdd vss supply, en ib in, xsns in, vtia out

* enable
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* bias
xmb ib ib vss vss sg13_lv_nmos w=8u l=2u
xleg pb ib vss vss sg13_lv_nmos w=8u l=2u
xpb pb pb vdd vdd sg13_lv_pmos w=20u l=0.3u ng=5
xoffb ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffp pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* input gate bias
* the input device's copy stands on a copy of the sink and a small drop, so xsns
* follows the sink gate over temperature and the input keeps its drain margin.
xsrcb vb pb vdd vdd sg13_lv_pmos w=12u l=0.3u ng=3
xrep vb vb vr vss sg13_lv_nmos w=8u l=0.3u ng=2
xrd vr vr vd vss sg13_lv_nmos w=24u l=0.13u ng=6
xrb vd vss vss rppd w=0.5u l=12u
xcb vb vss cap_cmim w=40u l=40u
xoffvb vb enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* common-gate input
* xsink draws most of the input device's current straight from xsns, so rf
* carries little dc and vtia rests within 15 mV of xsns.
xm1 a vb xsns vss sg13_lv_nmos w=80u l=0.3u ng=20
xload a pb vdd vdd sg13_lv_pmos w=120u l=0.3u ng=30
xro vtia a vss rppd w=0.5u l=200u
xsink xsns ib vss vss sg13_lv_nmos w=40u l=2u ng=5

* sink gate, one bypassed drop below a
xrls a gn vss rppd w=0.5u l=134u
xcls a gn cap_cmim w=18u l=18u
xsls gn ib vss vss sg13_lv_nmos w=4u l=2u
xoffgn gn enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* push gate, ac-coupled, its rest current copied from pbo
xlego pbo ib vss vss sg13_lv_nmos w=4u l=2u
xpbo pbo pbo vdd vdd sg13_lv_pmos w=3u l=0.13u
xcp a gp cap_cmim w=18u l=18u
xrp gp pbo vss rhigh w=0.5u l=150u
xoffpo pbo en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffgp gp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* class ab output
xmn vtia gn vss vss sg13_lv_nmos w=40u l=0.13u ng=10
xmp vtia gp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
xoffv vtia enb vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends xo_tia_amp
