mamcp power-up with power-good set
.param vdd=1.0 iload=100u vref=0.6 vstart=0.45 tramp=5.5u tload=0
.include macro.inc

* PD held low while VIN ramps up at vdd per 10 us
vpd pd_s 0 0

* The run starts where the ramp reaches 0.45 VIN, the lowest supply at which a flip-flop holds its state, with
* the PG flip-flop set. Below that no logic state exists to set.
.ic v(xtop.xctrl.pgq)={vstart*vdd} v(xtop.xctrl.pgqb)=0 v(xtop.xctrl.xpgq.sl)=0

.control
set num_threads=1
save v(vout) v(pg) v(vin)
stop when v(pg) > 0.45
tran 1n 25u
rusage time
meas tran vout_at_pg_v find v(vout) when v(pg)=0.45 rise=1
.endc
.end
