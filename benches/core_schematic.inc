* schematic core only

* The kit's MIM model has no plate-to-substrate capacitance and the schematic has no wiring, so these stand in for the
* drawn core's. Each is the wiring capacitance to VSS that Magic extracted from the drawn core, with a gate's
* coupling to other nets than its gate line counted as to VSS.
cn1 xtop.xcore.n1 0 78f
cn2 xtop.xcore.n2 0 85f
cn3 xtop.xcore.n3 0 77f
cb1 xtop.xcore.b1 0 428f
cb2 xtop.xcore.b2 0 428f
cb3 xtop.xcore.b3 0 428f
cbx xtop.xcore.bx 0 180f
cby xtop.xcore.by 0 194f
cvh xtop.xcore.vh 0 926f

* switch gates: strap, via stack from the boost plate and keeper drain, less the 27 fF to the gate line
ck1 xtop.xcore.k1 0 21f
ck2 xtop.xcore.k2 0 21f
ck3 xtop.xcore.k3 0 21f
ck4 xtop.xcore.k4 0 21f

* gate lines, each across the core to two boost capacitors
cgl1 xtop.xcore.gl1 0 64f
cgl2 xtop.xcore.gl2 0 53f

* keeper phases
cgh1 xtop.xcore.gh1 0 55f
cgh2 xtop.xcore.gh2 0 28f
cq1 xtop.xcore.q1 0 28f
cq3 xtop.xcore.q3 0 16f
cq4 xtop.xcore.q4 0 12f
cr4 xtop.xcore.r4 0 2f

* driver rail and the header's gate
cvind xtop.xcore.vind 0 625f
chg xtop.xcore.hg 0 40f

* switch currents for the backward-charge figure, which exist only as schematic devices
.save @m.xtop.xcore.xs1.xs.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xtop.xcore.xs2.xs.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xtop.xcore.xs3.xs.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xtop.xcore.xs4.xs.msky130_fd_pr__pfet_g5v0d10v5[id]
