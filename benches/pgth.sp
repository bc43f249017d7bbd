pgth: power-good threshold, hysteresis and wake-up state
.param vdd=1.0 vref=0.6

* Supply and reference
Vsup vsup 0 {vdd}
Rsup vsup vs1 1
Lsup vs1 vin 2n
Vref vrs 0 {vref}
Rref vrs vref 10k

* Power-down released at 5 us with VOUT between the thresholds
Vpd pds 0 PWL(0 {vdd} 5u {vdd} 5.002u 0)
Rpd pds pd 1k

* bias, the ICMP current released with PD
* The oscillator is held stopped, so that its gates load NBIAS and PBIAS without 400 us of ring to simulate.
Xbias vin 0 pd nbias pbias icmp rdy mamcp_bias
Xosc vin 0 vin nbias pbias clk mamcp_osc
Cclk clk 0 20f

* VOUT: 2.5 V during the wake-up check, 2.2 V to 2.75 V and back at 2.75 mV/us, then a 10 ns step to 2.65 V
Vout vos 0 PWL(0 2.5 25u 2.5 30u 2.2 230u 2.75 430u 2.2 440u 2.2 440.01u 2.65)
Rout vos vout 1k

* Flip-flop input, about 10 fF, on its own supply
Vlog vlog 0 {vdd}
XLP ffq cmp vlog vlog sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN ffq cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XDUT vin 0 pd vout vref icmp cmp mamcp_pg

.control
set num_threads=1
save v(vin) v(vout) v(cmp) i(Vsup) i(Vout)
tran 20n 450u
rusage time

echo "measuring the supply in power-down, with CMP low and with CMP high"
meas tran vin_avg avg v(vin) from=1u to=4u
let vhalf = vin_avg/2
meas tran iin_pd avg i(Vsup) from=1u to=4.5u
meas tran iin_low avg i(Vsup) from=20u to=25u
meas tran iin_high avg i(Vsup) from=220u to=240u

echo "checking CMP after power-down"
meas tran cmp_peak max v(cmp) from=5u to=25u
let cmp_after_pd = cmp_peak gt vhalf

echo "measuring the thresholds"
meas tran vout_at_rise_v find v(vout) when v(cmp)=$&vhalf rise=1 from=30u
meas tran vout_at_fall_v find v(vout) when v(cmp)=$&vhalf fall=1 from=30u
meas tran iout find i(Vout) when v(vout)=2.55 rise=1 from=30u

echo "timing CMP after a step through the rising threshold"
meas tran t_cross when v(vout)=$&vout_at_rise_v rise=1 from=435u
meas tran t_cmp when v(cmp)=$&vhalf rise=1 from=435u
let cmp_delay_us = (t_cmp - t_cross)*1e6

let hysteresis_mv = (vout_at_rise_v - vout_at_fall_v)*1000
let iin_ua = -1e6*((iin_low lt iin_high)*iin_low + (iin_low ge iin_high)*iin_high)
let iin_pd_ua = -iin_pd*1e6
let iout_ua = -iout*1e6
print cmp_after_pd hysteresis_mv iin_ua iin_pd_ua iout_ua cmp_delay_us
.endc
.end
