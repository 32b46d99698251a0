* Boot oscillator, supply current in power-down and standby
.include ../spice/boot_osc.spice
.include stimulus.spice

Vvdd vdd 0 {vdd}

* Run from 5 ns and power down at 60 ns; standby=1 holds en and pd low instead
.param standby=0
Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd*(1-standby)})
Vpd pd_source 0 pwl(0 0 60n 0 60.1n {vdd*(1-standby)})

* Cancel the bench source from 150 ns when source_off is 1, as the system turns it off in power-down
.param source_off=1
Istop iref vdd pwl(0 0 150n 0 151n {20u*source_off})

xdut iref vref en pd trim3 trim2 trim1 trim0 clk vdd 0 boot_osc

* Start the latch in phase B, the state that en low holds
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

* The gates that power-down pulls to vdd charge within a few hundred ns, so the current is averaged
* from 1.5 us on. A 1 ns step limit keeps the idle part of the run short.
.save v(clk) v(pd) v(iref) i(vvdd)
.tran 10p 2u 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata pd_current_off.txt v(clk) v(pd) v(iref) i(vvdd)

* Repeat with the bench source left on
alterparam source_off=0
reset
run
wrdata pd_current_on.txt v(clk) v(pd) v(iref) i(vvdd)

* Repeat in standby, for the datasheet
alterparam standby=1
reset
run
wrdata standby_current.txt v(clk) v(pd) v(iref) i(vvdd)
.endc

.end
