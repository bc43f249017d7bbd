mamcp model, core at no load on the phase generator
* The model bench fills in the fields between at signs and runs this deck in its own folder.
.include @HEADER@
.include @NETLIST@
.param period=@PERIOD@

* supply through bond wire
vsrc vsrc 0 {vdd}
rvin vsrc vin_l 1
lvin vin_l vin 2n

* oscillator clock at the measured period, and RUN
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rclk clk_s clk 1k
vrun run_s 0 pwl(0 0 50n 0 52n {vdd})
rrun run_s run 1k

* core with the top level's wire loads
.subckt model_board VIN CLK RUN VOUT
xphase VIN 0 CLK RUN P1 P2 G1 G2 mamcp_phase
cp1 P1 0 60f
cp2 P2 0 60f
cg1 G1 0 30f
cg2 G2 0 30f
xpre VIN 0 0 VIND PRE mamcp_pre
cpre PRE 0 30f
xcore VIN 0 RUN PRE P1 P2 G1 G2 VOUT VIND mamcp_core
.ends
xtop vin clk run vout model_board
.include @ROOT@/benches/substrate.inc

* output capacitor, no load
cout vout 0 100p

.control
set num_threads=1
save v(vout) i(vsrc) v(vin) v(xtop.p1) v(xtop.xcore.n1) v(xtop.xcore.n2) v(xtop.xcore.n3)
+ v(xtop.xcore.k1) v(xtop.xcore.k2) v(xtop.xcore.k3) v(xtop.xcore.k4)
tran 1n 12u
write noload.raw
.endc
.end
