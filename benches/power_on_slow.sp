* Boot oscillator, en tied high through a 2 us supply ramp from 0 V
.include ../spice/boot_osc.spice
.param ramp=2u
.include power_up.spice
.param en_tied=1

* Start every node at 0 V, and run 1.5 us past the end of the ramp
.save v(clk) v(en) v(vdd)
.tran 10p 3.5u 0 100p uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata restart.txt v(clk) v(en) v(vdd)
.endc

.end
