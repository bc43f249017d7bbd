* mamcp output hold enable
.subckt mamcp_pre VIN VSS PD VIND PRE

* NOR of PD and the core's headed driver rail VIND
* VIND, not RUN: the plates move only once the header's gate pump has raised VIND, about 450 ns after RUN at
* ss_cold and 0.9 V. Released at RUN, the hold let the 100 uA load drain VOUT to 0.1 V before the first plate edge, and
* the start then took N2 and N3 to -0.4 V during a VIN ramp. VIND floats near 0.3 V until the header turns on.
* Standard-threshold devices, because the pull-up stack sits off across VIN through every power-down.
XPA pu PD VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB PRE VIND pu VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA PRE PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB PRE VIND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
