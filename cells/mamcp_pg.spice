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
* level-shifted mirror: XMF1 lifts x above the gate of the load by 0.05 to 0.2 V,
* so the pair keeps its drain headroom at ss_cold and the load stays saturated at ff_hot
XM3 x y VIN VIN sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 oa y VIN VIN sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMF1 VIN x y VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.125 uA follower bias
XMS1 y ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Second stage, a copy of the load and its shift against half the tail
* header, open in power-down, where y2 has no defined level
XMHD vq PD VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF2 VIN oa y2 VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 y2 ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 s2 y2 vq VIN sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.5 pF: y2 must fall slower than y while the bias current ramps up
XCY y2 VIN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XM6 s2 ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak keeper, 0.15 to 0.45 uA: holds s2 low against the leakage of XM5 at ff_hot
* while the bias current is still ramping up (three 8 um devices, the kit has no valid 24 um model)
XMK1 s2 hysg k1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK2 k1 hysg k2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK3 k2 hysg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
