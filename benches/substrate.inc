* switch substrate PNPs

* Each switch's FROM diffusion in its stage well is the emitter of a vertical PNP whose collector is the substrate.
* The MOS model leaves it out, and the core leaves out the switch's own junction on that side, so that forward
* junction current splits as it does in silicon. m=100 matches the saturation current of the 14.5 um2 junction.
* vsub only measures the charge lost to the substrate.
vsub sub 0 0
xq1 sub xtop.xcore.n1 vin sky130_fd_pr__pnp_05v5_W3p40L3p40 m=100
xq2 sub xtop.xcore.n2 xtop.xcore.n1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=100
xq3 sub xtop.xcore.n3 xtop.xcore.n2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=100
xq4 sub vout xtop.xcore.n3 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=100
