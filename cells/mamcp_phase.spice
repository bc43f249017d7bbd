* Two-phase clock generator
.subckt mamcp_phase VIN VSS CLK RUN P1 P2 G1 G2

* Halve the clock
* The pump runs at half the oscillator, and the divider also makes the duty cycle exactly 50 %
Xdiv ckdb CLK clr clrb ckd ckdb VIN VSS mamcp_phase_dff

* Buffer the clock for the synchroniser
Xckin ckd ckb VIN VSS mamcp_phase_inv wn=0.42 wp=1 lp=0.75
Xckbuf ckb ck VIN VSS mamcp_phase_inv wn=0.42 wp=2 lp=0.75

* Time out a stopped clock
* 0.42/20 um pull-up into 100 fF: clears 0.2 to 1.7 us after RUN falls, well after the synchroniser
Xrunb RUN runb VIN VSS mamcp_phase_inv wn=0.42 wp=0.42 lp=1
Xruni runb runi VIN VSS mamcp_phase_inv wn=0.42 wp=0.42 lp=1
Xtmp slow runi VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtmn slow runi VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xtmc slow VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xtminv slow slowb VIN VSS mamcp_phase_inv wn=0.42 wp=0.42 lp=1
Xclr RUN slowb clr VIN VSS mamcp_phase_nor2 wn=0.42 wp=1 lp=1
Xclrb clr clrb VIN VSS mamcp_phase_inv wn=0.42 wp=1 lp=1

* Synchronise RUN
Xsync1 RUN ckb clr clrb sync syncb VIN VSS mamcp_phase_dff
Xsync2 sync ckb clr clrb en1 en1b VIN VSS mamcp_phase_dff

* Stagger the enables so that every phase starts and ends whole
* en2 lets phase 1 hold its lag and en3 lets phase 2 hold its lag, so both outlast the last pulse
Xsync3 en1 ck clr clrb en2 en2b VIN VSS mamcp_phase_dff
Xsync4 en2 ckb clr clrb en3 en3b VIN VSS mamcp_phase_dff

* Clamp the outputs from the clear until the first enable
* The gated rail comes up during this time, so its start-up glitches never reach the outputs
Xhold en1 en3 hold VIN VSS mamcp_phase_nor2 wn=0.42 wp=1 lp=0.75

* Gate the phase logic supply
* The lvt pull-ups leak about 0.17 uA/um at 0.35 um and ff_hot, so the phase logic sits on a gated rail with the outputs clamped while idle
* 40/1 um header: about 70 nA for the whole block when idle at ff_hot, and the 4 pF decap carries the edge currents
Xhdr vg clr VIN VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xdec vg VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
Xclp1 P1 hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclp2 P2 hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclg1 G1 hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclg2 G2 hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer the clock for the phase logic
Xfkin ckd fckb vg VSS mamcp_phase_inv wn=0.5 wp=1 lp=0.35
Xfkbuf fckb fck vg VSS mamcp_phase_inv wn=0.5 wp=1 lp=0.35

* Gate the requests
Xreq1 fck en1 r1b vg VSS mamcp_phase_nand2 wn=1 wp=1 lp=0.35
Xreq2 fckb en2 r2b vg VSS mamcp_phase_nand2 wn=1 wp=1 lp=0.35

* Phase 1
* Every delay is a rising RC read by a native-pulldown inverter, which keeps the slow ramp out of the stacked gates
Xp1g r1b p2d g1db en2b p1x vg VSS mamcp_phase_oai22 wn=2 wp=4 lp=0.35
Xp1a p1x p1y vg VSS mamcp_phase_inv wn=2 wp=6 lp=0.35
* 16 um: under 0.5 ns into two pump inverters and 50 fF at tt
Xp1b p1y P1 vg VSS mamcp_phase_inv wn=5 wp=16 lp=0.35
Xp1r P1 p1r VSS mamcp_phase_rcdel l=44
Xp1i p1r p1db vg VSS mamcp_phase_sense
Xp1s p1y p1yr VSS mamcp_phase_rcdel l=42
Xp1j p1yr p1d vg VSS mamcp_phase_sense
Xg1g r1b p1db g1x vg VSS mamcp_phase_nor2 wn=0.5 wp=4 lp=0.35
Xg1a g1x g1y vg VSS mamcp_phase_inv wn=1.5 wp=3 lp=0.35
* 6 um: under 0.5 ns into one small inverter and 20 fF at tt
Xg1b g1y G1 vg VSS mamcp_phase_inv wn=2 wp=6 lp=0.35
Xg1r g1y g1r VSS mamcp_phase_rcdel l=44
Xg1i g1r g1d vg VSS mamcp_phase_sense
Xg1j g1d g1db vg VSS mamcp_phase_inv wn=1 wp=2 lp=0.35

* Phase 2
Xp2g r2b p1d g2db en3b p2x vg VSS mamcp_phase_oai22 wn=2 wp=4 lp=0.35
Xp2a p2x p2y vg VSS mamcp_phase_inv wn=2 wp=6 lp=0.35
Xp2b p2y P2 vg VSS mamcp_phase_inv wn=5 wp=16 lp=0.35
Xp2r P2 p2r VSS mamcp_phase_rcdel l=44
Xp2i p2r p2db vg VSS mamcp_phase_sense
Xp2s p2y p2yr VSS mamcp_phase_rcdel l=42
Xp2j p2yr p2d vg VSS mamcp_phase_sense
Xg2g r2b p2db g2x vg VSS mamcp_phase_nor2 wn=0.5 wp=4 lp=0.35
Xg2a g2x g2y vg VSS mamcp_phase_inv wn=1.5 wp=3 lp=0.35
Xg2b g2y G2 vg VSS mamcp_phase_inv wn=2 wp=6 lp=0.35
Xg2r g2y g2r VSS mamcp_phase_rcdel l=44
Xg2i g2r g2d vg VSS mamcp_phase_sense
Xg2j g2d g2db vg VSS mamcp_phase_inv wn=1 wp=2 lp=0.35
.ends mamcp_phase

* Edge delay
.subckt mamcp_phase_rcdel a y VSS l=44
XR a y VSS sky130_fd_pr__res_high_po_0p35 l={l}
XC y VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends mamcp_phase_rcdel

* Threshold for a rising RC
* The native pull-down puts the threshold near 0.35 VIN at ss and 0.5 VIN at ff, which offsets the slower gates at ss
.subckt mamcp_phase_sense a y vp vn
XMP y a vp vp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN y a vn vn sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mamcp_phase_sense

* Inverter
.subckt mamcp_phase_inv a y vp vn wn=1 wp=2 lp=0.35
XMP y a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_phase_inv

* Two-input NAND
.subckt mamcp_phase_nand2 a b y vp vn wn=1 wp=1 lp=0.35
XMPA y a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a mid vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_phase_nand2

* Two-input NOR
.subckt mamcp_phase_nor2 a b y vp vn wn=0.5 wp=2 lp=0.35
XMPA mid a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b mid vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_phase_nor2

* Or-and-invert, y = not((a or b) and (c or k))
.subckt mamcp_phase_oai22 a b c k y vp vn wn=1 wp=3 lp=0.35
XMPA mid a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b mid vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPK kmid k vp vp sky130_fd_pr__pfet_01v8_lvt w=1 l={lp} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC y c kmid vp sky130_fd_pr__pfet_01v8_lvt w=1 l={lp} nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA y a low vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b low vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC low c vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNK low k vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_phase_oai22

* Rising-edge flip-flop with reset
.subckt mamcp_phase_dff d c r rb q qb vp vn
Xcb c cb vp vn mamcp_phase_inv wn=0.42 wp=0.42 lp=0.75
XT1N d cb m vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1P d c m vp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xmg m rb mb vp vn mamcp_phase_nand2 wn=0.42 wp=0.42 lp=0.75
Xmf mb mf vp vn mamcp_phase_inv wn=0.42 wp=0.42 lp=0.75
XT2N mf c m vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2P mf cb m vp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3N mb c s vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3P mb cb s vp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsg s r sq vp vn mamcp_phase_nor2 wn=0.42 wp=0.42 lp=0.75
Xsf sq qb vp vn mamcp_phase_inv wn=0.42 wp=1 lp=0.75
Xsq qb q vp vn mamcp_phase_inv wn=0.42 wp=1 lp=0.75
XT4N qb cb s vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT4P qb c s vp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mamcp_phase_dff
