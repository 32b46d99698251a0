* Boot oscillator, en falling at eight phases of a period
.include ../spice/boot_osc.spice
.include stimulus.spice

Vvdd vdd 0 {vdd}

* Enable eight times, each time for two cycles and a share of the third, then hold en low for 40 ns.
* The drops come 1/16, 3/16 and so on to 15/16 of a period after the second rising edge, an eighth of
* a period apart. The first run below measures that edge and the period at this corner and sample.
* rise2time, from enable to the second rising edge, starts at 200 ns, beyond the first run, so that en
* stays high through that run.
.param rise2time=200n period=20n off=40n
.param drop1={5n + rise2time + 1/16*period}
.param drop2={drop1 + off + rise2time + 3/16*period}
.param drop3={drop2 + off + rise2time + 5/16*period}
.param drop4={drop3 + off + rise2time + 7/16*period}
.param drop5={drop4 + off + rise2time + 9/16*period}
.param drop6={drop5 + off + rise2time + 11/16*period}
.param drop7={drop6 + off + rise2time + 13/16*period}
.param drop8={drop7 + off + rise2time + 15/16*period}
Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd}
+ {drop1} {vdd} {drop1+0.1n} 0 {drop1+off} 0 {drop1+off+0.1n} {vdd}
+ {drop2} {vdd} {drop2+0.1n} 0 {drop2+off} 0 {drop2+off+0.1n} {vdd}
+ {drop3} {vdd} {drop3+0.1n} 0 {drop3+off} 0 {drop3+off+0.1n} {vdd}
+ {drop4} {vdd} {drop4+0.1n} 0 {drop4+off} 0 {drop4+off+0.1n} {vdd}
+ {drop5} {vdd} {drop5+0.1n} 0 {drop5+off} 0 {drop5+off+0.1n} {vdd}
+ {drop6} {vdd} {drop6+0.1n} 0 {drop6+off} 0 {drop6+off+0.1n} {vdd}
+ {drop7} {vdd} {drop7+0.1n} 0 {drop7+off} 0 {drop7+off+0.1n} {vdd}
+ {drop8} {vdd} {drop8+0.1n} 0)
Vpd pd_source 0 0

xdut iref vref en pd trim3 trim2 trim1 trim0 clk vdd 0 boot_osc

* Start the latch in phase B, the state that en low holds
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

* Stop the first run after the second rising edge, which comes by 45 ns even at 40 MHz
* A 50 ps step limit is ample for pulses judged in whole nanoseconds, and keeps the nine runs short
.save v(clk) v(en)
.tran 10p 60n 0 50p

.control
run

* Measure the second rising edge after enable and the period before it
let half = vecmax(v(en))/2
meas tran rise1 when v(clk)=$&half rise=1
meas tran rise2 when v(clk)=$&half rise=2
let rise2time = rise2 - 5n
let period = rise2 - rise1
print rise2time period

* Place the drops and run again from the same start, up to a period after the last drop
let stop = 5n + 8*rise2time + 7*40n + 5*period
alterparam rise2time=$&rise2time
alterparam period=$&period
reset
tran 10p $&stop 0 50p
set wr_singlescale
set wr_vecnames
wrdata disable.txt v(clk) v(en)
.endc

.end
