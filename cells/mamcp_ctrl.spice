* Start-up sequencer and power-good filter
.subckt mamcp_ctrl VIN VSS PD RDY CLK CMP RUN PG

* Clear on power-down or bias not ready
* Pull-ups that are off in power-down are narrow or 1 um long, because lvt PMOS leak about 27 nA/um at 0.5 um and ff_hot
Xpdb PD pdb VIN VSS mamcp_ctrl_inv wn=0.42 wp=0.42 lp=0.75
Xclr pdb RDY clr VIN VSS mamcp_ctrl_nand2 wn=0.42 wp=1 lp=0.75
Xclrb clr clrb VIN VSS mamcp_ctrl_inv wn=0.42 wp=1 lp=0.75

* Buffer the clock
Xckb CLK ckb VIN VSS mamcp_ctrl_inv wn=0.42 wp=1 lp=0.75
Xck ckb ck VIN VSS mamcp_ctrl_inv wn=1 wp=1.5 lp=0.75

* Count 16 clocks after the clear
* Bits 0 to 2 are reused to count high samples once RUN is set, so they are also reset by a low sample
Xc0 c0b ck rst0 rst0b c0 c0b VIN VSS mamcp_ctrl_dff
Xc1 c1b c0b rst0 rst0b c1 c1b VIN VSS mamcp_ctrl_dff
Xc2 c2b c1b rst0 rst0b c2 c2b VIN VSS mamcp_ctrl_dff
Xc3 c3b c2b rst3 rst3b c3 c3b VIN VSS mamcp_ctrl_dff
Xrst0 runb s clrb rst0 VIN VSS mamcp_ctrl_oai21 wn=0.42 wp=1 lp=0.75
Xrst0b rst0 rst0b VIN VSS mamcp_ctrl_inv wn=0.42 wp=1 lp=0.75
Xrst3 clrb runb rst3 VIN VSS mamcp_ctrl_nand2 wn=0.42 wp=1 lp=0.75
Xrst3b rst3 rst3b VIN VSS mamcp_ctrl_inv wn=0.42 wp=1 lp=0.75

* Set RUN on the sixteenth clock and hold it
Xfull c0 c1 c2 c3 fullb VIN VSS mamcp_ctrl_nand4 wn=1 wp=0.42 lp=0.75
Xrund fullb runb rund VIN VSS mamcp_ctrl_nand2 wn=0.42 wp=0.42 lp=1
Xrunq rund ck clr clrb runq runb VIN VSS mamcp_ctrl_dff
Xrunout runb RUN VIN VSS mamcp_ctrl_inv wn=0.42 wp=1 lp=0.75

* Synchronise CMP
Xs1 CMP ck clr clrb s1 s1b VIN VSS mamcp_ctrl_dff
Xs2 s1 ck clr clrb s s2b VIN VSS mamcp_ctrl_dff
Xs3 s ck clr clrb s3 s3b VIN VSS mamcp_ctrl_dff

* Set PG on the eighth high sample, clear it on the second low one
Xseven c0 c1 c2 sevenb VIN VSS mamcp_ctrl_nand3 wn=0.84 wp=0.42 lp=0.75
Xkeep s s3 pgq keepb VIN VSS mamcp_ctrl_oai21 wn=0.42 wp=1 lp=0.75
Xpgd sevenb keepb pgd VIN VSS mamcp_ctrl_nand2 wn=0.42 wp=0.42 lp=1
Xrpg clrb run rpg VIN VSS mamcp_ctrl_nand2 wn=0.42 wp=1 lp=0.75
Xrpgb rpg rpgb VIN VSS mamcp_ctrl_inv wn=0.42 wp=1 lp=0.75
Xrun runb run VIN VSS mamcp_ctrl_inv wn=0.42 wp=0.42 lp=1
Xpgq pgd ck rpg rpgb pgq pgqb VIN VSS mamcp_ctrl_dff

* Gate PG with RDY
Xpgn pgq RDY pgn VIN VSS mamcp_ctrl_nand2 wn=0.84 wp=1 lp=0.75
Xpgout pgn PG VIN VSS mamcp_ctrl_inv wn=1 wp=1 lp=1
.ends mamcp_ctrl

* Inverter
.subckt mamcp_ctrl_inv a y vp vn wn=0.42 wp=1 lp=0.75
XMP y a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_ctrl_inv

* Two-input NAND
.subckt mamcp_ctrl_nand2 a b y vp vn wn=0.42 wp=1 lp=0.75
XMPA y a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a mid vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_ctrl_nand2

* Three-input NAND
.subckt mamcp_ctrl_nand3 a b c y vp vn wn=0.84 wp=0.42 lp=0.75
XMPA y a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a m1 vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB m1 b m2 vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC m2 c vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_ctrl_nand3

* Four-input NAND
.subckt mamcp_ctrl_nand4 a b c d y vp vn wn=1 wp=0.42 lp=0.75
XMPA y a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPD y d vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a m1 vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB m1 b m2 vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC m2 c m3 vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMND m3 d vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_ctrl_nand4

* Two-input NOR
.subckt mamcp_ctrl_nor2 a b y vp vn wn=0.42 wp=1 lp=0.75
XMPA mid a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b mid vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_ctrl_nor2

* Or-and-invert, y = not((a or b) and c)
.subckt mamcp_ctrl_oai21 a b c y vp vn wn=0.42 wp=1 lp=0.75
XMPA mid a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b mid vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a low vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b low vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC low c vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_ctrl_oai21

* Rising-edge flip-flop with reset
.subckt mamcp_ctrl_dff d c r rb q qb vp vn
Xcb c cb vp vn mamcp_ctrl_inv wn=0.42 wp=0.42 lp=0.75
XT1N d cb m vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1P d c m vp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xmg m rb mb vp vn mamcp_ctrl_nand2 wn=0.42 wp=1 lp=0.75
Xmf mb mf vp vn mamcp_ctrl_inv wn=0.42 wp=0.42 lp=1
XT2N mf c m vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2P mf cb m vp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3N mb c sl vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3P mb cb sl vp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsg sl r q vp vn mamcp_ctrl_nor2 wn=0.42 wp=1 lp=0.75
Xsf q qb vp vn mamcp_ctrl_inv wn=0.42 wp=1 lp=0.75
XT4N qb cb sl vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT4P qb c sl vp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mamcp_ctrl_dff
