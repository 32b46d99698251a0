* Boot oscillator, en falling at four phases of a period
.include ../spice/boot_osc.spice
.include stimulus.spice

Vvdd vdd 0 {vdd}

* Enable, about five cycles, then en low for 40 ns, four times.
* Each drop comes 4.8 ns later after its enable than the one before, about a quarter of the 19 to 22 ns
* period at code 8, so the four drops fall at four phases spread over a period at every corner.
Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd}
+ 110.84n {vdd} 110.94n 0 150.84n 0 150.94n {vdd}
+ 261.47n {vdd} 261.57n 0 301.47n 0 301.57n {vdd}
+ 416.90n {vdd} 417.00n 0 456.90n 0 457.00n {vdd}
+ 577.12n {vdd} 577.22n 0 617.12n 0 617.22n {vdd})

xdut iref vref en trim3 trim2 trim1 trim0 clk vdd 0 boot_osc

* Start the latch in phase B, the state that en low holds
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

.save v(clk) v(en)
.tran 10p 680n 0 10p

.control
run
set wr_singlescale
set wr_vecnames
wrdata disable.txt v(clk) v(en)
.endc

.end
