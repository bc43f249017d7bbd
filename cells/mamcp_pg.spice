* Power-good detector
.subckt mamcp_pg VIN VSS PD VOUT VREF ICMP CMP

* Divider, 13 + 4 units of 100 kohm
XR1 VOUT vd1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR2 vd1 vd2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR3 vd2 vd3 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR4 vd3 vd4 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR5 vd4 vd5 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR6 vd5 vd6 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR7 vd6 vd7 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR8 vd7 vd8 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR9 vd8 vd9 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR10 vd9 vd10 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR11 vd10 vd11 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR12 vd11 vd12 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR13 vd12 tap VSS sky130_fd_pr__res_high_po_0p35 l=100
XR14 tap vd14 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR15 vd14 vd15 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR16 vd15 vd16 VSS sky130_fd_pr__res_high_po_0p35 l=100
XR17 vd16 hys VSS sky130_fd_pr__res_high_po_0p35 l=100
* 21 um: about 22 kohm, 0.1 V of hysteresis in VOUT
XR18 hys VSS VSS sky130_fd_pr__res_high_po_0p35 l=21
* on while CMP is low, so the rising threshold is the one in use
XMH hys hysg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 pF: about 0.15 us with the divider, against pump ripple
XCT tap VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Bias from ICMP
XMD ICMP ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMT tail ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMDPD ICMP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* First stage
* native pair: at 0.9 V and a 0.6 V input there is no room for lvt NMOS or PMOS
XM1 x VREF tail VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 oa tap tail VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L 20 keeps x above the tail at ss_cold, and 1 um keeps the leakage at ff_hot under 4 % of the bias
XM3 x x VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 oa x VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Second stage, a copy of the load against half the tail
* the header keeps the lvt device from leaking tens of nA at ff_hot in power-down
XMHD vq PD VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5 s2 oa vq VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.3 pF: oa must fall slower than x while the bias current ramps up
XCO oa VIN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XM6 s2 ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down state
* oa is held high so that the stage stays low while the bias current ramps up
XMPI pdb PD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMOPD oa pdb VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPD s2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Output buffer and hysteresis drive
XMP1 hysg s2 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 hysg s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP2 CMP hysg VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 CMP hysg VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mamcp_pg
