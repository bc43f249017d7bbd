* schematic core only

* The kit's MIM model has no plate-to-substrate capacitance and the schematic has no wiring, so these stand in for the
* drawn core's until it is extracted. Metal3 to substrate is 0.9 % of each bottom plate.
cn1 xtop.xcore.n1 0 0.3p
cn2 xtop.xcore.n2 0 0.3p
cn3 xtop.xcore.n3 0 0.3p
cb1 xtop.xcore.b1 0 0.36p
cb2 xtop.xcore.b2 0 0.36p
cb3 xtop.xcore.b3 0 0.36p
cbx xtop.xcore.bx 0 0.05p
cby xtop.xcore.by 0 0.05p
cvh xtop.xcore.vh 0 0.05p

* switch gates: strap, via stack from the boost plate and keeper drain
ck1 xtop.xcore.k1 0 25f
ck2 xtop.xcore.k2 0 25f
ck3 xtop.xcore.k3 0 25f
ck4 xtop.xcore.k4 0 25f

* gate lines, each across the core to two boost capacitors
cgl1 xtop.xcore.gl1 0 60f
cgl2 xtop.xcore.gl2 0 60f

* keeper phases
cgh1 xtop.xcore.gh1 0 30f
cgh2 xtop.xcore.gh2 0 30f
cq1 xtop.xcore.q1 0 20f
cq3 xtop.xcore.q3 0 20f

* switch currents for the backward-charge figure, which exist only as schematic devices
.save @m.xtop.xcore.xs1.xs.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xtop.xcore.xs2.xs.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xtop.xcore.xs3.xs.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xtop.xcore.xs4.xs.msky130_fd_pr__pfet_g5v0d10v5[id]
