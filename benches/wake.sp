* Boot oscillator, wake-up from power-down with en high
.include ../spice/boot_osc.spice
.include stimulus.spice

Vvdd vdd 0 {vdd}

* Hold en high and release pd at 20 ns; asleep=0 runs the same deck without power-down
* The run without power-down raises en at 5 ns, because an oscillator that runs at the operating
* point has no DC solution.
.param asleep=1
Ven en_source 0 pwl(0 {asleep*vdd} 5n {asleep*vdd} 5.1n {vdd})
Vpd pd_source 0 pwl(0 {asleep*vdd} 20n {asleep*vdd} 20.1n 0)

xdut iref vref en pd trim3 trim2 trim1 trim0 clk vdd 0 boot_osc

* Start the latch in phase B, the state that power-down holds
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

* Stop about ten cycles after the 2 us mark, even at 40 MHz
* A 100 ps step limit keeps the long run short, and the settled run below uses the same limit, so
* that both give their periods alike.
.save v(clk) v(pd)
.tran 10p 2290n 0 100p

.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(clk) v(pd)

* Take the final frequency from a run that starts with the bias settled
alterparam asleep=0
reset
tran 10p 420n 0 100p
wrdata settled.txt v(clk) v(pd)
.endc

.end
