mamcp model, whole circuit at the model's operating point
* The model bench fills in the fields between at signs and runs this deck in its own folder.
* It is the pump bench on its board, saving only what the pump measurement reads.
.include @HEADER@
.include @NETLIST@
.param vstart=1 tramp=1n tload=2.5u
.param vout0={5*vdd-1.1-iload*4.9k}
.include @ROOT@/benches/macro.inc

* wake from power-down, then load once the pump runs
vpd pd_s 0 pwl(0 {vdd} 50n {vdd} 52n 0)
* Start VOUT, the stage nodes and VH near their final levels, because VOUT settles slowly at ss_cold.
.ic v(vout)={vout0} v(xtop.xcore.vh)={1.8*vdd}
+ v(xtop.xcore.n1)={vdd+(vout0-vdd)*0.5/3-vdd/2} v(xtop.xcore.n2)={vdd+(vout0-vdd)*1.5/3-vdd/2}
+ v(xtop.xcore.n3)={vdd+(vout0-vdd)*2.5/3-vdd/2}

.control
set num_threads=1
save v(vout) i(vsrc) i(vsense) v(xtop.p1)
tran 1n 10u
rusage time
write pump.raw
.endc
.end
