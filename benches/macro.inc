* mamcp on its board
.include ../cells/mamcp_top.spice
.include substrate.inc

* supply through bond wire, ramped from vstart*vdd over tramp
vsrc vsrc 0 pwl(0 {vstart*vdd} {tramp} {vdd})
rvin vsrc vin_l 1
lvin vin_l vin 2n

* reference and power-down through their source impedances
vref vref_s 0 {vref}
rref vref_s vref 10k
rpd pd_s pd 1k

xtop vin 0 pd vref vout pg mamcp_top

* output capacitor and load sink, which falls to zero below 0.2 V and turns on at tload
cout vout 0 100p
vsense vout vload 0
bload vload 0 i={iload}*min(1, max(v(vload), 0)/0.2)*u(time-{tload})
cpg pg 0 50f
