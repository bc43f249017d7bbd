mamcp pump, steady state
.param vdd=1.0 iload=100u vref=0.6 vstart=1 tramp=1n tload=2.5u
.include macro.inc

* wake from power-down, then load once the pump runs
vpd pd_s 0 pwl(0 {vdd} 50n {vdd} 52n 0)
.ic v(vout)=3.3

.control
set num_threads=1
save v(vout) i(vsrc) i(vsense) v(xtop.p1) v(vin) v(xtop.xcore.n1) v(xtop.xcore.n2) v(xtop.xcore.n3)
+ @m.xtop.xcore.xs1.xs.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xtop.xcore.xs2.xs.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xtop.xcore.xs3.xs.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xtop.xcore.xs4.xs.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 1n 5.5u
rusage time
write pump.raw
.endc
.end
