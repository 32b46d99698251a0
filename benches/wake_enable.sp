* Boot oscillator, en rising after pd falls
.include ../spice/boot_osc.spice
.include stimulus.spice

Vvdd vdd 0 {vdd}

* Release pd at 20 ns with en low, and raise en at the time that the datasheet gives
.param en_delay=0.5u
Ven en_source 0 pwl(0 0 {20n+en_delay} 0 {20.1n+en_delay} {vdd})
Vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

xdut iref vref en pd trim3 trim2 trim1 trim0 clk vdd 0 boot_osc

* Start the latch in phase B, the state that power-down holds
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

.save v(clk) v(en) v(vdd)
.tran 10p 1.5u 0 100p

.control
run
set wr_singlescale
set wr_vecnames
wrdata restart.txt v(clk) v(en) v(vdd)
.endc

.end
