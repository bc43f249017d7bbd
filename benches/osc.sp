mamcp oscillator with its bias
.param vdd=1.0

* supply and power-down
VSUP sup 0 {vdd}
RSUP sup sup1 1
LSUP sup1 vin 2n
VPD pdsrc 0 PULSE({vdd} 0 0.5u 2n 2n 10u 20u)
RPD pdsrc pd 1k

* blocks
XBIAS vin 0 pd nbias pbias icmp rdy mamcp_bias
XOSC vin 0 pd nbias pbias clk mamcp_osc

* comparator input stand-in
VICMP icmp icmpd 0
XMC icmpd icmpd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock load stand-in
* The kit has no pfet_01v8_lvt bin below l=0.35, so the load PMOS uses that length.
XLP clkb clk vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN clkb clk 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL clk 0 20f

.control
set num_threads=1
save v(clk) v(pd) v(sup) i(VSUP)
tran 0.1n 2.4u

* thresholds
meas tran vsup find v(sup) at=0.4u
let vmid = vsup/2
let vlow = vsup*0.1
let vhigh = vsup*0.9

* start
meas tran t_pd when v(pd)=vmid fall=1
meas tran t_edge when v(clk)=vmid rise=1
let t_first_edge_us = (t_edge - t_pd)*1e6
print t_first_edge_us

* frequency and duty over ten periods after settling
meas tran t_a when v(clk)=vmid rise=1 td=1.6u
meas tran t_b when v(clk)=vmid rise=11 td=1.6u
meas tran t_fa when v(clk)=vmid fall=1 td=1.6u
let period = (t_b - t_a)/10
let f_mhz = 1e-6/period
let t_high = t_fa - t_a
if t_high < 0
  let t_high = t_high + period
end
let duty_pct = 100*t_high/period
print f_mhz duty_pct

* edges into the load
meas tran t_rise trig v(clk) val=vlow rise=2 td=1.6u targ v(clk) val=vhigh rise=2 td=1.6u
meas tran t_fall trig v(clk) val=vhigh fall=2 td=1.6u targ v(clk) val=vlow fall=2 td=1.6u
let t_rise_ns = t_rise*1e9
let t_fall_ns = t_fall*1e9
print t_rise_ns t_fall_ns

* supply current over whole periods
meas tran i_avg avg i(VSUP) from=t_a to=t_b
let iin_ua = -i_avg*1e6
print iin_ua
.endc
.end
