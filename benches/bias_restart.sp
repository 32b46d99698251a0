Bias tree restart from power-down and power-up from 0 V
.include ../build/netlist/bias_tree.spice

* powerup=1 ramps the supply and the bench source from 0 V in 20 ns with bias_off low
.param powerup=0
vdd vdd 0 pwl(0 {vdd*(1-powerup)} 20n {vdd})

* feed iref from the bench source
iref 0 iref pwl(0 {20u*(1-powerup)} 20n 20u)
rref iref 0 10meg
cref iref 0 0.2p

* drive bias_off from a kit gate on its own supply
* The dc value sets the final operating point and the pwl starts the restart in power-down, or
* with short=1 powers down for 2 ns from the running state.
.param short=0
vdd_drv vdd_drv 0 pwl(0 {vdd*(1-powerup)} 20n {vdd})
vbias_off_in bias_off_in 0 dc 0 pwl(0 {vdd*(1-powerup)*(1-short)} 100n {vdd*(1-powerup)*(1-short)} 100.1n {vdd*short} 102.1n {vdd*short} 102.2n 0)
xbias_off bias_off bias_off_in vdd_drv 0 sg13g2_buf_1

xbias iref ichg_a ichg_b vbn bias_off bias_ready vdd 0 bias_tree

* load vbn with the tails of two comparators, 11 units of MIREF each
vtail tail 0 0.25
xtail1 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail2 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail3 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail4 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail5 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail6 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail7 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail8 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail9 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail10 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail11 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail12 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail13 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail14 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail15 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail16 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail17 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail18 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail19 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail20 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail21 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail22 tail vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold both timing nodes at mid-ramp
vnode_a ichg_a 0 0.35
vnode_b ichg_b 0 0.35

.control
* find the final current with bias_off low, and the mirror's gm/I
op
let final_ua = i(vnode_a)*1e6
let final_ready_v = v(bias_ready)
let mirror_gm_per_a = abs(@n.xbias.xmp_a.nsg13_lv_pmos[gm]/@n.xbias.xmp_a.nsg13_lv_pmos[ids])
print final_ua final_ready_v mirror_gm_per_a

* restart from power-down
save bias_off bias_ready vdd_drv vnode_a#branch xbias.fast xbias.pgate
tran 1n 1.2u 0 1n
let vhalf = v(vdd_drv)[0]/2
meas tran t_off when v(bias_off)=$&vhalf fall=1
meas tran t_ready when v(bias_ready)=$&vhalf rise=1
meas tran t_release when v(xbias.fast)=$&vhalf fall=1
let ready_ns = (t_ready-t_off)*1e9
let release_ns = (t_release-t_off)*1e9

* time the settling of leg a against the final current
let current_error = abs(i(vnode_a)*1e6/op1.final_ua-1)
meas tran t_1pct when current_error=0.01 cross=last
meas tran t_0p1pct when current_error=0.001 cross=last
let settle_1pct_ns = (t_1pct-t_off)*1e9
let settle_0p1pct_ns = (t_0p1pct-t_off)*1e9

* check that the run ends settled, since the last crossing means nothing otherwise
let last = length(current_error)-1
let end_error_pct = current_error[$&last]*100

* size the error that the fast start leaves, and the step that its release adds
* The step is pgate's jump across the release against its trend before it, times gm/I of MP_A.
meas tran error_at_release find current_error at=$&t_release
let release_error_pct = error_at_release*100
let t_before_1 = t_release-2.5e-9
let t_before_2 = t_release-0.5e-9
let t_after = t_release+2e-9
meas tran pgate_before_1 find v(xbias.pgate) at=$&t_before_1
meas tran pgate_before_2 find v(xbias.pgate) at=$&t_before_2
meas tran pgate_after find v(xbias.pgate) at=$&t_after
let pgate_step = pgate_after-pgate_before_2-1.25*(pgate_before_2-pgate_before_1)
let release_step_pct = -100*op1.mirror_gm_per_a*pgate_step

* judge the current from bias_ready rising on
meas tran ready_error_max max current_error from=$&t_ready to=1.2e-6
let ready_error_pct = ready_error_max*100
let final_ua = op1.final_ua
print ready_ns release_ns settle_1pct_ns settle_0p1pct_ns final_ua end_error_pct release_error_pct release_step_pct ready_error_pct

* power up from 0 V with every node at 0 V
alterparam powerup=1
reset
tran 1n 1.2u 0 1n uic
let vhalf = op1.final_ready_v/2
meas tran t_power_ready when v(bias_ready)=$&vhalf rise=1
let powerup_ready_ns = t_power_ready*1e9
let powerup_error = abs(i(vnode_a)*1e6/op1.final_ua-1)
meas tran powerup_error_max max powerup_error from=$&t_power_ready to=1.2e-6
let powerup_ready_error_pct = powerup_error_max*100
print powerup_ready_ns powerup_ready_error_pct

* power down for 2 ns from the running state
alterparam powerup=0
alterparam short=1
reset
tran 1n 1.2u 0 1n
let vhalf = op1.final_ready_v/2
meas tran t_short_ready when v(bias_ready)=$&vhalf rise=1 td=103n
let shortpd_ready_ns = (t_short_ready-100e-9)*1e9
let short_error = abs(i(vnode_a)*1e6/op1.final_ua-1)
meas tran short_error_max max short_error from=$&t_short_ready to=1.2e-6
let shortpd_ready_error_pct = short_error_max*100
print shortpd_ready_ns shortpd_ready_error_pct
.endc

.end
