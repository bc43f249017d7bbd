mamcp model, pump clock and static current
* The model bench fills in the fields between at signs and runs this deck in its own folder.
.include @HEADER@
.include @NETLIST@
.param vout0=@VOUT0@ supply=@SUPPLY@

* supply through bond wire, each block on its own branch
vsrc vsrc 0 {supply}
rvin vsrc vin_l 1
lvin vin_l vin 2n
vbias vin vin_bias 0
vosc vin vin_osc 0
vpg vin vin_pg 0
vdiv vin vin_div 0

* Power-down, reference and RUN through their source impedances. The sequencer is left out, because its cells at
* transistor level make this run many times longer, so its current is missing from the static figure.
vpd pd_s 0 pwl(0 {supply} 50n {supply} 52n 0)
rpd pd_s pd 1k
vref vref_s 0 {vref}
rref vref_s vref 10k
vrun run_s 0 pwl(0 0 1.5u 0 1.502u {supply})
rrun run_s run 1k

* blocks
xbias vin_bias 0 pd nbias pbias icmp rdy mamcp_bias
xosc vin_osc 0 pd nbias pbias clk mamcp_osc
xdiv vin_div 0 pd rdy clk clkd mamcp_div
xphase vin 0 clk run p1 p2 g1 g2 mamcp_phase
xpg vin_pg 0 pd vout vref icmp cmp mamcp_pg

* Hold the divider at the expected output, so that its current from VOUT can be read.
vout vout 0 {vout0}

* wire loads of the top level
cclk clk 0 20f
cclkd clkd 0 10f
cp1 p1 0 60f
cp2 p2 0 60f
cg1 g1 0 30f
cg2 g2 0 30f
ccmp cmp 0 10f
cicmp icmp 0 20f
cnbias nbias 0 20f
cpbias pbias 0 20f

* first stages of the core on the phases, two plate drivers on P1 and one on P2
xl1a l1a p1 vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl1b l1a p1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1c l1c p1 vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl1d l1c p1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2a l2a p2 vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2b l2a p2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* level shifter inputs on the gate phases
xg1a m1 g1 vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1b m1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1c 0 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2a m2 g2 vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2b m2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2c 0 g2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(p1) i(vbias) i(vosc) i(vpg) i(vdiv) i(vout)
tran 0.5n 4.5u
write clock.raw
.endc
.end
