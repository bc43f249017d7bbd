mamcp power-down current
.param vdd=1.1 iload=0 vref=0.6 vstart=1 tramp=1n tload=0
.include macro.inc

* held in power-down
vpd pd_s 0 {vdd}

.control
set num_threads=1
save i(vsrc)
tran 1n 3u
rusage time
meas tran iin avg i(vsrc) from=2u to=3u
let iin_ua = -iin*1e6
print iin_ua
.endc
.end
