* Boot oscillator, enable at a held trim code other than 8
.include ../spice/boot_osc.spice
.include stimulus.spice

Vvdd vdd 0 {vdd}

* Enable at 5 ns
Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd})
Vpd pd_source 0 0

xdut iref vref en pd trim3 trim2 trim1 trim0 clk vdd 0 boot_osc

* Start the latch in phase B, the state that en low holds
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

* A 50 ps step limit is ample for a first edge and a cycle error judged in nanoseconds and percent
.save v(clk) v(en) i(vvdd)
.tran 10p 450n 0 50p

.control
* Hold code 2, which the calibration keeps at the slow corner, as every enable after lock does
alterparam code=2
reset
run
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(clk) v(en) i(vvdd)
.endc

.end
