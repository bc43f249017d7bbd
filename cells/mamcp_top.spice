* mamcp macro
.subckt mamcp_top VIN VSS PD VREF VOUT PG

* blocks
xbias VIN VSS PD NBIAS PBIAS ICMP RDY mamcp_bias
xosc VIN VSS PD NBIAS PBIAS CLK mamcp_osc
xctrl VIN VSS PD RDY CLK CMP RUN PG mamcp_ctrl
xphase VIN VSS CLK RUN P1 P2 G1 G2 mamcp_phase
xcore VIN VSS RUN P1 P2 G1 G2 VOUT mamcp_core
xpg VIN VSS PD VOUT VREF ICMP CMP mamcp_pg

* wire loads between blocks
cclk CLK VSS 20f
crun RUN VSS 10f
cp1 P1 VSS 60f
cp2 P2 VSS 60f
cg1 G1 VSS 30f
cg2 G2 VSS 30f
ccmp CMP VSS 10f
cicmp ICMP VSS 20f
cnbias NBIAS VSS 20f
cpbias PBIAS VSS 20f

* Stage-node and bottom-plate strays inside the core are added here, because the kit's MIM model has none and
* the drawn core will bring its own. Metal3 to substrate is 0.9 % of each bottom plate.
cn1 xcore.N1 VSS 0.3p
cn2 xcore.N2 VSS 0.3p
cn3 xcore.N3 VSS 0.3p
cb1 xcore.B1 VSS 0.36p
cb2 xcore.B2 VSS 0.36p
cb3 xcore.B3 VSS 0.36p
cbx xcore.BX VSS 0.05p
cby xcore.BY VSS 0.05p
cvh xcore.VH VSS 0.05p

* Each switch source in its stage well is the emitter of a vertical PNP to the substrate, which the MOS model
* leaves out. It matters at start-up, when the source junctions carry the charge.
xq1 VSS xcore.N1 VIN sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 VSS xcore.N2 xcore.N1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 VSS xcore.N3 xcore.N2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 VSS VOUT xcore.N3 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
