mamcp core with bench phases
.param vdd=1.0 iload=100u period=56n gap=2n lead=3n vout0=3.4 tavg=2u

* supply through bond wire
vsrc vsrc 0 {vdd}
rvin vsrc vin_l 1
lvin vin_l vin 2n

* plate and gate phases
vp1 p1 0 pulse(0 {vdd} 0 0.3n 0.3n {period/2-gap-0.3n} {period})
vp2 p2 0 pulse(0 {vdd} {period/2} 0.3n 0.3n {period/2-gap-0.3n} {period})
vg1 g1 0 pulse(0 {vdd} {lead} 0.3n 0.3n {period/2-gap-2*lead-0.3n} {period})
vg2 g2 0 pulse(0 {vdd} {period/2+lead} 0.3n 0.3n {period/2-gap-2*lead-0.3n} {period})

xcore vin 0 run p1 p2 g1 g2 vout mamcp_core
vrun run 0 {vdd}

* estimated strays
cn1 xcore.n1 0 0.3p
cn2 xcore.n2 0 0.3p
cn3 xcore.n3 0 0.3p
cb1 xcore.b1 0 0.36p
cb2 xcore.b2 0 0.36p
cb3 xcore.b3 0 0.36p

* output load
cout vout 0 100p
bload vout 0 i={iload*min(1, max(v(vout), 0)/0.2)}

.ic v(vout)={vout0} v(xcore.vh)={2*vdd} v(xcore.n1)={1.5*vdd} v(xcore.n2)={2.5*vdd} v(xcore.n3)={3.5*vdd}

.meas tran vout_mean_v avg v(vout) from={tavg} to={tavg+0.996u}
.meas tran iin_avg avg i(vsrc) from={tavg} to={tavg+0.996u}
.meas tran vh_v avg v(xcore.vh) from={tavg} to={tavg+0.996u}

.tran 0.1n {tavg+1u}

.control
set num_threads=1
save vout vin vsrc#branch xcore.n1 xcore.n2 xcore.n3 xcore.vh xcore.k1 xcore.k2 xcore.k3 xcore.k4 xcore.b1 xcore.b2 xcore.gl1 xcore.gl2 xcore.gh1 xcore.q1 xcore.q3 p1 p2 g1 g2 @m.xcore.xs1.xs.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xs2.xs.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xs3.xs.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xs4.xs.msky130_fd_pr__pfet_g5v0d10v5[id]
run
write core.raw
.endc
.end
