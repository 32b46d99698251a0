* Boot oscillator power-up from 0 V

* Ramp vdd and the bench supply together from 0 V
* The reference current and threshold rise with the supply and reach their values at the end of
* the ramp, as a system supply would bring them.
Vvdd vdd 0 pwl(0 0 {ramp} {vdd})
Vbench vbench 0 pwl(0 0 {ramp} {vdd})

* Draw the reference current from vdd, so that the supply current includes it
Iiref vdd iref pwl(0 0 {ramp} 20u)
Riref iref 0 10meg
Ciref iref 0 0.2p

* Feed the reference through its source resistance
Vvref vref_source 0 pwl(0 0 {ramp} 0.70)
Rvref vref_source vref 5k

* Hold en low until en_delay after the ramp, or tie it to the bench supply with en_tied=1
.param en_tied=0 en_delay=0.5u
Ven en_source 0 pwl(0 0 {ramp} {en_tied*vdd} {ramp+en_delay} {en_tied*vdd} {ramp+en_delay+0.1n} {vdd})
Vpd pd_source 0 0
xen_drive en en_source vbench 0 sg13g2_buf_1
xpd_drive pd pd_source vbench 0 sg13g2_buf_1

* Set trim code 8, one buffer a bit, with the levels rising with the bench supply
Vtrim3 trim3_level 0 pwl(0 0 {ramp} {vdd})
Vtrim2 trim2_level 0 0
Vtrim1 trim1_level 0 0
Vtrim0 trim0_level 0 0
xtrim3 trim3 trim3_level vbench 0 sg13g2_buf_1
xtrim2 trim2 trim2_level vbench 0 sg13g2_buf_1
xtrim1 trim1 trim1_level vbench 0 sg13g2_buf_1
xtrim0 trim0 trim0_level vbench 0 sg13g2_buf_1

* Load clk with the clock tree input and its wire
xclk_tree clk_out clk vbench 0 sg13g2_buf_8
xclk_wire clk_out 0 cparasitic C=50f

xdut iref vref en pd trim3 trim2 trim1 trim0 clk vdd 0 boot_osc
