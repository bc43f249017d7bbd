mamcp bias reference start-up and current
.param vdd=1.0

* wake case: steady supply, PD falls at 0.5 us and rises again at 4 us
VSUPA supa 0 {vdd}
RSUPA supa supa1 1
LSUPA supa1 vina 2n
VPDA pdsrca 0 PULSE({vdd} 0 0.5u 2n 2n 3.5u 200u)
RPDA pdsrca pda 1k
XBIASA vina 0 pda nbiasa pbiasa icmpa rdya mamcp_bias
XOSCA vina 0 pda nbiasa pbiasa clka mamcp_osc
VICMPA icmpa icmpda 0
XMCA icmpda icmpda 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-up case: supply ramps from 0 over 100 us with PD low
* The oscillator is held stopped here so that 100 us of ring edges do not dominate the run time.
* Its starving gates still load NBIAS and PBIAS as in operation.
VSUPB supb 0 PWL(0 0 100u {vdd})
RSUPB supb supb1 1
LSUPB supb1 vinb 2n
XBIASB vinb 0 0 nbiasb pbiasb icmpb rdyb mamcp_bias
XOSCB vinb 0 vinb nbiasb pbiasb clkb mamcp_osc
VICMPB icmpb icmpdb 0
XMCB icmpdb icmpdb 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(pda) v(supa) v(clka) i(VSUPA) i(VICMPA) i(VICMPB)
tran 2n 104u
rusage time

* wake: final current and start time
meas tran vsup find v(supa) at=0.4u
let vmid = vsup/2
meas tran i_final find i(VICMPA) at=3.5u
let icmp_ua = i_final*1e6
let i90 = 0.9*i_final
meas tran t_pd when v(pda)=vmid fall=1
meas tran t_90 when i(VICMPA)=i90 rise=1
let t_start_us = (t_90 - t_pd)*1e6
print icmp_ua t_start_us

* wake: overshoot after PD falls, and the ripple left by the running oscillator
* The overshoot is taken against the steady-state peak, so that the ripple coupled from the ring
* through PBIAS is not counted as overshoot. The ripple is printed on its own.
meas tran i_peak max i(VICMPA) from=0.5u to=2u
meas tran i_late_max max i(VICMPA) from=2.5u to=3.5u
meas tran i_late_min min i(VICMPA) from=2.5u to=3.5u
let overshoot_pct = 100*(i_peak/i_late_max - 1)
let icmp_ripple_pct = 100*(i_late_max - i_late_min)/i_final
print overshoot_pct icmp_ripple_pct

* supply current of bias and oscillator over whole clock periods
meas tran t_a when v(clka)=vmid rise=1 td=2.5u
meas tran t_b when v(clka)=vmid rise=21 td=2.5u
meas tran i_avg avg i(VSUPA) from=t_a to=t_b
let iin_ua = -i_avg*1e6
print iin_ua

* power-up: time from the end of the ramp to the last crossing of 90 %
* The time is clamped at zero with max() because a current that is already there reads as a
* negative time, which would pass a maximum by its sign alone.
meas tran i_final_ramp find i(VICMPB) at=104u
let i90_ramp = 0.9*i_final_ramp
meas tran t_90_ramp when i(VICMPB)=i90_ramp cross=last
let t_start_ramp_us = max(0, (t_90_ramp - 100e-6)*1e6)
print t_start_ramp_us
.endc
.end
