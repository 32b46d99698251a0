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

* Buffer en_source from the deck
xen_drive en en_source vbench 0 sg13g2_buf_1

* Set trim code 8
xtrim3 trim3 vbench vbench 0 sg13g2_buf_1
xtrim2 trim2 0 vbench 0 sg13g2_buf_1
xtrim1 trim1 0 vbench 0 sg13g2_buf_1
xtrim0 trim0 0 vbench 0 sg13g2_buf_1

* Load clk with the clock tree input and its wire
xclk_tree clk_out clk vbench 0 sg13g2_buf_8
xclk_wire clk_out 0 cparasitic C=50f
