mamcp power-down current
.param vdd=1.1 iload=0 vref=0.6 vstart=1 tramp=1n tload=0
.include macro.inc

* held in power-down
vpd pd_s 0 {vdd}

.control
set num_threads=1
save i(vsrc) v(vout) v(xtop.xcore.b1) v(xtop.xcore.b2) v(xtop.xcore.b3)
tran 1n 3u
rusage time
meas tran iin avg i(vsrc) from=2u to=3u
let iin_ua = -iin*1e6
print iin_ua

* highest bottom plate in power-down
meas tran b1_max max v(xtop.xcore.b1) from=2u to=3u
meas tran b2_max max v(xtop.xcore.b2) from=2u to=3u
meas tran b3_max max v(xtop.xcore.b3) from=2u to=3u
let plate_max_v = b1_max
if b2_max > plate_max_v
  let plate_max_v = b2_max
end
if b3_max > plate_max_v
  let plate_max_v = b3_max
end
print plate_max_v

* output level, released in power-down
meas tran vout_pd_v avg v(vout) from=2u to=3u
.endc
.end
