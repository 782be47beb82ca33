.subckt xo_drv vdd vss en ib qd qdb xdrv xsns fold sink_gate neut_fold neut_gate
* ports: vdd vss supply, en ib in, qd qdb in, xdrv out, xsns inout, fold sink_gate neut_fold neut_gate loop points

* the output loops close through the port pairs fold/sink_gate and
* neut_fold/neut_gate, which the top level joins, so that a bench can open them

* enable
xinv_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinv_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* bias mirrors
xref ib ib vss vss sg13_lv_nmos w=4u l=1u
xref_off ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xtail tail ib vss vss sg13_lv_nmos w=5u l=2u
xleg_p bias_p ib vss vss sg13_lv_nmos w=2u l=1u
xleg_o bias_o ib vss vss sg13_lv_nmos w=1u l=1u
xdio_p bias_p bias_p vdd vdd sg13_lv_pmos w=1u l=0.5u
xdio_p_off bias_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdio_o bias_o bias_o vdd vdd sg13_lv_pmos w=1u l=0.13u
xdio_o_off bias_o en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* level reference
* level sits one follower vgs above the xdrv high level, which is the replica
* current times xlevel_r. level carries the whole tail current in either steering
* state, so it does not move with the inputs. xlevel_r is rhigh, whose resistance
* falls when hot and at bcs. xlevel_d, of the sink's length, takes the current
* over as rep nears a threshold: about 30% of it at fast devices with wcs rhigh,
* 6% at tt, none at ss. so xdrv rests lower where the sink's vgs is smallest, and
* the follower and its cascode keep their drain margins at fast devices.
xfeed cas bias_p vdd vdd sg13_lv_pmos w=4u l=0.5u
xcas_r cas level vss rppd w=1u l=45u
xrep level level rep vss sg13_lv_nmos w=2.6u l=0.2u
xlevel_r rep vss vss rhigh w=1u l=19u
xlevel_d rep rep vss vss sg13_lv_nmos w=30u l=0.13u
xlevel_c level vss cap_cmim w=36u l=36u
xlevel_off level enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* input coupling, 36 fF in series
xcc_a qd gate_a cap_cmim w=6u l=6u
xcs_a gate_a vss cap_cmim w=9u l=9u
xrg_a gate_a cas vss rhigh w=0.5u l=300u
xcc_b qdb gate_b cap_cmim w=6u l=6u
xcs_b gate_b vss cap_cmim w=9u l=9u
xrg_b gate_b cas vss rhigh w=0.5u l=300u

* steering pair
* the tail current in xload_d sets the drive swing, which the follower passes
* with a gain of about 0.77 (body effect), so xload_d is sized 1.3 times up.
xpair_a ref_d gate_a tail vss sg13_lv_nmos w=2u l=0.13u
xpair_b ref_n gate_b tail vss sg13_lv_nmos w=2u l=0.13u
xload_d level ref_d vss rppd w=1u l=7u
xload_n level ref_n vss rppd w=1u l=14u

* xdrv flipped follower, cascoded
xsrc_d fold bias_p vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xcas_d fold cas fol_d vss sg13_lv_nmos w=8u l=0.13u ng=2
xfol_d fol_d ref_d xdrv vss sg13_lv_nmos w=16u l=0.2u ng=4
xsink_d xdrv sink_gate vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xfold_off sink_gate enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xdrv_off xdrv enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* class ab push
xcp_d sink_gate push_d cap_cmim w=10u l=10u
xrb_d push_d bias_o vss rhigh w=0.5u l=150u
xpush_d xdrv push_d vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* snubber
* 33 ohm and 30 pF hold the loop's phase margin against the pin and c0 load.
xsnub_r xdrv snub vss rppd w=4u l=0.5u
xsnub_c snub vss cap_cmim w=140u l=140u

* xneut flipped follower
xsrc_n neut_fold bias_p vdd vdd sg13_lv_pmos w=1u l=0.5u
xfol_n neut_fold ref_n xneut vss sg13_lv_nmos w=2.6u l=0.2u
xsink_n xneut neut_gate vss vss sg13_lv_nmos w=1.5u l=0.13u
xcp_n neut_gate push_n cap_cmim w=5u l=5u
xrb_n push_n bias_o vss rhigh w=0.5u l=150u
xpush_n xneut push_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xneut_fold_off neut_gate enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xneut_off xneut enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xneut_snub_r xneut neut_snub vss rppd w=2u l=3u
xneut_snub_c neut_snub vss cap_cmim w=30u l=30u

* neutralization
* xneut swings twice xdrv, so cn is about half of c0.
xcn xsns xneut cap_cmim w=20.5u l=20.5u

* neutralization from qd, a mos capacitor into xsns
* it acts in the small-signal loop and takes its gain at the third overtone
* down; once the loop limits, qd steps only after each crossing. qd rests at
* the squarers' trip point, high at the fast corners and at 1.32 V, where the
* overtone grows fastest, and low at the slow corners, where the device stays
* depleted and costs the least pulling.
xneut_q xsns qd xsns vss sg13_lv_nmos w=68u l=0.13u ng=34

* wire loads
xcw_d xdrv vss cparasitic c=10f
xcw_n xneut vss cparasitic c=10f
xcw_a gate_a vss cparasitic c=3f
xcw_b gate_b vss cparasitic c=3f
.ends xo_drv
