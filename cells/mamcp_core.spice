* mamcp pump core

* plate driver, four tapered lvt inverters
* The second and fourth stages, whose outputs are low in power-down, pull up from the headed rail VIND. Every
* pull-down returns to VSS, so the plate is held at VSS by XN4 while the header is off.
.subckt mamcp_core_plate VIN VIND VSS IN OUT
XP1 A IN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1 A IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 B A VIND VIND sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XN2 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XP3 C B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XN3 C B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 120 um: about 60 ohm into a 50 pF plate at ss_cold
XP4 OUT C VIND VIND sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.5
XN4 OUT C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
.ends

* headed driver rail VIND
* A native NMOS passes VIN to VIND with its gate HG pumped to 2 VIN while RUN is high. In power-down HG and the
* pump's nodes sit at VSS and VIND floats a few tenths of a volt up, where the header is off. A PMOS header would
* need its gate below VSS, which a pump of PMOS devices reaches only a threshold short of -VIN.
.subckt mamcp_core_head VIN VSS RUN P1 P2 HG VIND
* pump supply RUNH, at VIN only while RUN is high
XRP RUNB RUN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRN RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1 um length: leaks about 25 nA at ff_hot in power-down and is about 6 kohm at ss_cold
XHP RUNH RUNB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHN RUNH RUNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHC RUNH VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pump clocks in phase with P1 and P2, so that both are low in the gaps and in power-down
* The second stages pull up from RUNH, so neither leaks in power-down.
XAP1 AB P1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAN1 AB P1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAP2 XA AB RUNH RUNH sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XAN2 XA AB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP1 BB P2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBN1 BB P2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XBP2 XB BB RUNH RUNH sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN2 XB BB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate doubler
XCX X XA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCY Y XB sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XNX X Y RUNH VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNY Y X RUNH VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/1 um: VIND's edges kick HG through the header's gate, and stronger rectifiers pass that ripple to and from X
* and Y every cycle, which cost 7 uA at tt against 2 uA here
XPX HG Y X HG sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPY HG X Y HG sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 1200 um: about 9 ohm at ss_cold with HG at 1.7 V, so that the plates' rising edges, which the final PMOS
* slews, lose under 30 mV of their swing
XH VIN HG VIND VSS sky130_fd_pr__nfet_05v0_nvt w=1200 l=0.9 nf=60 ad=174 as=179.8 pd=1217.4 ps=1256.5
.ends

* doubler plate driver, three tapered lvt inverters
.subckt mamcp_core_boost VIN VIND VSS IN OUT
XP1 A IN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 A IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* B is low in power-down, so its pull-up sits on the gated rail
XP2 B A VIND VIND sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XN2 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* About 128/48 um: 5.4 and 3.2 ns from 5 to 95 % into 10.9 pF against a fixed top plate at ss_cold and 0.9 V
XP3 OUT B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=127.6 l=0.35 nf=11 ad=17.4 as=20.88 pd=133.6 ps=160.3
XN3 OUT B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=52.64 ps=62.9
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
* 50 um: the boost capacitor then kicks the gate by 0.87 of VH, which leaves about 0.5 V of overdrive at ss_cold
* and 0.9 V. The FROM junction is left out, because the benches model it as the emitter of the substrate PNP.
XS FROM GATE TO TO sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=10 ad=0 as=8.7 pd=0 ps=63.48
* 14 um: follows a VIN step of TO within two gaps at ss_cold
XR GATE KEEP TO TO sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* 0.58 pF: the gate and boost capacitor follow TO by VIN every half period, so a larger one costs tracking charge
XCB GATE LINE sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends

* output switch, whose well sits on the steady VOUT
.subckt mamcp_core_cts_output FROM TO GATE LINE KEEP
* 100 um with 1.25 pF: nothing tracks here, so the larger boost capacitor costs only the gate's own charge and
* kicks by 0.9 of VH
XS FROM GATE TO TO sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=20 ad=0 as=15.95 pd=0 ps=116.4
XR GATE KEEP TO TO sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XCB GATE LINE sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends

.subckt mamcp_core VIN VSS RUN PRE P1 P2 G1 G2 VOUT VIND

* driver rail and its decoupling
XHD VIN VSS RUN P1 P2 HG VIND mamcp_core_head
XCD1 VSS VIND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 VSS VIND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 VSS VIND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 VSS VIND sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* plate drivers
XD1 VIN VIND VSS P1 B1 mamcp_core_plate
XD2 VIN VIND VSS P2 B2 mamcp_core_plate
XD3 VIN VIND VSS P1 B3 mamcp_core_plate

* flying capacitors
XF1 N1 B1 mamcp_core_fly
XF2 N2 B2 mamcp_core_fly
XF3 N3 B3 mamcp_core_fly

* gate rail VH from its own doubler
* Both plates follow P2. With BY on P1 the two plates sat high together through every phase gap, and the natives
* returned about 2.6 pC a period to VIN at tt. P2R is the complement of P2 while RUN is high, and low in power-down.
XRBP RUNB RUN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRBN RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRPA P2M RUNB VIND VIND sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRPB P2R P2 P2M VIND sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRNA P2R P2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRNB P2R RUNB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDX VIN VIND VSS P2 BX mamcp_core_boost
XDY VIN VIND VSS P2R BY mamcp_core_boost
* ten 30 um units a side: each gate-line edge takes about 1.2 pC from VH at 1.1 V, which the high plate replaces
* by falling from near 2 VIN to VH. With six units that fall alone left VH 0.11 V short, and its lowest point
* 0.22 V under 2 VIN. Wider rectifiers did not help, because VH then follows the falling plate back.
XCX1 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX2 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX3 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX4 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX5 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX6 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX7 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX8 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX9 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCX10 X BX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY1 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY2 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY3 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY4 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY5 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY6 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY7 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY8 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY9 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCY10 Y BY sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XNA X Y VIN VSS sky130_fd_pr__nfet_05v0_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB Y X VIN VSS sky130_fd_pr__nfet_05v0_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPA VH Y X VH sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPB VH X Y VH sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCH1 VSS VH sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH2 VSS VH sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH3 VSS VH sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH4 VSS VH sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH5 VSS VH sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH6 VSS VH sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH7 VSS VH sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH8 VSS VH sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate lines
* The shifters' input stages return to VSS. Their pull-ups stay on VIN, because GB is high in power-down.
XL1 VIN VSS VSS VH G1 GH1 GL1 mamcp_core_shift
XL2 VIN VSS VSS VH G2 GH2 GL2 mamcp_core_shift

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
XS4 N3 VOUT K4 GL1 Q4 mamcp_core_cts_output

* output hold, on from PD falling until the header raises VIND
* The pump starts into an output near VIN. From an empty output each stage node fell up to 0.5 V below VSS when
* its plate first fell, because the node had passed more charge forward than its plate swing restores.
* 100 um: VOUT within 0.25 V of VIN under 100 uA at ss_cold. Once the pump runs, the gate sits at VSS under a source
* at VIN, and in power-down VOUT rises only until the native's gate is 0.2 V below its source.
XOH VIN PRE VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=5 ad=17.4 as=11.6 pd=61.74 ps=41.16

* stage-node precharge, with the output hold
* In power-down the nodes sit between VIN and the empty output, N3 near 0.25 V, and with VOUT alone held N2 still
* fell to -0.21 V at ff_hot and 1.0 V.
XPN1 VIN PRE N1 VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPN2 VIN PRE N2 VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPN3 VIN PRE N3 VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input decoupling
XCV1 VSS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2 VSS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3 VSS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV4 VSS VIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
