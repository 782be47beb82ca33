.subckt xo_tia vdd vss en ib xsns fb vtia
* ports: vdd vss supply, en ib in, xsns in, fb feedback end (joined to xsns above), vtia out
xamp vdd vss en ib xsns vtia xo_tia_amp
xfb fb vtia vss xo_tia_fb
.ends xo_tia

* the feedback network is a cell of its own so that the loop bench can open the loop
.subckt xo_tia_fb xsns vtia vss
* 1 kohm at tt
xrf vtia xsns vss rppd w=2u l=7.5u b=0
* 1 pF: the smallest that holds 55 degrees at ff_cold
xcf xsns vtia cap_cmim w=26u l=26u
.ends xo_tia_fb

.subckt xo_tia_amp vdd vss en ib xsns vtia

* enable
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* bias
* the 10 uA reference drops 0.2 V on rcas, and ib is the cascode gate.
xrcas ib nb vss rppd w=0.5u l=40u b=0
* reference diode, 4u fingers shared with the sink
xmb nb nb vss vss sg13_lv_nmos w=8u l=0.5u ng=2
* 5 uA into the pmos diode
xmbp pg nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xmpb pg pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xoffb nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffp pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* gain stage
* long input for a low vgs, which sets both dc levels
xm1 x xsns vss vss sg13_lv_nmos w=60u l=0.5u ng=6
* cascode
xm2 a ib x vss sg13_lv_nmos w=20u l=0.3u ng=2
* 20 uA load, long for output resistance
xmp1 a pg vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* ra sets the gain near 16 and pulls node a up at the positive peak without a saturation limit.
xra a rtop vss rppd w=0.5u l=17u b=0
xsra rtop enb vdd vdd sg13_lv_pmos w=2u l=0.13u
xoffa a enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* follower
* l=0.2u trades gate load on node a against headroom at ss_cold
xm4 vdd a vtia vss sg13_lv_nmos w=48u l=0.2u ng=6
* 180 uA sink, weak inversion so it holds at the negative peak
xm5 vtia nb vss vss sg13_lv_nmos w=144u l=0.5u ng=36
xoffo vtia enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* wiring
xcwa a vss cparasitic c=5f
xcwx xsns vss cparasitic c=10f
xcwo vtia vss cparasitic c=10f
.ends xo_tia_amp
