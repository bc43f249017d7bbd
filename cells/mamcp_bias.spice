* mamcp bias reference
.subckt mamcp_bias VIN VSS PD NBIAS PBIAS ICMP RDY

* beta multiplier, 1 uA a branch
* 5/1 devices at 1 uA sit in weak inversion, so the current follows n*kT*ln(8)/R and the
* oscillator frequency moves less over the corners than with a strong-inversion core.
XMN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 PBIAS NBIAS SRC VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
XMP1 NBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2 PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 70 um: about 70 kohm, 1 uA at tt
XR1 SRC VSS VSS sky130_fd_pr__res_high_po_0p35 l=70

* comparator current, 1:1
XMP3 ICMP PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ready detector
* A half-size replica of the degenerated branch sinks more than the 0.75 uA source while the core
* runs below roughly half its final current and less above, so DET rises as the core passes half.
XMP4 DET PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMN4 DET NBIAS SRCR VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
XR2 SRCR VSS VSS sky130_fd_pr__res_high_po_0p35 l=140
XMB1 DETB DET VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 DETB DET VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 RDY DETB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB4 RDY DETB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* Current is pushed into NBIAS only while DET is low, so the kick stops once the core is past half
* current and draws nothing in operation. A PMOS is used because an NMOS follower from VIN cannot
* lift NBIAS far enough at 0.9 V ss.
XMS1 KICK PD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 NBIAS DET KICK VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
XMI1 PDB PD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 PBIAS PDB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 DET PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends mamcp_bias
