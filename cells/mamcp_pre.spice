* mamcp output hold enable
.subckt mamcp_pre VIN VSS PD RUN PRE

* NOR of PD and RUN
* Standard-threshold devices, because the pull-up stack sits off across VIN through every power-down.
XPA pu PD VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB PRE RUN pu VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA PRE PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB PRE RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
