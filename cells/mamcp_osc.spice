* mamcp ring oscillator
.subckt mamcp_osc VIN VSS PD NBIAS PBIAS CLK

* five starved stages, 2 uA each
* Starving devices are twice the bias unit (5/1) and split in two fingers to halve the drain
* charge that is dumped into the output at each edge. The wide inverters (4.2/2.1) keep the
* delay at 0.9 V ss close to the current limit and slow the ring at 1.1 V ff, where both inverter
* halves conduct together for longer.
XPS1 PS1 PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2
XPI1 N1 N5 PS1 VIN sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNI1 N1 N5 NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNS1 NS1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2

XPS2 PS2 PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2
XPI2 N2 N1 PS2 VIN sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNI2 N2 N1 NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNS2 NS2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2

XPS3 PS3 PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2
XPI3 N3 N2 PS3 VIN sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNI3 N3 N2 NS3 VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNS3 NS3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2

XPS4 PS4 PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2
XPI4 N4 N3 PS4 VIN sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNI4 N4 N3 NS4 VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNS4 NS4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2

XPS5 PS5 PBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2
XPI5 N5 N4 PS5 VIN sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNI5 N5 N4 NS5 VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNS5 NS5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=2

* hold N5 low in power-down
XST N5 PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* squaring buffer, fan-out of two
XBP1 B1 N5 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN1 B1 N5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP2 B2 B1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBN2 B2 B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XBP3 B3 B2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBN3 B3 B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBP4 CLK B3 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN4 CLK B3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends mamcp_osc
