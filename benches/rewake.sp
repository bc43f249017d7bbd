mamcp wake-up with VOUT between the power-good thresholds
.param vdd=1.0 iload=0 vref=0.6 vstart=1 tramp=1n tload=0 vpreset=2.5
.include macro.inc

* PD falls at 100 ns with VOUT left between the falling and the rising threshold
vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 102n 0)
.ic v(vout)={vpreset}

.control
set num_threads=1
save v(vout) v(pg) v(pd)
stop when v(pg) > 0.45
tran 1n 15u
rusage time
meas tran vout_at_pg_v find v(vout) when v(pg)=0.45 rise=1
.endc
.end
