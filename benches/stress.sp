mamcp terminal stress, wake-up and steady state
.param vdd=1.1 iload=0 vref=0.6 vstart=1 tramp=1n tload=0
.include macro.inc

* wake from power-down with no load, then run on to steady state
vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 102n 0)

.control
set num_threads=1
tran 1n 6u
rusage time
write stress.raw
.endc
.end
