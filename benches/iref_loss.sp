* Boot oscillator, reference current lost for 3 us and restored
.include ../spice/boot_osc.spice
.include stimulus.spice

Vvdd vdd 0 {vdd}

* Enable at 5 ns
Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd})
Vpd pd_source 0 0

* Cancel the bench source from 200 ns to 3200 ns, so that no current enters iref
Iloss iref vdd pwl(0 0 200n 0 201n 20u 3200n 20u 3201n 0)

xdut iref vref en pd trim3 trim2 trim1 trim0 clk vdd 0 boot_osc

* Start the latch in phase B, the state that en low holds
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

.save v(clk) v(en) v(iref) v(xdut.node_a) v(xdut.node_b) i(vvdd)
.tran 10p 4000n 0 20p

.control
run
set wr_singlescale
set wr_vecnames
wrdata iref_loss.txt v(clk) v(en) v(iref) v(xdut.node_a) v(xdut.node_b) i(vvdd)
.endc

.end
