* Boot oscillator, duty cycle over 12 cycles at trim code 8
.include ../spice/boot_osc.spice
.include stimulus.spice

Vvdd vdd 0 {vdd}

* Enable at 5 ns
Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd})
Vpd pd_source 0 0

xdut iref vref en pd trim3 trim2 trim1 trim0 clk vdd 0 boot_osc

* Start the latch in phase B, the state that en low holds
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

* Stop at 280 ns, which holds 12 rising edges after enable even at 45 MHz, the slowest corner
* A 50 ps step limit is ample for a duty cycle judged in whole percent
.save v(clk) v(en)
.tran 10p 280n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
wrdata duty_mismatch.txt v(clk) v(en)
.endc

.end
