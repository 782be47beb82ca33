.subckt xo_buf vdd vss q clk
* ports: vdd vss supply, q in, clk out

* taper 1x 3x 9x
xn1 b1 q vss vss sg13_lv_nmos w=0.3u l=0.13u    ; minimum, light load on q
xp1 b1 q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 b2 b1 vss vss sg13_lv_nmos w=0.9u l=0.13u
xp2 b2 b1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xn3 clk b2 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=3
xp3 clk b2 vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=3

xcwclk clk vss cparasitic c=2f
.ends
