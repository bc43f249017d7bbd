* mamcp sequencer clock divider
.subckt mamcp_div VIN VSS PD RDY CLK CLKD

* clear on power-down or bias not ready
* PMOS are 0.75 um long, because lvt PMOS leak about 27 nA/um at 0.5 um and ff_hot
Xpdb PD pdb VIN VSS mamcp_div_inv wn=0.42 wp=0.42 lp=0.75
Xclr pdb RDY clr VIN VSS mamcp_div_nand2 wn=0.42 wp=1 lp=0.75
Xclrb clr clrb VIN VSS mamcp_div_inv wn=0.42 wp=1 lp=0.75

* buffer the oscillator
Xckb CLK ckb VIN VSS mamcp_div_inv wn=0.42 wp=1 lp=0.75
Xck ckb ck VIN VSS mamcp_div_inv wn=1 wp=1.5 lp=0.75

* divide by eight
* The hd flip-flops need about 40 ns from clock to output at ss_cold and 0.9 V, so a period of four
* oscillator clocks left too little for the logic behind them. Each stage toggles on the previous one's
* falling edge, so CLKD first rises four clocks after the clear ends, well after the sequencer leaves reset.
Xq0 q0b ck clr clrb q0 q0b VIN VSS mamcp_div_dff
Xq1 q1b q0b clr clrb q1 q1b VIN VSS mamcp_div_dff
Xq2 q2b q1b clr clrb q2 q2b VIN VSS mamcp_div_dff

* drive the sequencer's clock tree
Xob q2 ob VIN VSS mamcp_div_inv wn=0.42 wp=1 lp=0.75
Xout ob CLKD VIN VSS mamcp_div_inv wn=1 wp=2 lp=0.75
.ends mamcp_div

* inverter
.subckt mamcp_div_inv a y vp vn wn=0.42 wp=1 lp=0.75
XMP y a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_div_inv

* two-input NAND
.subckt mamcp_div_nand2 a b y vp vn wn=0.42 wp=1 lp=0.75
XMPA y a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a mid vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_div_nand2

* two-input NOR
.subckt mamcp_div_nor2 a b y vp vn wn=0.42 wp=1 lp=0.75
XMPA mid a vp vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b mid vp sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vn vn sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends mamcp_div_nor2

* rising-edge flip-flop with reset
.subckt mamcp_div_dff d c r rb q qb vp vn
Xcb c cb vp vn mamcp_div_inv wn=0.42 wp=0.42 lp=0.75
XT1N d cb m vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1P d c m vp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xmg m rb mb vp vn mamcp_div_nand2 wn=0.42 wp=1 lp=0.75
Xmf mb mf vp vn mamcp_div_inv wn=0.42 wp=0.42 lp=1
XT2N mf c m vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2P mf cb m vp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3N mb c sl vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3P mb cb sl vp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsg sl r q vp vn mamcp_div_nor2 wn=0.42 wp=1 lp=0.75
Xsf q qb vp vn mamcp_div_inv wn=0.42 wp=1 lp=0.75
XT4N qb cb sl vn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT4P qb c sl vp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mamcp_div_dff
