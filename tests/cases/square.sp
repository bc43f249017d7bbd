square wave of known ripple
* The tests run it with ngspice in a scratch folder, where it writes square.raw.
* VOUT is a 3.00 to 3.08 V square wave at 25 MHz, high for 30 % of each period, and CLK its clock.
vclk clk 0 pulse(0 1 0 0.1n 0.1n 11.9n 40n)
vout vout 0 pulse(3.08 3.00 12n 0.1n 0.1n 27.9n 40n)
vsrc vin 0 1.0
rload vin 0 2k
.control
set num_threads=1
tran 0.1n 400n
write square.raw v(clk) v(vout) i(vsrc)
.endc
.end
