* phase_latch bench
.include ../build/netlist/phase_latch.spice

Vvdd vdd 0 {vdd}

* Drive the inputs through kit buffers
Vcmp_a cmp_a_src 0 pwl(0 0
+ 15n 0 15.1n {vdd} 16n {vdd} 16.1n 0
+ 25n 0 25.1n {vdd} 26n {vdd} 26.1n 0
+ 30n 0 30.1n {vdd} 31.5n {vdd} 31.6n 0
+ 45n 0 45.1n {vdd} 46n {vdd} 46.1n 0)
Vcmp_b cmp_b_src 0 pwl(0 0
+ 10n 0 10.1n {vdd} 11n {vdd} 11.1n 0
+ 20n 0 20.1n {vdd} 21n {vdd} 21.1n 0
+ 25n 0 25.1n {vdd} 26.5n {vdd} 26.6n 0
+ 30n 0 30.1n {vdd} 31n {vdd} 31.1n 0
+ 35n 0 35.1n {vdd} 36n {vdd} 36.1n 0
+ 50n 0 50.1n {vdd} 51n {vdd} 51.1n 0
+ 70n 0 70.1n {vdd} 71n {vdd} 71.1n 0)
Ven en_src 0 pwl(0 0
+ 5n 0 5.1n {vdd} 40n {vdd} 40.1n 0
+ 55n 0 55.1n {vdd} 60n {vdd} 60.1n 0
+ 65n 0 65.1n {vdd})
xdrive_cmp_a cmp_a cmp_a_src vdd 0 sg13g2_buf_1
xdrive_cmp_b cmp_b cmp_b_src vdd 0 sg13g2_buf_1
xdrive_en en en_src vdd 0 sg13g2_buf_1

xdut cmp_a cmp_b en rst_a rst_a_b rst_b rst_b_b arm_a arm_b clk vdd 0 phase_latch

* Load the outputs with switch gates, dummies, arm inputs and the clock tree
xload_rst_a rst_a 0 cparasitic c=60f
xload_rst_b rst_b 0 cparasitic c=60f
xload_rst_a_b rst_a_b 0 cparasitic c=30f
xload_rst_b_b rst_b_b 0 cparasitic c=30f
xload_arm_a arm_a 0 cparasitic c=5f
xload_arm_b arm_b 0 cparasitic c=5f
xclk_tree clk_out clk vdd 0 sg13g2_buf_8
xload_clk clk_out 0 cparasitic c=50f

* Start in phase B, as a power-up with en low settles
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.tran 10p 75n
.save v(cmp_a) v(cmp_b) v(en) v(rst_a) v(rst_a_b) v(rst_b) v(rst_b_b) v(arm_a) v(arm_b) v(clk)

* Time the b fire at 10 ns and the a fire at 15 ns
.meas tran release_a trig v(cmp_b) val={vdd/2} rise=1 td=9.5n targ v(rst_a) val={vdd/2} fall=1 td=9.5n
.meas tran reset_b trig v(cmp_b) val={vdd/2} rise=1 td=9.5n targ v(rst_b) val={vdd/2} rise=1 td=9.5n
.meas tran clk_rise trig v(cmp_b) val={vdd/2} rise=1 td=9.5n targ v(clk) val={vdd/2} rise=1 td=9.5n
.meas tran release_b trig v(cmp_a) val={vdd/2} rise=1 td=14.5n targ v(rst_b) val={vdd/2} fall=1 td=14.5n
.meas tran reset_a trig v(cmp_a) val={vdd/2} rise=1 td=14.5n targ v(rst_a) val={vdd/2} rise=1 td=14.5n
.meas tran clk_fall trig v(cmp_a) val={vdd/2} rise=1 td=14.5n targ v(clk) val={vdd/2} fall=1 td=14.5n
.meas tran dummy_lag_a trig v(rst_a) val={vdd/2} fall=1 td=9.5n targ v(rst_a_b) val={vdd/2} rise=1 td=9.5n
.meas tran dummy_lag_b trig v(rst_b) val={vdd/2} fall=1 td=14.5n targ v(rst_b_b) val={vdd/2} rise=1 td=14.5n
.meas tran release_a_ns param='release_a*1e9'
.meas tran release_b_ns param='release_b*1e9'
.meas tran latch_delay_ns param='max(release_a, release_b)*1e9'
.meas tran reset_delay_ns param='max(reset_a, reset_b)*1e9'
.meas tran clk_rise_ns param='clk_rise*1e9'
.meas tran clk_fall_ns param='clk_fall*1e9'
.meas tran dummy_lag_ns param='max(dummy_lag_a, dummy_lag_b)*1e9'

* Sample every output in each state
.meas tran rst_a_4 find v(rst_a) at=4n
.meas tran rst_b_4 find v(rst_b) at=4n
.meas tran clk_4 find v(clk) at=4n
.meas tran rst_a_9 find v(rst_a) at=9n
.meas tran rst_b_9 find v(rst_b) at=9n
.meas tran arm_a_9 find v(arm_a) at=9n
.meas tran arm_b_9 find v(arm_b) at=9n
.meas tran clk_9 find v(clk) at=9n
.meas tran rst_a_14 find v(rst_a) at=14n
.meas tran rst_a_b_14 find v(rst_a_b) at=14n
.meas tran rst_b_14 find v(rst_b) at=14n
.meas tran rst_b_b_14 find v(rst_b_b) at=14n
.meas tran arm_a_14 find v(arm_a) at=14n
.meas tran arm_b_14 find v(arm_b) at=14n
.meas tran clk_14 find v(clk) at=14n
.meas tran rst_a_19 find v(rst_a) at=19n
.meas tran rst_a_b_19 find v(rst_a_b) at=19n
.meas tran rst_b_19 find v(rst_b) at=19n
.meas tran rst_b_b_19 find v(rst_b_b) at=19n
.meas tran arm_a_19 find v(arm_a) at=19n
.meas tran arm_b_19 find v(arm_b) at=19n
.meas tran clk_19 find v(clk) at=19n
.meas tran rst_a_both find v(rst_a) at=25.8n
.meas tran rst_b_both find v(rst_b) at=25.8n
.meas tran clk_28 find v(clk) at=28n
.meas tran rst_a_28 find v(rst_a) at=28n
.meas tran rst_b_28 find v(rst_b) at=28n
.meas tran rst_a_both2 find v(rst_a) at=30.8n
.meas tran rst_b_both2 find v(rst_b) at=30.8n
.meas tran clk_33 find v(clk) at=33n
.meas tran rst_a_33 find v(rst_a) at=33n
.meas tran rst_b_33 find v(rst_b) at=33n
.meas tran clk_held_high min v(clk) from=36.5n to=44.9n
.meas tran rst_a_44 find v(rst_a) at=44n
.meas tran rst_b_44 find v(rst_b) at=44n
.meas tran rst_a_49 find v(rst_a) at=49n
.meas tran rst_b_49 find v(rst_b) at=49n
.meas tran rst_a_54 find v(rst_a) at=54n
.meas tran rst_b_54 find v(rst_b) at=54n
.meas tran rst_a_59 find v(rst_a) at=59n
.meas tran rst_b_59 find v(rst_b) at=59n
.meas tran rst_a_64 find v(rst_a) at=64n
.meas tran rst_b_64 find v(rst_b) at=64n
.meas tran clk_stopped max v(clk) from=46.5n to=70n
.meas tran rst_a_74 find v(rst_a) at=74n
.meas tran rst_b_74 find v(rst_b) at=74n
.meas tran clk_74 find v(clk) at=74n

* Check each state, 1 when every output has its level
.meas tran en_low_ok param='(rst_a_4 > vdd/2) && (rst_b_4 > vdd/2) && (clk_4 < vdd/2)'
.meas tran en_high_ok param='(rst_a_9 > vdd/2) && (rst_b_9 < vdd/2) && (arm_a_9 < vdd/2) && (arm_b_9 > vdd/2) && (clk_9 < vdd/2)'
.meas tran phase_a_ok param='(rst_a_14 < vdd/2) && (rst_a_b_14 > vdd/2) && (rst_b_14 > vdd/2) && (rst_b_b_14 < vdd/2) && (arm_a_14 > vdd/2) && (arm_b_14 < vdd/2) && (clk_14 > vdd/2)'
.meas tran phase_b_ok param='(rst_a_19 > vdd/2) && (rst_a_b_19 < vdd/2) && (rst_b_19 < vdd/2) && (rst_b_b_19 > vdd/2) && (arm_a_19 < vdd/2) && (arm_b_19 > vdd/2) && (clk_19 < vdd/2)'
.meas tran both_reset_ok param='(rst_a_both > vdd/2) && (rst_b_both > vdd/2) && (rst_a_both2 > vdd/2) && (rst_b_both2 > vdd/2)'
.meas tran both_exit_ok param='(clk_28 > vdd/2) && (rst_a_28 < vdd/2) && (rst_b_28 > vdd/2) && (clk_33 < vdd/2) && (rst_a_33 > vdd/2) && (rst_b_33 < vdd/2)'
.meas tran disable_in_a_ok param='(clk_held_high > 0.9*vdd) && (rst_a_44 < vdd/2) && (rst_b_44 > vdd/2) && (rst_a_49 > vdd/2) && (rst_b_49 > vdd/2)'
.meas tran set_blocked_ok param='(rst_a_54 > vdd/2) && (rst_b_54 > vdd/2)'
.meas tran disable_in_b_ok param='(rst_a_59 > vdd/2) && (rst_b_59 < vdd/2) && (rst_a_64 > vdd/2) && (rst_b_64 > vdd/2) && (clk_stopped < 0.1*vdd)'
.meas tran restart_ok param='(rst_a_74 < vdd/2) && (rst_b_74 > vdd/2) && (clk_74 > vdd/2)'
.end
