* mamcp macro
.subckt mamcp_top VIN VSS PD VREF VOUT PG

* blocks
xbias VIN VSS PD NBIAS PBIAS ICMP RDY mamcp_bias
xosc VIN VSS PD NBIAS PBIAS CLK mamcp_osc
xdiv VIN VSS PD RDY CLK CLKD mamcp_div
xctrl VIN VSS PD RDY CLKD CMP RUN PG mamcp_ctrl
xphase VIN VSS CLK RUN P1 P2 G1 G2 mamcp_phase
xpre VIN VSS PD VIND PRE mamcp_pre
xcore VIN VSS RUN PRE P1 P2 G1 G2 VOUT VIND mamcp_core
xpg VIN VSS PD VOUT VREF ICMP CMP mamcp_pg

* wire loads between blocks
cclk CLK VSS 20f
cclkd CLKD VSS 10f
crun RUN VSS 10f
cpre PRE VSS 30f
cp1 P1 VSS 60f
cp2 P2 VSS 60f
cg1 G1 VSS 30f
cg2 G2 VSS 30f
ccmp CMP VSS 10f
cicmp ICMP VSS 20f
cnbias NBIAS VSS 20f
cpbias PBIAS VSS 20f
.ends
