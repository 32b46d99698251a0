* bias_tree block bench
.include ../build/netlist/bias_tree.spice
.include ../build/netlist/timing_cap.spice

vdd vdd 0 {vdd}

* feed iref from the bench source, which the power-down run turns off at 2 us
iref 0 iref dc 20u pwl(0 20u 2u 20u 2.01u 0)
rref iref 0 10meg
cref iref 0 0.2p

* drive bias_off from a kit gate on its own supply, low except in the power-down run
* The gate's supply is kept apart so that supply_ua and the power-down figures are the current of xbias alone.
vdd_drv vdd_drv 0 {vdd}
vbias_off_in bias_off_in 0 dc 0 pwl(0 0 50n 0 50.1n {vdd})
xbias_off bias_off bias_off_in vdd_drv 0 sg13g2_buf_1
xbias iref ichg_a ichg_b vbn bias_off bias_ready vdd 0 bias_tree


* load vbn with two comparator tails
xtail_a vbn 0 cparasitic c=0.2p
xtail_b vbn 0 cparasitic c=0.2p

* hold both timing nodes
vnode_a ichg_a 0 0.35 ac 1
vnode_b ichg_b 0 0.35

* charge a timing capacitor at code 8
* This second copy has its own supply so that supply_ua stays the current of xbias alone.
iref_r 0 iref_r 20u
rref_r iref_r 0 10meg
cref_r iref_r 0 0.2p
vdd_r vdd_r 0 {vdd}
vbias_off_r bias_off_r_in 0 0
xbias_off_r bias_off_r bias_off_r_in vdd_r 0 sg13g2_buf_1
xramp iref_r ramp_a ramp_b vbn_r bias_off_r ready_r vdd_r 0 bias_tree
vramp_b ramp_b 0 0.35
xtail_r vbn_r 0 cparasitic c=0.4p
xcmp ramp_a 0 cparasitic c=150f
vrst_in rst_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xrst_pre rst_pre rst_in vdd_r 0 sg13g2_buf_1
xrst_buf rst rst_pre vdd_r 0 sg13g2_buf_8
xrst_inv rst_b rst vdd_r 0 sg13g2_inv_4
xtrim_hi trim_hi vdd_r vdd_r 0 sg13g2_buf_1
xtrim_lo trim_lo 0 vdd_r 0 sg13g2_buf_1
xcap ramp_a rst rst_b trim_hi trim_lo trim_lo trim_lo vdd_r 0 timing_cap

.control
* measure at mid-ramp
op
let ichg_a_ua = i(vnode_a)*1e6
let ichg_b_ua = i(vnode_b)*1e6
let vbn_v = v(vbn)
let iref_v = v(iref)
let diode_drain_v = v(xbias.diode_mid)
let supply_ua = -i(vdd)*1e6
let leg_cascode_margin_v = v(xbias.pref)-v(xbias.leg_top)-@n.xbias.xmleg_cc.nsg13_lv_nmos[vdss]
let ready_v = v(bias_ready)
print ichg_a_ua ichg_b_ua vbn_v iref_v diode_drain_v supply_ua leg_cascode_margin_v ready_v

* measure at the ramp peak
alter vnode_a dc=0.77
alter vnode_b dc=0.77
op
let ichg_a_peak_ua = i(vnode_a)*1e6
let ichg_b_peak_ua = i(vnode_b)*1e6
let mirror_vdsat_a_v = @n.xbias.xmp_a.nsg13_lv_pmos[vdss]
let cascode_vdsat_a_v = @n.xbias.xmpc_a.nsg13_lv_pmos[vdss]
let mirror_margin_a_v = v(vdd)-v(xbias.mid_a)-@n.xbias.xmp_a.nsg13_lv_pmos[vdss]
let cascode_margin_a_v = v(xbias.mid_a)-v(ichg_a)-@n.xbias.xmpc_a.nsg13_lv_pmos[vdss]
let mirror_margin_b_v = v(vdd)-v(xbias.mid_b)-@n.xbias.xmp_b.nsg13_lv_pmos[vdss]
let cascode_margin_b_v = v(xbias.mid_b)-v(ichg_b)-@n.xbias.xmpc_b.nsg13_lv_pmos[vdss]
let rout_a_mohm = 0.42/(op1.ichg_a_ua-ichg_a_peak_ua)
let rout_b_mohm = 0.42/(op1.ichg_b_ua-ichg_b_peak_ua)
print ichg_a_peak_ua ichg_b_peak_ua mirror_vdsat_a_v cascode_vdsat_a_v mirror_margin_a_v cascode_margin_a_v mirror_margin_b_v cascode_margin_b_v rout_a_mohm rout_b_mohm

* average over a ramp to 0.70 V
alter vnode_b dc=0.35
dc vnode_a 0 0.7 0.01
let ichg_a_ramp_ua = mean(i(vnode_a))*1e6
print ichg_a_ramp_ua

* measure the output capacitance
alter vnode_a dc=0.35
ac lin 1 10meg 10meg
let cout_a_ff = -imag(i(vnode_a))/(2*pi*10e6)*1e15
print cout_a_ff

* time the ramp to 0.70 V
save ramp_a rst vdd_r
tran 5p 23n 0 20p
let vhalf = v(vdd_r)[0]/2
meas tran t_release when v(rst)=$&vhalf fall=1
meas tran t_cross when v(ramp_a)=0.7 rise=1 from=10n
let ramp_a_ns = (t_cross-t_release)*1e9
print ramp_a_ns

* enter power-down at 50 ns with the reference source on, and turn the source off at 2 us
* The supply current of xbias is averaged once the leakage has settled in each state.
save vdd vdd#branch iref vbn bias_ready xbias.pref xbias.pgate xbias.vcas xbias.vcasn
tran 10n 4u 0 20n
meas tran pd_vdd_iref_on_a avg i(vdd) from=1.5u to=2u
meas tran pd_vdd_a avg i(vdd) from=3.5u to=4u
let pd_supply_iref_on_ua = -pd_vdd_iref_on_a*1e6
let pd_supply_ua = -pd_vdd_a*1e6
meas tran pd_iref_on_v find v(iref) at=2u
meas tran pd_iref_v find v(iref) at=4u
meas tran pd_vbn_v find v(vbn) at=4u
meas tran pd_ready_v find v(bias_ready) at=4u
meas tran pd_vcasn_v find v(xbias.vcasn) at=4u
meas tran pd_vdd_v find v(vdd) at=4u
meas tran pd_pref_v find v(xbias.pref) at=4u
meas tran pd_pgate_v find v(xbias.pgate) at=4u
meas tran pd_vcas_v find v(xbias.vcas) at=4u
let pd_pref_margin_v = pd_vdd_v-pd_pref_v
let pd_pgate_margin_v = pd_vdd_v-pd_pgate_v
let pd_vcas_margin_v = pd_vdd_v-pd_vcas_v
print pd_supply_ua pd_supply_iref_on_ua pd_iref_v pd_iref_on_v pd_vbn_v pd_ready_v pd_vcasn_v pd_pref_margin_v pd_pgate_margin_v pd_vcas_margin_v
.endc

.end
