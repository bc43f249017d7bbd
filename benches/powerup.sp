mamcp power-up with power-good set
.param vdd=1.0 iload=100u vref=0.6 vstart=0 tramp=10u tload=0
.include macro.inc

* PD held low while VIN ramps up from zero
vpd pd_s 0 0

.control
set num_threads=1
save v(vout) v(pg) v(vin)
stop when v(pg) > 0.45
tran 0.2n 25u
meas tran vout_at_pg_v find v(vout) when v(pg)=0.45 rise=1
.endc
.end
