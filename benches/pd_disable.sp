* Boot oscillator, pd rising at eight phases of a period
.include ../spice/boot_osc.spice
.include stimulus.spice

Vvdd vdd 0 {vdd}

* Enable at 5 ns and raise pd once, at drop. The first run has no pd and measures the second
* rising edge after enable and the period before it; each later run starts afresh and raises pd
* 1/16, 3/16 and so on to 15/16 of a period after that edge.
.param drop=1 lost=0
Ven en_source 0 pwl(0 0 5n 0 5.1n {vdd})
Vpd pd_source 0 pwl(0 0 {drop} 0 {drop+0.1n} {vdd})

* Cancel the bench source from the start in the lost-reference run
Ilost iref vdd {20u*lost}

xdut iref vref en pd trim3 trim2 trim1 trim0 clk vdd 0 boot_osc

* Start in phase B, or in phase A for the lost-reference run, where clk rests high
.ic v(xdut.xlatch.q)={lost*vdd} v(xdut.xlatch.qb)={(1-lost)*vdd}

* A 50 ps step limit is ample for pulses judged in whole nanoseconds, and keeps the ten runs short
.save v(clk) v(en) v(pd)
.tran 10p 60n 0 50p

.control
run
let half = vecmax(v(en))/2
meas tran rise1 when v(clk)=$&half rise=1
meas tran rise2 when v(clk)=$&half rise=2
let period = rise2 - rise1
print rise2 period
set wr_singlescale
set wr_vecnames

* Raise pd at each phase and run until the bias is off
* Each tran makes a new plot, so the first plot's vectors are reached through setplot.
set first = "$curplot"
let index = 1
repeat 8
  setplot $first
  let drop = rise2 + (2*index - 1)/16*period
  let stop = drop + 80n
  set file = pd_drop{$&index}.txt
  let index = index + 1
  alterparam drop=$&drop
  reset
  tran 10p $&stop 0 50p
  wrdata $file v(clk) v(en) v(pd)
end

* Lose the reference current with clk high, then raise pd at 20 ns
alterparam lost=1
alterparam drop=20n
reset
tran 10p 100n 0 50p
wrdata pd_lost.txt v(clk) v(en) v(pd)
.endc

.end
