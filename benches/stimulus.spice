* Boot oscillator bench stimuli

* Power the bench cells separately, so that i(vvdd) is the IP alone
Vbench vbench 0 {vdd}

* Draw the reference current from vdd, so that the supply current includes it
Iiref vdd iref 20u
Riref iref 0 10meg
Ciref iref 0 0.2p

* Feed the reference through its source resistance
Vvref vref_source 0 0.70
Rvref vref_source vref 5k

* Buffer en_source and pd_source from the deck
xen_drive en en_source vbench 0 sg13g2_buf_1
xpd_drive pd pd_source vbench 0 sg13g2_buf_1

* Set the trim code, one buffer a bit
* A deck or a trim search changes code with .param or alterparam.
.param code=8
Vtrim3 trim3_level 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim2 trim2_level 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1_level 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0_level 0 {vdd*(floor(code)-2*floor(code/2))}
xtrim3 trim3 trim3_level vbench 0 sg13g2_buf_1
xtrim2 trim2 trim2_level vbench 0 sg13g2_buf_1
xtrim1 trim1 trim1_level vbench 0 sg13g2_buf_1
xtrim0 trim0 trim0_level vbench 0 sg13g2_buf_1

* Load clk with the clock tree input and its wire
xclk_tree clk_out clk vbench 0 sg13g2_buf_8
xclk_wire clk_out 0 cparasitic C=50f
