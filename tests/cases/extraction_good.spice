* two fingers with drain and source swapped, one with another gate, a shorted dummy,
* a floating conductor between y and a, and a port that touches only capacitors
.subckt cell vdd vss a b y p
X0 y a vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=0.3p pd=2.0u as=0.4p ps=2.4u w=1u l=0.13u pre_layout=0
X2 y b vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
X4 y vss cap_cmim l=13u w=13u
R0 b y 1k
C0 y vss 1.5f
C1 f y 2f
C2 f a 2f
C3 a y 0.5f
C4 p vss 1f
Rfloat0 f 0 1e15
.ends cell
