* tian probe: a series voltage and a shunt current at the same node, one run each
* (global tian_v, tian_i); out is the driving side, back the side that returns the loop
.subckt loop_probe out back
vtian back out dc 0 ac {tian_v}
itian 0 back dc 0 ac {tian_i}
.ends
