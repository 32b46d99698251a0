Comparator delay for an 80 V/us ramp
.include ../build/netlist/comparator.spice

* supplies, the comparator on its own
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
rmidtop vdd mid 1meg
rmidbot mid 0 1meg

* bias from a copy of the bias tree's NMOS side, and the reference network
.include bias_replica.spice

* arm held high by a kit buffer
xarm arm vdd vdd 0 sg13g2_buf_1

* ramp from 0 V at 80 V/us through 50 ohm
vramp ramp 0 pwl(0 0 1n 0 16n 1.2)
rramp ramp vin 50

* device under test, latch input load and its wire
xdut vin vref vbn arm out vddc 0 comparator
xlatch latch out vdd vdd 0 sg13g2_nand2_1
xwire out 0 cparasitic c=5f

.save v(vin) v(vref) v(out) v(mid) v(vdd) i(vddc) i(vramp)
.save v(xdut.o2p) v(xdut.o2n) v(xdut.dso) v(xdut.dsm) v(xdut.pout)

.control
tran 2p 12n

* crossing and output edge
meas tran tcross when v(vin)=v(vref) rise=1
meas tran tout when v(out)=v(mid) rise=1
let delay_ns = (tout - tcross)*1e9

* end of each part: chain zero crossing, D/S output at its balance level, PINV output at mid-swing
meas tran tzero when v(xdut.o2p)=v(xdut.o2n) rise=1
meas tran vbalance find v(xdut.dsm) at=$&tzero
meas tran tds when v(xdut.dso)=$&vbalance fall=1
meas tran tpinv when v(xdut.pout)=v(mid) rise=1
let pa_ns = (tzero - tcross)*1e9
let ds_ns = (tds - tzero)*1e9
let pinv_ns = (tpinv - tds)*1e9
let inv_ns = (tout - tpinv)*1e9

* slope at the crossing
meas tran t69 when v(vin)=0.69 rise=1
meas tran t71 when v(vin)=0.71 rise=1
let slope_v_per_us = 0.02/(t71 - t69)*1e-6

* supply current ahead of the crossing
meas tran iddc avg i(vddc) from=5n to=8.5n
let idd_ua = -iddc*1e6

* charge drawn by the input from 0.1 V to 0.69 V
meas tran iin avg i(vramp) from=2.25n to=9.625n
meas tran vstart find v(vin) at=2.25n
meas tran vstop find v(vin) at=9.625n
let cin_ff = -iin*7.375e-9/(vstop - vstart)*1e15

* swing of pout and out before and after the crossing
meas tran outlow find v(out) at=8n
meas tran outhigh find v(out) at=11.9n
meas tran pouthigh find v(xdut.pout) at=11.9n
meas tran supply find v(vdd) at=11.9n
let out_low_mv = outlow*1e3
let out_high_drop_mv = (supply - outhigh)*1e3
let pout_high_drop_mv = (supply - pouthigh)*1e3

print out_low_mv out_high_drop_mv pout_high_drop_mv
print delay_ns pa_ns ds_ns pinv_ns inv_ns slope_v_per_us idd_ua cin_ff
.endc
.end
