mamcp_phase testbench
.param vdd=1.0
.param fclk=36e6
.param duty=0.5
.param tper={1/fclk}
.param trun=95.3n
.param tstop_run=1300n
.param tclk_off={ceil((tstop_run+300n)/tper)*tper + 1.5n}

* Supply with its bond wire
Vsup vsrc 0 {vdd}
Rsup vsrc vsup1 1
Lsup vsup1 vin 2n
Vload vload 0 {vdd}

* Clock, stopped low later as the oscillator is in power-down
Vckp ckp 0 PULSE(0 {vdd} 5n 1n 1n {duty*tper-1n} {tper})
Vcken cken 0 PWL(0 1 {tclk_off} 1 {tclk_off+1n} 0)
Bck cks 0 V=v(ckp)*v(cken)
Rck cks clk 1k

* Run request, not aligned with the clock
Vrun runs 0 PWL(0 0 {trun} 0 {trun+1n} {vdd} {tstop_run} {vdd} {tstop_run+1n} 0)
Rrun runs run 1k

Xdut vin 0 clk run p1 p2 g1 g2 mamcp_phase

* Stand-ins for the pump core input stages
* pfet_01v8_lvt has no model below 0.35 um, so the pull-ups use that length
XLp1a lp1a p1 vload vload sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLn1a lp1a p1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLp1b lp1b p1 vload vload sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLn1b lp1b p1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw1 p1 0 50f
XLp2 lp2 p2 vload vload sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLn2 lp2 p2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw2 p2 0 50f
XLpg1 lg1 g1 vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLng1 lg1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwg1 g1 0 20f
XLpg2 lg2 g2 vload vload sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLng2 lg2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwg2 g2 0 20f

.control
set num_threads=1
save p1 p2 g1 g2 run vsrc i(vsup) xdut.clr
tran 0.5n 4u
rusage time

* Read the thresholds from the supply
meas tran vs find v(vsrc) at=1n
let vh = vs/2
let vlo = vs*0.1
let vhi = vs*0.9
meas tran tstop_run when v(run)=$&vh fall=1

* Measure the gaps at the first and at the fifth pulse pair
meas tran gpp_1 trig v(p1) val=$&vh fall=1 targ v(p2) val=$&vh rise=1
meas tran gpp_5 trig v(p1) val=$&vh fall=5 targ v(p2) val=$&vh rise=5
meas tran gqp_1 trig v(p2) val=$&vh fall=1 targ v(p1) val=$&vh rise=2
meas tran gqp_5 trig v(p2) val=$&vh fall=5 targ v(p1) val=$&vh rise=6
meas tran ld1_1 trig v(p1) val=$&vh rise=1 targ v(g1) val=$&vh rise=1
meas tran ld1_5 trig v(p1) val=$&vh rise=5 targ v(g1) val=$&vh rise=5
meas tran lg1_1 trig v(g1) val=$&vh fall=1 targ v(p1) val=$&vh fall=1
meas tran lg1_5 trig v(g1) val=$&vh fall=5 targ v(p1) val=$&vh fall=5
meas tran ld2_1 trig v(p2) val=$&vh rise=1 targ v(g2) val=$&vh rise=1
meas tran ld2_5 trig v(p2) val=$&vh rise=5 targ v(g2) val=$&vh rise=5
meas tran lg2_1 trig v(g2) val=$&vh fall=1 targ v(p2) val=$&vh fall=1
meas tran lg2_5 trig v(g2) val=$&vh fall=5 targ v(p2) val=$&vh fall=5

* Keep the worse of the two
let gap_p1p2_ns = 1e9*min(gpp_1, gpp_5)
let gap_p2p1_ns = 1e9*min(gqp_1, gqp_5)
let lead_g1_ns = 1e9*min(ld1_1, ld1_5)
let lag_g1_ns = 1e9*min(lg1_1, lg1_5)
let lead_g2_ns = 1e9*min(ld2_1, ld2_5)
let lag_g2_ns = 1e9*min(lg2_1, lg2_5)
let max_gap_ns = 1e9*max(max(max(gpp_1, gpp_5), max(gqp_1, gqp_5)), max(max(max(ld1_1, ld1_5), max(lg1_1, lg1_5)), max(max(ld2_1, ld2_5), max(lg2_1, lg2_5))))
let min_gap_ns = min(min(gap_p1p2_ns, gap_p2p1_ns), min(min(lead_g1_ns, lag_g1_ns), min(lead_g2_ns, lag_g2_ns)))

* Compare the first and last pulses with a steady one
meas tran wp1_1 trig v(p1) val=$&vh rise=1 targ v(p1) val=$&vh fall=1
meas tran wp1_5 trig v(p1) val=$&vh rise=5 targ v(p1) val=$&vh fall=5
meas tran wp1_l trig v(p1) val=$&vh rise=last targ v(p1) val=$&vh fall=last
meas tran wp2_1 trig v(p2) val=$&vh rise=1 targ v(p2) val=$&vh fall=1
meas tran wp2_5 trig v(p2) val=$&vh rise=5 targ v(p2) val=$&vh fall=5
meas tran wp2_l trig v(p2) val=$&vh rise=last targ v(p2) val=$&vh fall=last
meas tran wg1_1 trig v(g1) val=$&vh rise=1 targ v(g1) val=$&vh fall=1
meas tran wg1_5 trig v(g1) val=$&vh rise=5 targ v(g1) val=$&vh fall=5
meas tran wg1_l trig v(g1) val=$&vh rise=last targ v(g1) val=$&vh fall=last
meas tran wg2_1 trig v(g2) val=$&vh rise=1 targ v(g2) val=$&vh fall=1
meas tran wg2_5 trig v(g2) val=$&vh rise=5 targ v(g2) val=$&vh fall=5
meas tran wg2_l trig v(g2) val=$&vh rise=last targ v(g2) val=$&vh fall=last
let g1_width_ns = 1e9*wg1_5
let g2_width_ns = 1e9*wg2_5
let runt_ratio = min(min(min(wp1_1, wp1_l)/wp1_5, min(wp2_1, wp2_l)/wp2_5), min(min(wg1_1, wg1_l)/wg1_5, min(wg2_1, wg2_l)/wg2_5))

* Look for glitches before the first pulse and after the last one
meas tran tfirst when v(p1)=$&vh rise=1
meas tran tlast when v(p2)=$&vh fall=last
let ta = tfirst - 2n
let tb = tlast + 2n
meas tran pk1a max v(p1) from=0 to=$&ta
meas tran pk2a max v(p2) from=0 to=$&ta
meas tran pk3a max v(g1) from=0 to=$&ta
meas tran pk4a max v(g2) from=0 to=$&ta
meas tran pk1b max v(p1) from=$&tb to=4u
meas tran pk2b max v(p2) from=$&tb to=4u
meas tran pk3b max v(g1) from=$&tb to=4u
meas tran pk4b max v(g2) from=$&tb to=4u
let idle_peak_v = max(max(max(pk1a, pk2a), max(pk3a, pk4a)), max(max(pk1b, pk2b), max(pk3b, pk4b)))

* Check the edges at the loads
meas tran trp1 trig v(p1) val=$&vlo rise=5 targ v(p1) val=$&vhi rise=5
meas tran tfp1 trig v(p1) val=$&vhi fall=5 targ v(p1) val=$&vlo fall=5
meas tran trp2 trig v(p2) val=$&vlo rise=5 targ v(p2) val=$&vhi rise=5
meas tran tfp2 trig v(p2) val=$&vhi fall=5 targ v(p2) val=$&vlo fall=5
meas tran trg1 trig v(g1) val=$&vlo rise=5 targ v(g1) val=$&vhi rise=5
meas tran tfg1 trig v(g1) val=$&vhi fall=5 targ v(g1) val=$&vlo fall=5
meas tran trg2 trig v(g2) val=$&vlo rise=5 targ v(g2) val=$&vhi rise=5
meas tran tfg2 trig v(g2) val=$&vhi fall=5 targ v(g2) val=$&vlo fall=5
let edge_max_ns = 1e9*max(max(max(trp1, tfp1), max(trp2, tfp2)), max(max(trg1, tfg1), max(trg2, tfg2)))

* Average the supply current over eight cycles, then once idle
meas tran t4 when v(p1)=$&vh rise=4
meas tran t12 when v(p1)=$&vh rise=12
meas tran iavg avg i(vsup) from=$&t4 to=$&t12
meas tran tclr when v(xdut.clr)=$&vh rise=1 from=$&tstop_run
let tclr_us = 1e6*(tclr-tstop_run)
meas tran iidle avg i(vsup) from=3.6u to=4u
let iin_ua = -1e6*iavg
let iidle_na = -1e9*iidle

* Report the figures
echo "gap_p1p2_ns = $&gap_p1p2_ns"
echo "gap_p2p1_ns = $&gap_p2p1_ns"
echo "lead_g1_ns = $&lead_g1_ns"
echo "lag_g1_ns = $&lag_g1_ns"
echo "lead_g2_ns = $&lead_g2_ns"
echo "lag_g2_ns = $&lag_g2_ns"
echo "min_gap_ns = $&min_gap_ns"
echo "max_gap_ns = $&max_gap_ns"
echo "g1_width_ns = $&g1_width_ns"
echo "g2_width_ns = $&g2_width_ns"
echo "runt_ratio = $&runt_ratio"
echo "idle_peak_v = $&idle_peak_v"
echo "edge_max_ns = $&edge_max_ns"
echo "iin_ua = $&iin_ua"
echo "iidle_na = $&iidle_na"
echo "tclr_us = $&tclr_us"
.endc
.end
