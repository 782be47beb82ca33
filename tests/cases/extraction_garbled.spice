.subckt cell vdd vss a y
X0 y a vss vss sg13_lv_nmos ad=0.2p pd=1.6u w=1u l=0.13u
.ends cell
