mamcp pump, steady state
.param vdd=1.0 iload=100u vref=0.6 vstart=1 tramp=1n tload=0
.include macro.inc

* wake from power-down with the load attached
* Nothing is preset, because preset stage nodes hide a low state with S4 held on.
vpd pd_s 0 pwl(0 {vdd} 50n {vdd} 52n 0)

.control
set num_threads=1
save v(vout) i(vsrc) i(vsense) i(vsub) v(xtop.p1) v(vin) v(xtop.xcore.n1) v(xtop.xcore.n2) v(xtop.xcore.n3)
save v(xtop.xcore.vh) v(xtop.xcore.k4) v(xtop.xcore.gh1) v(xtop.xcore.gl1)
.endc
.include settle.inc
.end
