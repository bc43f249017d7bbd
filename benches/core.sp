mamcp core on the phase generator
.param vdd=1.0 iload=100u period=35.7n tload=0
.include ../cells/mamcp_phase.spice
.include ../cells/mamcp_pre.spice

* supply through bond wire
vsrc vsrc 0 {vdd}
rvin vsrc vin_l 1
lvin vin_l vin 2n

* Clock at twice the slowest pump clock of the whole circuit at 1.0 V (ff_hot), into the phase generator, whose
* final drivers, gaps and edges the core sees in the whole circuit
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclk clk_s clk 1k
vrun run_s 0 pwl(0 0 50n 0 52n {vdd})
rrun run_s run 1k

* core with the top level's wire loads
.subckt core_board VIN CLK RUN VOUT
xphase VIN 0 CLK RUN P1 P2 G1 G2 mamcp_phase
cp1 P1 0 60f
cp2 P2 0 60f
cg1 G1 0 30f
cg2 G2 0 30f
xpre VIN 0 0 VIND PRE mamcp_pre
cpre PRE 0 30f
xcore VIN 0 RUN PRE P1 P2 G1 G2 VOUT VIND mamcp_core
.ends
xtop vin clk run vout core_board
.include substrate.inc

* output capacitor and load, attached from the start
cout vout 0 100p
vsense vout vload 0
bload vload 0 i={iload}*min(1, max(v(vload), 0)/0.2)*u(time-{tload})

.control
set num_threads=1
save v(vout) i(vsrc) i(vsense) i(vsub) v(xtop.p1) v(vin) v(xtop.xcore.n1) v(xtop.xcore.n2) v(xtop.xcore.n3)
save v(xtop.xcore.vh) v(xtop.xcore.k4) v(xtop.xcore.gh1) v(xtop.xcore.gl1)
tran 1n 15u
rusage time
write core.raw
.endc
.end
