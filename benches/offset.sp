Comparator input offset from a DC sweep
.include ../build/netlist/comparator.spice

* supplies, the comparator on its own
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
rmidtop vdd mid 1meg
rmidbot mid 0 1meg

* bias tree and reference network
.include bias.spice

* arm held high by a kit buffer
xarm arm vdd vdd 0 sg13g2_buf_1

* input through 50 ohm
vinsrc vinsrc 0 0.70
rin vinsrc vin 50

* device under test, latch input load and its wire
xdut vin vref vbn arm out vddc 0 comparator
xlatch latch out vdd vdd 0 sg13g2_nand2_1
xwire out 0 cparasitic c=5f

.control
* The output moves from rail to rail within a few uV, so the trip is first found over
* +-100 mV in 0.5 mV steps and then over +-1 mV in 1 uV steps.
dc vinsrc 0.60 0.80 0.5e-3
meas dc vcoarse when v(out)=v(mid) rise=1
let vlow = vcoarse - 1e-3
let vhigh = vcoarse + 1e-3
dc vinsrc $&vlow $&vhigh 1e-6
meas dc vtrip when v(out)=v(mid) rise=1
let vos_mv = (vtrip - v(vref)[0])*1e3
print vos_mv
.endc
.end
