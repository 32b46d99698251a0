* Boot oscillator, enable and 40 cycles at trim code 8
.include ../spice/boot_osc.spice
.include stimulus.spice

Vvdd vdd 0 {vdd}

* Enable at 5 ns
Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd})
Vpd pd_source 0 0

xdut iref vref en pd trim3 trim2 trim1 trim0 clk vdd 0 boot_osc

* Start the latch in phase B, the state that en low holds, so the operating point needs no gmin search
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

* A 50 ps step limit keeps the run short; the trim command times the codes with its own finer deck
.save v(clk) v(en) i(vvdd)
.tran 10p 850n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
wrdata osc.txt v(clk) v(en) i(vvdd)

* Quick look at cycles 10 to 20, reached even at 35 MHz
* Measure in the control block, because a .meas line makes batch ngspice run the transient twice.
let half = vecmax(v(en))/2
meas tran quick_t10 when v(clk)=$&half rise=10
meas tran quick_t20 when v(clk)=$&half rise=20
meas tran quick_idd avg i(vvdd) from=400n to=800n
let quick_freq_mhz = 10/(quick_t20-quick_t10)*1e-6
let quick_supply_ma = -quick_idd*1e3
print quick_freq_mhz quick_supply_ma
.endc

.end
