mamcp_ctrl testbench
.param vdd=1.0
.param fclk=36e6
.param tper={1/fclk}
.param tpd_fall={4n+0.5*tper}
.param tglitch={5n+19.5*tper}
.param trise={5n+27.5*tper}
.param tfall={5n+40.5*tper}
.param trise2={5n+45.5*tper}
.param tpd_rise={5n+57.5*tper}
.param tclk_off={ceil(tpd_rise/tper)*tper + 10.5n}
.param tstop={tpd_rise + 300n}

* Supply with its bond wire
Vsup vsrc 0 {vdd}
Rsup vsrc vsup1 1
Lsup vsup1 vin 2n
Vload vload 0 {vdd}

* Clock, stopped low once power-down is back
Vckp ckp 0 PULSE(0 {vdd} 5n 1n 1n {0.5*tper-1n} {tper})
Vcken cken 0 PWL(0 1 {tclk_off} 1 {tclk_off+1n} 0)
Bck cks 0 V=v(ckp)*v(cken)
Rck cks clk 1k

* Power-down and bias ready
Vpd pds 0 PWL(0 {vdd} {tpd_fall} {vdd} {tpd_fall+2n} 0 {tpd_rise} 0 {tpd_rise+2n} {vdd})
Rpd pds pd 1k
Vrdy rdy 0 PWL(0 0 10n 0 12n {vdd})

* Comparator: a 5-clock glitch, then a real rise, a fall and a second rise
Vcmp cmp 0 PWL(0 0 {tglitch} 0 {tglitch+1n} {vdd} {tglitch+5*tper} {vdd} {tglitch+5*tper+1n} 0
+ {trise} 0 {trise+1n} {vdd} {tfall} {vdd} {tfall+1n} 0 {trise2} 0 {trise2+1n} {vdd})

Xdut vin 0 pd rdy clk cmp run pg mamcp_ctrl

* Stand-in for the RUN input of mamcp_phase
XLrp lrun run vload vload sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLrn lrun run 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Crun run 0 20f
Cpg pg 0 50f

.tran 1n {tstop}
.save v(clk) v(pd) v(run) v(pg) v(vsrc) i(vsup)

.control
set num_threads=1
run

* Read the thresholds and the clock grid
* Every stimulus edge falls half a period after a clock edge
meas tran vs find v(vsrc) at=1n
let vh = vs/2
meas tran tck0 when v(clk)=$&vh rise=1
meas tran tck1 when v(clk)=$&vh rise=2
let tp = tck1 - tck0
let tglitch = 5n + 19.5*tp
let trise = 5n + 27.5*tp
let tfall = 5n + 40.5*tp
let tpdr = 5n + 57.5*tp

* Count clock edges from power-down falling to RUN rising
meas tran tpd when v(pd)=$&vh fall=1
meas tran trun when v(run)=$&vh rise=1
let run_cycles = floor((trun - tck0)/tp) - floor((tpd - tck0)/tp)

* Check that a 5-clock pulse on CMP leaves PG low
meas tran pgmax max v(pg) from=$&tglitch to=$&trise
let pg_glitch = pgmax gt vh

* Count clock edges from CMP to PG, both ways
meas tran tpgr when v(pg)=$&vh rise=1
meas tran tpgf when v(pg)=$&vh fall=1
let pg_rise_cycles = floor((tpgr - tck0)/tp) - floor((trise - tck0)/tp)
let pg_fall_cycles = floor((tpgf - tck0)/tp) - floor((tfall - tck0)/tp)

* Time power-down rising to PG falling
meas tran tpdrise when v(pd)=$&vh rise=1
meas tran tpgoff when v(pg)=$&vh fall=2
let pg_pd_ns = 1e9*(tpgoff - tpdrise)

* Average the supply current while running, then in power-down
let ta = 30*tp
let tb = 38*tp
meas tran iavg avg i(vsup) from=$&ta to=$&tb
let tc = tpdr + 200n
let td = tpdr + 290n
meas tran iidle avg i(vsup) from=$&tc to=$&td
let iin_ua = -1e6*iavg
let iidle_na = -1e9*iidle

* Report the figures
echo "run_cycles = $&run_cycles"
echo "pg_rise_cycles = $&pg_rise_cycles"
echo "pg_fall_cycles = $&pg_fall_cycles"
echo "pg_glitch = $&pg_glitch"
echo "pg_pd_ns = $&pg_pd_ns"
echo "iin_ua = $&iin_ua"
echo "iidle_na = $&iidle_na"
.endc
.end
