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
