* bvd crystal with its pins, for benches only
* ipreset sets the base-tone current after the operating point, by a step of
* ipreset sqrt(lm/cm) in series with cn; an initial condition on ln would need uic.
* ipreset3 sets the overtone's current the same way.
* the pulling and loop benches tune lm and cm to fs at 10 uH and open the branches with cm=c3=1e-24.
.subckt xtal xdrv xsns params: rm=6.14 lm=16.99m cm=5.78f c0=1.65p r3=52.33 l3=22.05m c3=0.5f
+ rpin=0.3 lpin=1.5n cpin=1p dxl=1f ipreset=0 ipreset3=0 tkick=100n acm=0

* pins
rpa xdrv ma {rpin}
lpa ma pa {lpin}
cpa pa 0 {cpin}
rpb xsns mb {rpin}
lpb mb pb {lpin}
cpb pb 0 {cpin}
c0 pa pb {c0}

* base tone, with an optional series reactance
rn pa n1 {rm}
vm n1 n2 dc 0 ac {acm}
ln n2 n3 {lm}
cn n3 n4 {cm}
vkick n4 n5 pwl(0 0 {tkick} 0 {tkick+1n} {ipreset*sqrt(lm/cm)})
ldx n5 pb {dxl}

* third overtone
r3 pa m1 {r3}
l3 m1 m2 {l3}
c3 m2 m3 {c3}
vkick3 m3 pb pwl(0 0 {tkick} 0 {tkick+1n} {ipreset3*sqrt(l3/c3)})
.ends xtal
