* timing_cap block bench
.include ../build/netlist/timing_cap.spice

.param b0=0 b1=0 b2=0 b3=0

vdd vdd 0 {vdd}

* stand in for the bias tree
* Its output resistance and capacitance are rout_a_mohm and cout_a_ff of the bias_tree bench.
ichg vdd node 100u
vmid mid 0 0.35
rsrc node mid 1.5meg
xsrc_c node 0 cparasitic c=124f

* load with the comparator input
xcmp node 0 cparasitic c=53f

* release the reset at 10 ns, with the drivers of phase_latch
vrst_in rst_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xrst_buf rst rst_in vdd 0 sg13g2_buf_8
xrst_inv rst_b rst vdd 0 sg13g2_inv_4

* drive the trim bits
vtrim0 trim_in0 0 {b0*vdd}
vtrim1 trim_in1 0 {b1*vdd}
vtrim2 trim_in2 0 {b2*vdd}
vtrim3 trim_in3 0 {b3*vdd}
xtrim0 trim0 trim_in0 vdd 0 sg13g2_buf_1
xtrim1 trim1 trim_in1 vdd 0 sg13g2_buf_1
xtrim2 trim2 trim_in2 vdd 0 sg13g2_buf_1
xtrim3 trim3 trim_in3 vdd 0 sg13g2_buf_1

xcap node rst rst_b trim3 trim2 trim1 trim0 vdd 0 timing_cap

.control
save node rst vdd

* Capacitance comes from the time between 0.05 V and 0.65 V. The window is centred
* on 0.35 V, where the stand-in source gives exactly 100 uA.

* code 0
tran 5p 21n 0 20p
let vhalf = v(vdd)[0]/2
meas tran t_release when v(rst)=$&vhalf fall=1
meas tran t_low when v(node)=0.05 rise=1 from=10n
meas tran t_high when v(node)=0.65 rise=1 from=10n
let c_code0_pf = 100e-6*(t_high-t_low)/0.6*1e12
print c_code0_pf

* code 1
alterparam b0=1
reset
tran 5p 21n 0 20p
meas tran t_low when v(node)=0.05 rise=1 from=10n
meas tran t_high when v(node)=0.65 rise=1 from=10n
let c_code1_pf = 100e-6*(t_high-t_low)/0.6*1e12
print c_code1_pf

* code 7
alterparam b1=1
alterparam b2=1
reset
tran 5p 21n 0 20p
meas tran t_low when v(node)=0.05 rise=1 from=10n
meas tran t_high when v(node)=0.65 rise=1 from=10n
let c_code7_pf = 100e-6*(t_high-t_low)/0.6*1e12
print c_code7_pf

* code 8 and the start voltage
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
reset
tran 5p 21n 0 20p
let vhalf = v(vdd)[0]/2
meas tran v0 find v(node) at=9.95n
meas tran t_release when v(rst)=$&vhalf fall=1
meas tran t_low when v(node)=0.05 rise=1 from=10n
meas tran t_high when v(node)=0.65 rise=1 from=10n
let c_code8_pf = 100e-6*(t_high-t_low)/0.6*1e12
let v0_mv = v0*1e3
let v0_start_mv = (0.05-100e-6*(t_low-t_release)/(c_code8_pf*1e-12))*1e3
print c_code8_pf v0_mv v0_start_mv

* code 14
alterparam b1=1
alterparam b2=1
reset
tran 5p 21n 0 20p
meas tran t_low when v(node)=0.05 rise=1 from=10n
meas tran t_high when v(node)=0.65 rise=1 from=10n
let c_code14_pf = 100e-6*(t_high-t_low)/0.6*1e12
print c_code14_pf

* code 15
alterparam b0=1
reset
tran 5p 21n 0 20p
meas tran t_low when v(node)=0.05 rise=1 from=10n
meas tran t_high when v(node)=0.65 rise=1 from=10n
let c_code15_pf = 100e-6*(t_high-t_low)/0.6*1e12
print c_code15_pf

* sum up the trim
let c0_pf = tran1.c_code0_pf
let c75_pf = (tran3.c_code7_pf+tran4.c_code8_pf)/2
let cu_ff = (c_code15_pf-tran1.c_code0_pf)/15*1e3
let cu_ratio = cu_ff*1e-3/tran1.c_code0_pf
let span = c_code15_pf/tran1.c_code0_pf
let step0_pct = (tran2.c_code1_pf-tran1.c_code0_pf)/tran1.c_code0_pf*100
print c0_pf c75_pf cu_ff cu_ratio span step0_pct
.endc

.end
