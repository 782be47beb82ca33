.subckt xo_comp vdd vss en ib vtia q qd qdb
* ports: vdd vss supply, en ib in, vtia in, q qd qdb out

* enable
xenb_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenb_p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* bias diode and input level
* the pair gates sit 0.2 V above the diode, which is the tail headroom
xdio nd nd vss vss sg13_lv_nmos w=4u l=1u ng=4
xrlev ib nd vss rppd w=0.5u l=39u b=0
xdio_off nd enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* input coupling, 1 pF and 1 Mohm
xcin vtia inp cap_cmim w=26u l=26u
xrinp inp ib vss rhigh w=0.5u l=310u b=0
xrinn inn ib vss rhigh w=0.5u l=310u b=0
xcref inn vss cap_cmim w=26u l=26u

* first stage with half the lead
* the degeneration is built of the tia's rf and cf units (8 r in series, 8 c
* in parallel), so its zero keeps a fixed ratio to rf cf and tracks the tia lag.
xtail1p s1p nd vss vss sg13_lv_nmos w=8u l=1u ng=8
xtail1n s1n nd vss vss sg13_lv_nmos w=8u l=1u ng=8
xm1p d1n inp s1p vss sg13_lv_nmos w=8u l=0.5u
xm1n d1p inn s1n vss sg13_lv_nmos w=8u l=0.5u
xrl1n vdd d1n vss rppd w=0.5u l=29u b=0
xrl1p vdd d1p vss rppd w=0.5u l=29u b=0
xlead1_r1 s1p lead1_1 vss rppd w=2u l=7.5u b=0
xlead1_r2 lead1_1 lead1_2 vss rppd w=2u l=7.5u b=0
xlead1_r3 lead1_2 lead1_3 vss rppd w=2u l=7.5u b=0
xlead1_r4 lead1_3 lead1_4 vss rppd w=2u l=7.5u b=0
xlead1_r5 lead1_4 lead1_5 vss rppd w=2u l=7.5u b=0
xlead1_r6 lead1_5 lead1_6 vss rppd w=2u l=7.5u b=0
xlead1_r7 lead1_6 lead1_7 vss rppd w=2u l=7.5u b=0
xlead1_r8 lead1_7 s1n vss rppd w=2u l=7.5u b=0
xlead1_c1 s1p s1n cap_cmim w=13u l=13u
xlead1_c2 s1p s1n cap_cmim w=13u l=13u
xlead1_c3 s1p s1n cap_cmim w=13u l=13u
xlead1_c4 s1p s1n cap_cmim w=13u l=13u
xlead1_c5 s1p s1n cap_cmim w=13u l=13u
xlead1_c6 s1p s1n cap_cmim w=13u l=13u
xlead1_c7 s1p s1n cap_cmim w=13u l=13u
xlead1_c8 s1p s1n cap_cmim w=13u l=13u

* second stage with the other half of the lead, the same units
xtail2p s2p nd vss vss sg13_lv_nmos w=6u l=1u ng=6
xtail2n s2n nd vss vss sg13_lv_nmos w=6u l=1u ng=6
xm2p d2p d1n s2p vss sg13_lv_nmos w=8u l=0.13u ng=2
xm2n d2n d1p s2n vss sg13_lv_nmos w=8u l=0.13u ng=2
xlead2_r1 s2p lead2_1 vss rppd w=2u l=7.5u b=0
xlead2_r2 lead2_1 lead2_2 vss rppd w=2u l=7.5u b=0
xlead2_r3 lead2_2 lead2_3 vss rppd w=2u l=7.5u b=0
xlead2_r4 lead2_3 lead2_4 vss rppd w=2u l=7.5u b=0
xlead2_r5 lead2_4 lead2_5 vss rppd w=2u l=7.5u b=0
xlead2_r6 lead2_5 lead2_6 vss rppd w=2u l=7.5u b=0
xlead2_r7 lead2_6 lead2_7 vss rppd w=2u l=7.5u b=0
xlead2_r8 lead2_7 s2n vss rppd w=2u l=7.5u b=0
xlead2_c1 s2p s2n cap_cmim w=13u l=13u
xlead2_c2 s2p s2n cap_cmim w=13u l=13u
xlead2_c3 s2p s2n cap_cmim w=13u l=13u
xlead2_c4 s2p s2n cap_cmim w=13u l=13u
xlead2_c5 s2p s2n cap_cmim w=13u l=13u
xlead2_c6 s2p s2n cap_cmim w=13u l=13u
xlead2_c7 s2p s2n cap_cmim w=13u l=13u
xlead2_c8 s2p s2n cap_cmim w=13u l=13u
xrl2p vdd d2p vss rppd w=0.5u l=29u b=0
xrl2n vdd d2n vss rppd w=0.5u l=29u b=0

* third stage
xtail3 s3 nd vss vss sg13_lv_nmos w=12u l=1u ng=12
xm3p d3n d2p s3 vss sg13_lv_nmos w=8u l=0.13u ng=2
xm3n d3p d2n s3 vss sg13_lv_nmos w=8u l=0.13u ng=2
xrl3p vdd d3p vss rppd w=0.5u l=29u b=0
xrl3n vdd d3n vss rppd w=0.5u l=29u b=0

* footer bias
* the second inverters and the clock path take their footer bias through
* filters of their own. on nd itself the kick of their footer drains moves
* every tail and footer and closes a common-mode loop through both chains.
xrnf2 nd nf2 vss rhigh w=0.5u l=75u b=0
xrnf3 nd nf3 vss rhigh w=0.5u l=75u b=0

* trip replicas, one for each cell kind
xrep1_n trip1 trip1 vrep1 vss sg13_lv_nmos w=1u l=0.13u ng=2
xrep1_p trip1 trip1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xrep1_f vrep1 nd vss vss sg13_lv_nmos w=2u l=2u ng=2
xrep1_off trip1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcrep1 trip1 vss cap_cmim w=20u l=20u
xrep_n trip trip vrep vss sg13_lv_nmos w=4u l=0.13u ng=8
xrep_p trip trip vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
xrep_f vrep nf2 vss vss sg13_lv_nmos w=8u l=10u ng=8
xrep_off trip en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcrep trip vss cap_cmim w=20u l=20u

* rest level for the second inverters
* xrl2 bounds their gain into a divider of its own. returned to trip, it
* closed a loop through the g2 bias.
xrmid_t vdd mid vss rhigh w=0.5u l=150u b=0
xrmid_b mid mid_en vss rhigh w=0.5u l=150u b=0
xmid_sw mid_en en vss vss sg13_lv_nmos w=0.5u l=0.13u
xcmid mid vss cap_cmim w=20u l=20u

* squaring chains
xsqd vdd vss nd nf2 trip1 trip mid d3n qd pre xo_comp_chain
xsqdb vdd vss nd nf2 trip1 trip mid d3p qdb preb xo_comp_chain
xqd_off qd enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xqdb_off qdb enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* clock path from the qdb chain, in phase with qd
xqa_n qa preb vqa vss sg13_lv_nmos w=0.5u l=0.13u
xqa_p qa preb vdd vdd sg13_lv_pmos w=1u l=0.13u
xqa_f vqa nf3 vss vss sg13_lv_nmos w=1u l=10u
xcqa vqa vss cap_cmim w=10u l=10u
xq_n q qa vq vss sg13_lv_nmos w=1u l=0.13u ng=2
xq_p q qa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xq_f vq nf3 vss vss sg13_lv_nmos w=2u l=10u ng=2
xcq vq vss cap_cmim w=10u l=10u
xq_off q en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* wiring estimate
xcw1 d1n vss cparasitic c=2f
xcw2 d1p vss cparasitic c=2f
xcw3 d2n vss cparasitic c=2f
xcw4 d2p vss cparasitic c=2f
xcw5 d3n vss cparasitic c=2f
xcw6 d3p vss cparasitic c=2f
xcw7 qd vss cparasitic c=3f
xcw8 qdb vss cparasitic c=3f
.ends xo_comp

.subckt xo_comp_chain vdd vss nd nf2 trip1 trip mid in out n2
* ports: vdd vss supply, nd nf2 trip1 trip mid in, in in, out n2 out

* the inverters are ac-coupled onto replicas of their cells and close no dc
* loop of their own. a footer with its bypass capacitor integrates, and a
* self-bias loop around it relaxes.

* first inverter
* xrl1 bounds the gain, so that an offset cannot pin n1 at a rail.
xcc1 in g1 cap_cmim w=18u l=18u
xrb1 g1 trip1 vss rhigh w=0.5u l=150u b=0
xrl1 n1 trip1 vss rhigh w=0.5u l=40u b=0
xn1 n1 g1 v1 vss sg13_lv_nmos w=2u l=0.13u ng=4
xp1 n1 g1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xf1 v1 nd vss vss sg13_lv_nmos w=4u l=2u ng=4
xcf1 v1 vss cap_cmim w=14u l=14u

* second inverter
xcc2 n1 g2 cap_cmim w=18u l=18u
xrb2 g2 trip vss rhigh w=0.5u l=150u b=0
xrl2 n2 mid vss rhigh w=0.5u l=40u b=0
xn2 n2 g2 v2 vss sg13_lv_nmos w=4u l=0.13u ng=8
xp2 n2 g2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
xf2 v2 nf2 vss vss sg13_lv_nmos w=8u l=10u ng=8
xcf2 v2 vss cap_cmim w=20u l=20u

* output inverter into the driver
* no footer here. the pmos copies the replica current and out rests low, since
* the kick of a footer this size on its bias started the common-mode loop.
xcc3 n2 g3 cap_cmim w=18u l=18u
xrb3 g3 trip vss rhigh w=0.5u l=75u b=0
xn3 out g3 vss vss sg13_lv_nmos w=12u l=0.13u ng=24
xp3 out g3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=24
.ends xo_comp_chain
