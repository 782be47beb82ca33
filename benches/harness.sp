* 10 uA reference with the compliance of a pmos mirror from vdd, so ibias stays
* inside the supply when en is low; its diode runs from a supply of its own, so
* vdd carries only the 10 uA output
.subckt ref_mirror vdd ibias
vrefs refs 0 {vdd}
iref refd 0 10u
xrefd refd refd refs refs sg13_lv_pmos w=4u l=2u
xrefo ibias refd vdd vdd sg13_lv_pmos w=4u l=2u
.ends ref_mirror

* supply, reference and clock load around the whole core
.subckt core_harness vdd ibias clk
vsup sup 0 {vdd}
rsup sup vdd 0.5
csup vdd 0 1n
xref vdd ibias ref_mirror
vload vload 0 {vdd}
xload load clk vload 0 sg13g2_inv_1
cload load 0 2f
.ends core_harness
