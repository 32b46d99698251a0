* phase_latch bench
.include ../build/netlist/phase_latch.spice

Vvdd vdd 0 {vdd}

* Drive the inputs through kit buffers
Vcmp_a cmp_a_src 0 pwl(0 0
+ 15n 0 15.1n {vdd} 16n {vdd} 16.1n 0
+ 25n 0 25.1n {vdd} 26n {vdd} 26.1n 0
+ 30n 0 30.1n {vdd} 31.5n {vdd} 31.6n 0
+ 45n 0 45.1n {vdd} 46n {vdd} 46.1n 0
+ 86n 0 86.1n {vdd} 87n {vdd} 87.1n 0
+ 146n 0 146.1n {vdd} 147n {vdd} 147.1n 0)
Vcmp_b cmp_b_src 0 pwl(0 0
+ 10n 0 10.1n {vdd} 11n {vdd} 11.1n 0
+ 20n 0 20.1n {vdd} 21n {vdd} 21.1n 0
+ 25n 0 25.1n {vdd} 26.5n {vdd} 26.6n 0
+ 30n 0 30.1n {vdd} 31n {vdd} 31.1n 0
+ 35n 0 35.1n {vdd} 36n {vdd} 36.1n 0
+ 50n 0 50.1n {vdd} 51n {vdd} 51.1n 0
+ 70n 0 70.1n {vdd} 71n {vdd} 71.1n 0
+ 138n 0 138.1n {vdd} 139n {vdd} 139.1n 0
+ 186n 0 186.1n {vdd} 187n {vdd} 187.1n 0)
Ven en_src 0 pwl(0 0
+ 5n 0 5.1n {vdd} 40n {vdd} 40.1n 0
+ 55n 0 55.1n {vdd} 60n {vdd} 60.1n 0
+ 65n 0 65.1n {vdd} 325n {vdd} 325.1n 0)

* Power down in phase A, wake, power down in phase B, wake, then a short pulse, a stuck phase A and standby
Vpd pd_src 0 pwl(0 0
+ 78n 0 78.1n {vdd} 110n {vdd} 110.1n 0
+ 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0
+ 190n 0 190.1n {vdd} 205n {vdd} 205.1n 0
+ 208n 0 208.1n {vdd} 330n {vdd} 330.1n 0)
Vbias_ready bias_ready_src 0 pwl(0 {vdd}
+ 92n {vdd} 92.1n 0 130n 0 130.1n {vdd}
+ 155n {vdd} 155.1n 0 176n 0 176.1n {vdd}
+ 240n {vdd} 240.1n 0 345n 0 345.1n {vdd})
xdrive_cmp_a cmp_a cmp_a_src vdd 0 sg13g2_buf_1
xdrive_cmp_b cmp_b cmp_b_src vdd 0 sg13g2_buf_1
xdrive_en en en_src vdd 0 sg13g2_buf_1
xdrive_pd pd pd_src vdd 0 sg13g2_buf_1
xdrive_bias_ready bias_ready bias_ready_src vdd 0 sg13g2_buf_1

* Supply the latch alone through an ammeter
Vlatch vdd vdd_latch 0
xdut cmp_a cmp_b en pd bias_ready rst_a rst_a_b rst_b rst_b_b arm_a arm_b clk bias_off vdd_latch 0 phase_latch

* Load the outputs with switch gates, dummies, arm inputs and the clock tree
xload_rst_a rst_a 0 cparasitic c=60f
xload_rst_b rst_b 0 cparasitic c=60f
xload_rst_a_b rst_a_b 0 cparasitic c=30f
xload_rst_b_b rst_b_b 0 cparasitic c=30f
xload_arm_a arm_a 0 cparasitic c=5f
xload_arm_b arm_b 0 cparasitic c=5f
xclk_tree clk_out clk vdd 0 sg13g2_buf_8
xload_clk clk_out 0 cparasitic c=50f
xload_bias_off bias_off 0 cparasitic c=20f

* Start in phase B, as a power-up with en low settles
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.tran 10p 400n
.save v(cmp_a) v(cmp_b) v(en) v(pd) v(bias_ready) v(rst_a) v(rst_a_b) v(rst_b) v(rst_b_b) v(arm_a) v(arm_b) v(clk)
+ v(bias_off) v(xdut.timer) i(vlatch)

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
.meas tran arm_b_4 find v(arm_b) at=4n
.meas tran arm_b_54 find v(arm_b) at=54n
.meas tran bias_off_74 find v(bias_off) at=74n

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
.meas tran standby_arm_ok param='(arm_b_4 > vdd/2) && (arm_b_54 > vdd/2) && (bias_off_74 < vdd/2)'

* Power down in phase A with a late a fire at 86 ns
.meas tran pd_a_clk_high min v(clk) from=78.5n to=86n
.meas tran pd_a_clk_fall trig v(cmp_a) val={vdd/2} rise=1 td=85n targ v(clk) val={vdd/2} fall=1 td=85n
.meas tran pd_a_bias_off trig v(clk) val={vdd/2} fall=1 td=85n targ v(bias_off) val={vdd/2} rise=1 td=78n
.meas tran pd_a_bias_off_early max v(bias_off) from=78n to=86n
.meas tran pd_a_arm_a min v(arm_a) from=78.5n to=86n
.meas tran pd_a_clk_fall_ns param='pd_a_clk_fall*1e9'
.meas tran pd_a_bias_off_lag_ns param='pd_a_bias_off*1e9'
.meas tran pd_in_a_ok param='(pd_a_clk_high > 0.9*vdd) && (pd_a_arm_a > 0.9*vdd) && (pd_a_bias_off_early < 0.1*vdd) && (pd_a_bias_off > 0)'

* Sample the outputs in power-down
.meas tran clk_100 find v(clk) at=100n
.meas tran arm_a_100 find v(arm_a) at=100n
.meas tran arm_b_100 find v(arm_b) at=100n
.meas tran rst_a_100 find v(rst_a) at=100n
.meas tran rst_b_100 find v(rst_b) at=100n
.meas tran bias_off_100 find v(bias_off) at=100n
.meas tran pd_levels_ok param='(clk_100 < 0.1*vdd) && (arm_a_100 < 0.1*vdd) && (arm_b_100 < 0.1*vdd) && (rst_a_100 > 0.9*vdd) && (rst_b_100 > 0.9*vdd) && (bias_off_100 > 0.9*vdd)'

* Wake at 110 ns, bias_ready at 130 ns, b fires at 138 ns
.meas tran pd_fall_bias_off trig v(pd) val={vdd/2} fall=1 td=105n targ v(bias_off) val={vdd/2} fall=1 td=105n
.meas tran pd_fall_bias_off_ns param='pd_fall_bias_off*1e9'
.meas tran rst_a_120 find v(rst_a) at=120n
.meas tran rst_b_120 find v(rst_b) at=120n
.meas tran arm_b_120 find v(arm_b) at=120n
.meas tran bias_off_120 find v(bias_off) at=120n
.meas tran wake_release trig v(bias_ready) val={vdd/2} rise=1 td=125n targ v(rst_b) val={vdd/2} fall=1 td=125n
.meas tran wake_release_ns param='wake_release*1e9'
.meas tran rst_a_136 find v(rst_a) at=136n
.meas tran arm_b_136 find v(arm_b) at=136n
.meas tran wake_clk_low max v(clk) from=111n to=138n
.meas tran wake_clk_rise trig v(cmp_b) val={vdd/2} rise=1 td=137n targ v(clk) val={vdd/2} rise=1 td=111n
.meas tran wake_clk_rise_ns param='wake_clk_rise*1e9'
.meas tran wake_ok param='(rst_a_120 > vdd/2) && (rst_b_120 > vdd/2) && (arm_b_120 < vdd/2) && (bias_off_120 < vdd/2) && (rst_a_136 > vdd/2) && (arm_b_136 > vdd/2) && (wake_clk_low < 0.1*vdd) && (wake_clk_rise > 0)'

* Power down in phase B at 150 ns
.meas tran pd_b_bias_off trig v(pd) val={vdd/2} rise=1 td=149n targ v(bias_off) val={vdd/2} rise=1 td=149n
.meas tran pd_b_reset_b trig v(pd) val={vdd/2} rise=1 td=149n targ v(rst_b) val={vdd/2} rise=1 td=149n
.meas tran pd_b_bias_off_ns param='pd_b_bias_off*1e9'
.meas tran pd_b_reset_b_ns param='pd_b_reset_b*1e9'
.meas tran pd_b_clk_low max v(clk) from=147n to=186n
.meas tran clk_165 find v(clk) at=165n
.meas tran arm_a_165 find v(arm_a) at=165n
.meas tran arm_b_165 find v(arm_b) at=165n
.meas tran rst_a_165 find v(rst_a) at=165n
.meas tran rst_b_165 find v(rst_b) at=165n
.meas tran bias_off_165 find v(bias_off) at=165n
.meas tran pd_in_b_ok param='(pd_b_clk_low < 0.1*vdd) && (clk_165 < 0.1*vdd) && (arm_a_165 < 0.1*vdd) && (arm_b_165 < 0.1*vdd) && (rst_a_165 > 0.9*vdd) && (rst_b_165 > 0.9*vdd) && (bias_off_165 > 0.9*vdd)'

* A 15 ns pd pulse in phase A must not force the clock low
.meas tran short_pd_clk_high min v(clk) from=187.5n to=208n
.meas tran short_pd_bias_off max v(bias_off) from=187.5n to=208n
.meas tran timer_after_pulse find v(xdut.timer) at=207.5n
.meas tran short_pd_ok param='(short_pd_clk_high > 0.9*vdd) && (short_pd_bias_off < 0.1*vdd) && (timer_after_pulse < 0.1*vdd)'

* Power down at 208 ns in phase A with no fire, forced low by the timeout
.meas tran pd_timeout trig v(pd) val={vdd/2} rise=1 td=207n targ v(clk) val={vdd/2} fall=1 td=207n
.meas tran pd_timeout_ns param='pd_timeout*1e9'
.meas tran forced_bias_off trig v(clk) val={vdd/2} fall=1 td=207n targ v(bias_off) val={vdd/2} rise=1 td=207n
.meas tran forced_bias_off_lag_ns param='forced_bias_off*1e9'
.meas tran clk_255 find v(clk) at=255n
.meas tran arm_a_255 find v(arm_a) at=255n
.meas tran arm_b_255 find v(arm_b) at=255n
.meas tran rst_a_255 find v(rst_a) at=255n
.meas tran rst_b_255 find v(rst_b) at=255n
.meas tran bias_off_255 find v(bias_off) at=255n
.meas tran timer_ramp_current avg i(vlatch) from=209n to=228n
.meas tran timer_ramp_current_ua param='timer_ramp_current*1e6'
.meas tran forced_clk_low max v(clk) from=246n to=400n
.meas tran forced_ok param='(pd_timeout_ns > 20) && (pd_timeout_ns < 45) && (forced_bias_off > 0) && (forced_clk_low < 0.1*vdd) && (clk_255 < 0.1*vdd) && (arm_a_255 < 0.1*vdd) && (arm_b_255 < 0.1*vdd) && (rst_a_255 > 0.9*vdd) && (rst_b_255 > 0.9*vdd) && (bias_off_255 > 0.9*vdd)'

* Measure the latch's own draw once the timer has settled, in power-down and then in standby
* The configuration's 1 Gohm node shunts add about 0.1 uA to both figures.
.meas tran pd_current avg i(vlatch) from=300n to=320n
.meas tran pd_current_na param='pd_current*1e9'
.meas tran clk_360 find v(clk) at=360n
.meas tran arm_a_360 find v(arm_a) at=360n
.meas tran arm_b_360 find v(arm_b) at=360n
.meas tran rst_a_360 find v(rst_a) at=360n
.meas tran rst_b_360 find v(rst_b) at=360n
.meas tran bias_off_360 find v(bias_off) at=360n
.meas tran timer_360 find v(xdut.timer) at=360n
.meas tran standby_current avg i(vlatch) from=370n to=395n
.meas tran standby_current_na param='standby_current*1e9'
.meas tran standby_ok param='(clk_360 < 0.1*vdd) && (arm_a_360 < 0.1*vdd) && (arm_b_360 > 0.9*vdd) && (rst_a_360 > 0.9*vdd) && (rst_b_360 > 0.9*vdd) && (bias_off_360 < 0.1*vdd) && (timer_360 < 0.1*vdd)'

* A static path of the timer or a gate input left near mid-rail would draw tens of microamperes
.meas tran current_ok param='(abs(pd_current) < 2e-6) && (abs(standby_current) < 2e-6)'
.end
