* Boot oscillator, enable 0.5 us after a 20 ns supply ramp from 0 V
.include ../spice/boot_osc.spice
.param ramp=20n
.include power_up.spice

* Start every node at 0 V, as before power-on
.save v(clk) v(en) v(vdd)
.tran 10p 1.5u 0 100p uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata restart.txt v(clk) v(en) v(vdd)
.endc

.end
