.subckt xo_bias vdd vss ibias en ib_tia ib_drv ib_comp
* ports: vdd vss supply, ibias en in, ib_tia ib_drv ib_comp out

* enable
xmen_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; logic inverter, no static load
xmen_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmsw ibias en nd vss sg13_lv_nmos w=4u l=0.13u        ; series switch, 20 mV drop at 10 uA
xmoff nd enb vss vss sg13_lv_nmos w=0.5u l=0.13u      ; park the mirror gates
xmpoff pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmcoff pc en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmwoff pw en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* input diode and nmos mirror
xmn0 nd nd vss vss sg13_lv_nmos w=4u l=2u             ; long, for ro and matching
xmn1 pg nd vss vss sg13_lv_nmos w=4u l=2u             ; 10 uA into the pmos diode
xmn2 pc nd vss vss sg13_lv_nmos w=2u l=2u             ; 5 uA for the cascode bias

* widlar leg for the driver
* its current rises with temperature and follows 1/R of rppd, so the drive swing
* (tail current times an rppd load) holds where the crystal current would fall
xmw pw nd sw vss sg13_lv_nmos w=48u l=2u ng=12       ; fingers as xmn0's, 10 uA at tt
xrw sw vss vss rppd w=1u l=52u
xmpw pw pw vdd vdd sg13_lv_pmos w=8u l=1u

* pmos reference and cascode bias
xmp0 pg pg vdd vdd sg13_lv_pmos w=8u l=1u             ; 10 uA at low overdrive, 1.08 V headroom
xmpb pc pc vdd vdd sg13_lv_pmos w=0.5u l=2u           ; weak diode, sets pc about one vdsat below pg

* cascoded outputs, 10 uA each at tt
xmo1 s1 pg vdd vdd sg13_lv_pmos w=8u l=1u
xmc1 ib_tia pc s1 vdd sg13_lv_pmos w=4u l=0.5u
xmo2 s2 pw vdd vdd sg13_lv_pmos w=8u l=1u
xmc2 ib_drv pc s2 vdd sg13_lv_pmos w=4u l=0.5u
xmo3 s3 pg vdd vdd sg13_lv_pmos w=8u l=1u
xmc3 ib_comp pc s3 vdd sg13_lv_pmos w=4u l=0.5u

* wire loads
xcw1 pg vss cparasitic c=5f
xcw2 pc vss cparasitic c=5f
xcw3 nd vss cparasitic c=3f
.ends
