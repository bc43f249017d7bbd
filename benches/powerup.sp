mamcp power-up with power-good set
.param vdd=1.0 iload=100u vref=0.6 vstart=0.45 tramp=5.5u tload=0
.include macro.inc

* PD held low while VIN ramps up at vdd per 10 us
vpd pd_s 0 0

* The run starts where the ramp reaches 0.45 VIN, with the power-good flip-flop set (its output net pg_q high
* and the slave node behind it low), the worst state in which the logic can wake.
.ic v(xtop.xctrl.pg_q)={vstart*vdd} v(xtop.xctrl.xpg_q__dffe_pn0p_.a_1283_21#)=0
+ v(xtop.xctrl.xpg_q__dffe_pn0p_.a_1108_47#)={vstart*vdd}

.control
set num_threads=1
save v(vout) v(pg) v(vin) v(xtop.xctrl.pg_q)
stop when v(pg) > 0.45
tran 1n 25u
rusage time
meas tran pg_q_start find v(xtop.xctrl.pg_q) at=0
echo "pg_q_start_v = $&pg_q_start"
meas tran vout_at_pg_v find v(vout) when v(pg)=0.45 rise=1
.endc
.end
