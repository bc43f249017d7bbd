* switch substrate PNPs

* Each switch's FROM diffusion in its stage well is the emitter of a vertical PNP whose collector is the substrate.
* The MOS model leaves it out, and the core leaves out the switch's own junction on that side, so that forward
* junction current splits as it does in silicon. One 11.6 um2 emitter stands for the 14.5 um2 junction. The kit's PNP
* has about a hundredth of the MOS junction's saturation current, but m=100 would also multiply its junction
* capacitances a hundredfold and add about 100 uA of no-load current that silicon does not draw.
* vsub only measures the charge lost to the substrate.
vsub sub 0 0
xq1 sub xtop.xcore.n1 vin sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 sub xtop.xcore.n2 xtop.xcore.n1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 sub xtop.xcore.n3 xtop.xcore.n2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq4 sub vout xtop.xcore.n3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* pumped well junctions
* Magic extracts no n-well to substrate junction, so each pumped well gets the kit's junction diode here, anode on
* VSS, sized from the drawn layout. The diode model comes in through the configurations' [spice] include, from the
* kit's ngspice parasitics. Rerun make wells after the layout changes.

* well junctions, begin
* Written by python3 -m mamcp.wells from build/layout/mamcp_core.gds, whose n-well on each net Magic extracted flat.
* The kit's multipliers come from each process's nonfet.spice, chosen by the combined library's sw_nw_pw_cj.
* sf 7.23e-05, ff 7.76e-05, tt 9e-05, ss 0.000102, fs 0.000108
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = {sw_nw_pw_cj < 7.495e-05 ? 0.79012 : (sw_nw_pw_cj < 8.38e-05 ? 0.84794 : (sw_nw_pw_cj < 9.6e-05 ? 0.98286 : (sw_nw_pw_cj < 0.000105 ? 1.1178 : (1.1756))))}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = {sw_nw_pw_cj < 7.495e-05 ? 0.91728 : (sw_nw_pw_cj < 8.38e-05 ? 0.93896 : (sw_nw_pw_cj < 9.6e-05 ? 0.98954 : (sw_nw_pw_cj < 0.000105 ? 1.0401 : (1.0618))))}
* N1: 235.9 um2 and 65.6 um drawn, less the PNP's well
dwell_n1 0 xtop.xcore.n1 sky130_fd_pr__model__parasitic__diode_ps2nw area=209.17 pj=44.92
* N2: 235.9 um2 and 65.6 um drawn, less the PNP's well
dwell_n2 0 xtop.xcore.n2 sky130_fd_pr__model__parasitic__diode_ps2nw area=209.17 pj=44.92
* N3: 235.9 um2 and 65.6 um drawn, less the PNP's well
dwell_n3 0 xtop.xcore.n3 sky130_fd_pr__model__parasitic__diode_ps2nw area=209.17 pj=44.92
* VOUT: 359.8 um2 and 106.9 um drawn, less the PNP's well
dwell_vout 0 vout sky130_fd_pr__model__parasitic__diode_ps2nw area=333.06 pj=86.22
* VH: 313.2 um2 and 270.0 um drawn
dwell_vh 0 xtop.xcore.vh sky130_fd_pr__model__parasitic__diode_ps2nw area=313.23 pj=269.96
* HG: 18.9 um2 and 24.6 um drawn
dwell_hg 0 xtop.xcore.hg sky130_fd_pr__model__parasitic__diode_ps2nw area=18.88 pj=24.60
* well junctions, end
