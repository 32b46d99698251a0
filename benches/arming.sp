Comparator arming against the charging current
.include ../build/netlist/comparator.spice

Vvdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Bias tree and reference network
.include bias.spice

* Both comparator inputs held in reset
Vreset reset_level 0 0
Rreset_a reset_level vin_a 50
Rreset_b reset_level vin_b 50

* Arm the two sides in turn at 50 MHz, or hold a armed when toggle is 0
.param toggle=1
Varm arm_in 0 pulse({vdd*(1-toggle)} {vdd} 2n 100p 100p 9.9n 20n)
xarm_a arm_a arm_in vbench 0 sg13g2_buf_1
xarm_inv arm_b_in arm_in vbench 0 sg13g2_inv_1
xarm_b arm_b arm_b_in vbench 0 sg13g2_buf_1

xcmp_a vin_a vref vbn arm_a out_a vdd 0 comparator
xcmp_b vin_b vref vbn arm_b out_b vdd 0 comparator
xload_a load_a out_a vbench vbench 0 sg13g2_nand2_1
xload_b load_b out_b vbench vbench 0 sg13g2_nand2_1

.save i(vnode_a) v(vbn) v(arm_a)

.control
* A 50 ps step limit keeps both runs short; the averaged current moves by far less than the row
tran 10p 400n 0 50p
meas tran ichg_toggle avg i(vnode_a) from=200n to=400n
meas tran vbn_toggle avg v(vbn) from=200n to=400n
meas tran arm_low_toggle min v(arm_a) from=200n to=400n
alterparam toggle=0
reset
tran 10p 400n 0 50p
meas tran ichg_static avg i(vnode_a) from=200n to=400n
meas tran vbn_static avg v(vbn) from=200n to=400n
meas tran arm_low_static min v(arm_a) from=200n to=400n
* Measures belong to the plot of their analysis, so the first run's are named through tran1
let shift_pct = abs(tran1.ichg_toggle - ichg_static)/ichg_static*100
let vbn_shift_mv = (tran1.vbn_toggle - vbn_static)*1e3
let ichg_shift_na = (tran1.ichg_toggle - ichg_static)*1e9
print shift_pct vbn_shift_mv ichg_shift_na
.endc
.end
