* mamcp pump core

* plate driver, four tapered lvt inverters
.subckt mamcp_core_plate VIN VSS VSSD IN OUT
XP1 A IN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1 A IN VSSD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 B A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XN2 B A VSSD VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XP3 C B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XN3 C B VSSD VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 120 um: about 60 ohm into a 40 pF plate at ss_cold
XP4 OUT C VIN VIN sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.5
XN4 OUT C VSSD VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
.ends

* flying capacitor, 50 pF in twenty-eight 30 um units
* 28 units hold VOUT at 0.9 V and ss_cold, where low MIM density and the slow clock raise the loss term 3 IL/(f C)
.subckt mamcp_core_fly TOP BOTTOM
XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC16 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC17 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC18 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC19 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC20 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC21 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC22 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC23 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC24 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC25 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC26 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC27 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC28 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends

* gate-phase level shifter, GH = G and GL = not G, both swinging 0 to VH
.subckt mamcp_core_shift VIN VSS VSSD VH G GH GL
XPI GB G VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI GB G VSSD VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled 5 V loads
XPA A AB VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB AB A VH VH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Native cascodes hold the lvt pull-downs below VIN, because A and AB reach 2 VIN.
XCA A VIN CA VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB AB VIN CB VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDA CA G VSSD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDB CB GB VSSD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* keeper phase, rising before the kick and falling after it
XPH GH A VH VH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNH GH A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* line driver into two boost capacitors
XPL GL GH VH VH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNL GL GH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends

* charge-transfer switch with its gate kick and keeper
* FROM to TO with its n-well on TO, and a keeper that ties the gate to TO while KEEP is low
.subckt mamcp_core_cts FROM TO GATE LINE KEEP
* 100 um: the kick leaves only about 0.3 V of overdrive at ss_cold
* The FROM junction is left out here, because the benches model it as the emitter of the substrate PNP
XS FROM GATE TO TO sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=20 ad=0 as=15.95 pd=0 ps=116.4
* 14 um: follows a VIN step of TO within two gaps at ss_cold
XR GATE KEEP TO TO sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* 0.58 pF: with the wiring and keeper drain on the gate, a 0.34 pF kick let the pump collapse at ss_cold and 0.9 V
XCB GATE LINE sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends

.subckt mamcp_core VIN VSS RUN P1 P2 G1 G2 VOUT

* Every VIN-domain driver returns through this footer, which RUN opens. Standard NMOS leak under 1 pA/um at ff_hot,
* where the lvt PMOS of the drivers leak about 70 nA/um, so power-down current stays within a few nA.
* 240 um: 15 ohm at ss_cold, with the ground decoupling taking the edges
XFT VSSD RUN VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=38.28 pd=301.9 ps=332.1
XCD1 VIN VSSD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 VIN VSSD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 VIN VSSD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 VIN VSSD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* plate drivers
XD1 VIN VSS VSSD P1 B1 mamcp_core_plate
XD2 VIN VSS VSSD P2 B2 mamcp_core_plate
XD3 VIN VSS VSSD P1 B3 mamcp_core_plate

* flying capacitors
XF1 N1 B1 mamcp_core_fly
XF2 N2 B2 mamcp_core_fly
XF3 N3 B3 mamcp_core_fly

* gate rail VH from its own doubler
* Six units a side hold VH under the load of the larger boost capacitors at ss_cold.
* The doubler plates are driven from the slow pump plates, so small inverters keep their shoot-through low.
XIX BX B2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNX BX B2 VSSD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIY BY B1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNY BY B1 VSSD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCX1 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX2 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX3 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX4 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX5 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX6 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY1 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY2 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY3 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY4 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY5 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY6 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XNA X Y VIN VSS sky130_fd_pr__nfet_05v0_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB Y X VIN VSS sky130_fd_pr__nfet_05v0_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPA VH Y X VH sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPB VH X Y VH sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCH1 VH VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH2 VH VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate lines
XL1 VIN VSS VSSD VH G1 GH1 GL1 mamcp_core_shift
XL2 VIN VSS VSSD VH G2 GH2 GL2 mamcp_core_shift

* S1 keeper phase, GH2 clamped one threshold above VSS so that it reaches below VIN
XCQ1 Q1 GH2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XDQ1 Q1 VSS VSS VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S3 keeper phase, GH2 restored to VIN so that it reaches 3 VIN
XCQ3 Q3 GH2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRQ3 Q3 GL2 VIN VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S4 keeper phase, GH1 hung from VOUT so that it swings from VOUT less most of VH up to VOUT
* The pair clamps the top of Q4 and R4 to VOUT, so the keeper's drive does not depend on N3. With N3 on the keeper
* gate, a start with S4 held on left N3 too close to VOUT for the keeper to restore K4, and the pump stayed low.
* 20 um: 0.94 of the GH1 swing across the keeper gate and wiring at low MIM density
XCQ4 Q4 GH1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCR4 R4 GL1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XPQ4 Q4 R4 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR4 R4 Q4 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switches
XS1 VIN N1 K1 GL2 Q1 mamcp_core_cts
XS2 N1 N2 K2 GL1 GH1 mamcp_core_cts
XS3 N2 N3 K3 GL2 Q3 mamcp_core_cts
XS4 N3 VOUT K4 GL1 Q4 mamcp_core_cts

* input decoupling
XCV1 VIN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2 VIN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3 VIN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV4 VIN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
