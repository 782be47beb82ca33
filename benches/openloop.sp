* core opened at vtia: a sine source drives the comparator through the tia's
* output resistance, and a replica comparator loads the tia output
.subckt open_at_vtia vdd ibias en clk xdrv xsns vtia src params: rtia=100
xc vdd 0 ibias en xdrv xsns clk xsns vtia vcmp qd qdb qd qdb fold fold neut neut figxtal_core
rsrc src vcmp {rtia}
xrref vdd ibrep ref_mirror
xrep vdd 0 en ibrep vtia qrep qdrep qdbrep xo_comp
.ends open_at_vtia
