pump signals of known keeper offset, gate-rail dip and substrate charge
* The tests run it with ngspice in a scratch folder, where it writes pump_windows.raw.
* The pump period is 45 ns, so the pump measurement averages over 22 whole periods, from 991 to 1981 ns.
* S4 is held off from 20.9 ns into each period (GL1 within 0.2 V of VH) to 5.05 ns into the next (GH1 above 0.2 V).
* VOUT is 3.00 V with 20 mV of ripple, 100 uA out of it and 500 uA into the input.

* plate phase, rising at 1 ns into every period
vp1 xtop.p1 0 pulse(0 1 1n 0.1n 0.1n 22.4n 45n)
vg1 xtop.g1 0 pulse(0 1 4n 0.1n 0.1n 15.9n 45n)

* gate line low from 7.5 to 20.5 ns, the S2 keeper phase high from 5.25 to 19.75 ns, so that it falls first
vgh1 xtop.xcore.gh1 0 pulse(0 2 5n 0.5n 0.5n 14n 45n)
vgl1 xtop.xcore.gl1 0 pulse(2 0 7n 1n 1n 12n 45n)

* gate rail at 2.0 V, 0.3 V lower at 500 ns before the averaging window and 0.15 V lower at 1500 ns inside it
vh0 rail 0 2.0
vdeep dip rail pwl(0 0 490n 0 500n -0.3 510n 0)
vshallow xtop.xcore.vh dip pwl(0 0 1490n 0 1500n -0.15 1510n 0)

* output and load
vout vout 0 pulse(3.0 3.02 1n 0.1n 0.1n 22.4n 45n)
vsense vout vload 0
iload vload 0 100u
vsrc vin 0 1.0
rin vin 0 2k

* S4 gate 50 mV above VOUT, 1.25 V below it while kicked, and a 200 mV dip at 34 ns inside the off window
vkick kick vout pulse(0.05 -1.25 7n 1n 1n 12n 45n)
vdip xtop.xcore.k4 kick pulse(0 -0.2 32n 2n 2n 0.01n 45n)

* substrate current, 0.3 pC once a period against 4.5 pC of load charge
vsub sub 0 0
isub 0 sub pulse(0 0.3m 10n 0.2n 0.2n 0.8n 45n)

.control
set num_threads=1
tran 0.1n 2u
write pump_windows.raw v(xtop.p1) v(xtop.g1) v(xtop.xcore.gh1) v(xtop.xcore.gl1) v(xtop.xcore.vh) v(vout)
+ v(xtop.xcore.k4) v(vin) i(vsense) i(vsrc) i(vsub)
.endc
.end
