mamcp model, whole circuit at the model's operating point
* The model bench fills in the fields between at signs and runs this deck in its own folder.
* It is the pump bench on its board, saving only what the pump measurement reads.
.include @HEADER@
.include @NETLIST@
.param vstart=1 tramp=1n tload=0
.include @ROOT@/benches/macro.inc

* wake from power-down with the load attached
vpd pd_s 0 pwl(0 {vdd} 50n {vdd} 52n 0)

.control
set num_threads=1
save v(vout) i(vsrc) i(vsense) i(vsub) v(xtop.p1) v(xtop.xcore.vh) v(xtop.xcore.k4) v(xtop.xcore.gh1)
+ v(xtop.xcore.gl1)
.endc
.include @ROOT@/benches/settle.inc
.end
