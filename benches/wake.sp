mamcp wake-up from power-down
.param vdd=1.0 iload=100u vref=0.6 vstart=1 tramp=1n tload=0
.include macro.inc

* PD falls at 100 ns, from a discharged output
vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 102n 0)

.control
set num_threads=1
save v(vout) v(pg) v(pd) i(vsub) v(xtop.run) v(xtop.xcore.vh)
save v(xtop.xcore.n1) v(xtop.xcore.n2) v(xtop.xcore.n3)
* Stop when PG rises, or at 10.2 us, past the time that PG is allowed. Resume only while VOUT has not yet reached 2 V,
* up to 20.1 us, the time that reaching 2 V is allowed. The resume first deletes both stops, because a condition
* that has come true stays true and would halt the run again at its next point.
stop when v(pg) > 0.45
stop when time > 10.2u
tran 1n 20.1u
meas tran vout_sofar max v(vout)
if vout_sofar < 2.0
  delete all
  stop when v(vout) > 2.0
  resume
end
rusage time
write wake.raw
meas tran t_pd when v(pd)=0.45 fall=1
meas tran vout_max max v(vout)
meas tran q_sub integ i(vsub) from=$&t_pd
let substrate_charge_pc = q_sub*1e12
print substrate_charge_pc
if vout_max > 2.0
  meas tran t_2v when v(vout)=2.0 rise=1
  let t_2v_us = (t_2v - t_pd)*1e6
  print t_2v_us
else
  echo "VOUT never reached 2 V"
end

* lowest stage node from PD falling, and lowest VH from 2 us after RUN rises
meas tran n1_min min v(xtop.xcore.n1) from=$&t_pd
meas tran n2_min min v(xtop.xcore.n2) from=$&t_pd
meas tran n3_min min v(xtop.xcore.n3) from=$&t_pd
let node_min_v = n1_min
if n2_min < node_min_v
  let node_min_v = n2_min
end
if n3_min < node_min_v
  let node_min_v = n3_min
end
print node_min_v
meas tran run_max max v(xtop.run)
if run_max > 0.45
  meas tran t_run when v(xtop.run)=0.45 rise=1
  let t_vh = t_run + 2e-6
  let t_end = time[length(time)-1]
  if t_vh < t_end
    meas tran vh_min_v min v(xtop.xcore.vh) from=$&t_vh
  else
    echo "the run ended within 2 us of RUN rising"
  end
else
  echo "RUN never rose"
end

* Measure each event only where it happened, so that a run without it prints no figure rather than a stale one.
meas tran pg_max max v(pg)
if pg_max > 0.45
  meas tran t_pg when v(pg)=0.45 rise=1
  meas tran vout_at_pg_v find v(vout) when v(pg)=0.45 rise=1
  let t_pg_us = (t_pg - t_pd)*1e6
  print t_pg_us
else
  echo "power-good never rose"
end
.endc
.end
