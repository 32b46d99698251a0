* Boot oscillator, recovery with both capacitors at 1 V
.include ../spice/boot_osc.spice
.include stimulus.spice

Vvdd vdd 0 {vdd}

* Enable high from the start
Ven en_source 0 {vdd}
Vpd pd_source 0 0

xdut iref vref en pd trim3 trim2 trim1 trim0 clk vdd 0 boot_osc

* Start both timing nodes at 1 V, with the latch in phase A (q_start=1) and then in phase B
.param q_start=1
.ic v(xdut.node_a)=1 v(xdut.node_b)=1
.ic v(xdut.xlatch.q)={q_start*vdd} v(xdut.xlatch.qb)={(1-q_start)*vdd}

* At ss, 1.08 V, -40 C this operating point, with en high and both nodes held by .ic, needs more
* iterations than the default, or it falls back to a transient one that runs for many minutes.
.option itl1=500 srcsteps=50

* A 50 ps step limit is ample for a start judged against 100 ns
.save v(clk)
.tran 10p 320n 0 50p

* Rerun from the other latch state, after alterparam and reset apply the new .ic
.control
run
set wr_singlescale
set wr_vecnames
wrdata recovery_q1.txt v(clk)
alterparam q_start=0
reset
run
wrdata recovery_q0.txt v(clk)
.endc

.end
