mamcp sequencer and its clock divider
.param vdd=1.0
.param fclk=41e6
.param tper={1/fclk}
.param tdiv={8*tper}
* The divided clock rises on the fourth oscillator edge after the clear ends, then every eighth one.
.param tedge0={5n+4*tper}
.param tpd_fall={4n+0.5*tper}
.param tglitch={tedge0+6*tdiv-1.5*tper}
.param trise={tedge0+8*tdiv+4*tper}
.param tfall={tedge0+16*tdiv+4*tper}
.param trise2={tedge0+22*tdiv+4*tper}
.param tpd_rise={tedge0+28*tdiv+4*tper}
.param tclk_off={ceil(tpd_rise/tper)*tper + 10.5n}
.param tstop={tpd_rise + 600n}

* supply with its bond wire
Vsup vsrc 0 {vdd}
Rsup vsrc vsup1 1
Lsup vsup1 vin 2n
Vload vload 0 {vdd}

* oscillator stand-in at its highest frequency (tt, 0.9 V), stopped low once power-down is back
Vckp ckp 0 PULSE(0 {vdd} 5n 1n 1n {0.5*tper-1n} {tper})
Vcken cken 0 PWL(0 1 {tclk_off} 1 {tclk_off+1n} 0)
Bck cks 0 V=v(ckp)*v(cken)
Rck cks clk 1k

* power-down, and bias ready falling after it as the bias stops
Vpd pds 0 PWL(0 {vdd} {tpd_fall} {vdd} {tpd_fall+2n} 0 {tpd_rise} 0 {tpd_rise+2n} {vdd})
Rpd pds pd 1k
Vrdy rdy 0 PWL(0 0 10n 0 12n {vdd} {tpd_rise+200n} {vdd} {tpd_rise+202n} 0)

* comparator: a glitch over one sample, then a rise, a fall and a second rise
Vcmp cmp 0 PWL(0 0 {tglitch} 0 {tglitch+1n} {vdd} {tglitch+3*tper} {vdd} {tglitch+3*tper+1n} 0
+ {trise} 0 {trise+1n} {vdd} {tfall} {vdd} {tfall+1n} 0 {trise2} 0 {trise2+1n} {vdd}
+ {tpd_rise+200n} {vdd} {tpd_rise+201n} 0)

Xdiv vin 0 pd rdy clk clkd mamcp_div
Xdut vin 0 pd rdy clkd cmp run pg mamcp_ctrl

* stand-in for the RUN input of mamcp_phase
XLrp lrun run vload vload sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLrn lrun run 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Crun run 0 20f
Cpg pg 0 50f
Cclkd clkd 0 10f

.tran 1n {tstop}
.save v(clkd) v(pd) v(run) v(pg) v(vsrc) i(vsup)

.control
set num_threads=1
run

* read the thresholds and the divided clock's grid
meas tran vs find v(vsrc) at=1n
let vh = vs/2
meas tran tpd when v(pd)=$&vh fall=1
meas tran td0 when v(clkd)=$&vh rise=1
meas tran td1 when v(clkd)=$&vh rise=2
let tdiv = td1 - td0
let clkd_first_ns = 1e9*(td0 - tpd)

* count divided clock edges from power-down falling to RUN rising
meas tran trun when v(run)=$&vh rise=1
let run_cycles = floor((trun - td0)/tdiv) + 1

* check that a pulse over one sample leaves PG low
let tglitch = td0 + 6*tdiv - 0.1*tdiv
let tclean = td0 + 10.5*tdiv
meas tran pgmax max v(pg) from=$&tglitch to=$&tclean
let pg_glitch = pgmax gt vh

* count divided clock edges from CMP to PG, both ways
let trise = td0 + 8*tdiv + 0.5*tdiv
let tfall = td0 + 16*tdiv + 0.5*tdiv
meas tran tpgr when v(pg)=$&vh rise=1
meas tran tpgf when v(pg)=$&vh fall=1
let pg_rise_cycles = floor((tpgr - td0)/tdiv) - floor((trise - td0)/tdiv)
let pg_fall_cycles = floor((tpgf - td0)/tdiv) - floor((tfall - td0)/tdiv)

* time the outputs after their clock edge
let run_delay_ns = 1e9*(trun - td0 - (run_cycles - 1)*tdiv)
let pg_delay_ns = 1e9*(tpgr - td0 - floor((tpgr - td0)/tdiv)*tdiv)

* time power-down rising to PG falling
meas tran tpdrise when v(pd)=$&vh rise=1
meas tran tpgoff when v(pg)=$&vh fall=2
let pg_pd_ns = 1e9*(tpgoff - tpdrise)

* average the supply current while running, then in power-down
let ta = td0 + 10*tdiv
let tb = td0 + 14*tdiv
meas tran iavg avg i(vsup) from=$&ta to=$&tb
let tc = tpdrise + 400n
let td = tpdrise + 590n
meas tran iidle avg i(vsup) from=$&tc to=$&td
let iin_ua = -1e6*iavg
let iidle_na = -1e9*iidle

* report the figures
echo "clkd_first_ns = $&clkd_first_ns"
echo "run_cycles = $&run_cycles"
echo "pg_rise_cycles = $&pg_rise_cycles"
echo "pg_fall_cycles = $&pg_fall_cycles"
echo "pg_glitch = $&pg_glitch"
echo "run_delay_ns = $&run_delay_ns"
echo "pg_delay_ns = $&pg_delay_ns"
echo "pg_pd_ns = $&pg_pd_ns"
echo "iin_ua = $&iin_ua"
echo "iidle_na = $&iidle_na"
.endc
.end
