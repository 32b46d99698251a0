Comparator and charging current noise for the jitter estimate
.include ../build/netlist/bias_tree.spice
.include ../build/netlist/comparator.spice
.option sparse

* supplies, the comparator on its own
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
rmidtop vdd mid 1meg noisy=0
rmidbot mid 0 1meg noisy=0

* reference network of the top level, source resistors noiseless
vrefsrc vrefsrc 0 0.70
rrefsrc vrefsrc vref 5k noisy=0
xcref vref 0 cap_cmim w=36.5u l=36.5u m=1

* cascoded iref source into the bias tree, its outputs held at mid-ramp
* The 1 ohm sense resistor is noiseless, so the noise across it is the charging current's.
iref 0 iref dc 20u ac 1
riref iref 0 10meg noisy=0
ciref iref 0 0.2p
xbias_off bias_off 0 vdd 0 sg13g2_buf_1
xbias iref ichg_a ichg_b vbn bias_off bias_ready vdd 0 bias_tree
vnode_a sense_a 0 0.35
rsense_a ichg_a sense_a 1 noisy=0
vnode_b ichg_b 0 0.35

* arm held high by a kit buffer
xarm arm vdd vdd 0 sg13g2_buf_1

* input through 50 ohm
vinsrc vinsrc 0 dc 0.70 ac 1
rin vinsrc vin 50 noisy=0

* device under test, latch input load and its wire
xdut vin vref vbn arm out vddc 0 comparator
xlatch latch out vdd vdd 0 sg13g2_nand2_1
xwire out 0 cparasitic c=5f

.control
* check that the filter resistor makes noise, as its share of the charging current noise from 1 kHz to 10 MHz
* Summary points give each noise source a total of its own, and its dotted name needs the plot and quotes.
noise v(ichg_a,sense_a) iref dec 5 1e3 1e7 1
let rfilt_noise_na = "noise2.onoise_total_n.xbias.xrfilt.nr1_body thermal noise"*1e9
let charging_noise_na = onoise_total*1e9
let rfilt_share_pct = 100*(rfilt_noise_na/charging_noise_na)^2
print rfilt_noise_na charging_noise_na rfilt_share_pct

* find the trip point of pout, coarse then fine
dc vinsrc 0.60 0.80 1m
meas dc vcoarse when v(xdut.pout)=v(mid)
let vlow = vcoarse - 2e-3
let vhigh = vcoarse + 2e-3
dc vinsrc $&vlow $&vhigh 1u
meas dc vtrip when v(xdut.pout)=v(mid)
alter vinsrc dc = $&vtrip

* noise at the preamplifier output, 1 MHz to 100 GHz
noise v(xdut.o2p,xdut.o2n) vinsrc dec 40 1e6 1e11
print onoise_total inoise_total
setplot previous

* integrate the output density and refer it to the input by the low-frequency gain
let f = real(frequency)
let npts = length(f)
let last = npts - 1
let prev = npts - 2
let p = onoise_spectrum^2
let df = f[1,$&last] - f[0,$&prev]
let pm = (p[1,$&last] + p[0,$&prev])/2
let out_power = mean(df*pm)*last
let chain_gain = onoise_spectrum[0]/inoise_spectrum[0]
let cmp_noise_mv = sqrt(out_power)/chain_gain*1e3
let density_nv = inoise_spectrum[0]*1e9
print chain_gain density_nv cmp_noise_mv

* charging current noise at mid-ramp, 1 kHz to 100 GHz
op
let ichg_ua = i(vnode_a)*1e6
print ichg_ua
noise v(ichg_a,sense_a) iref dec 20 1e3 1e11
setplot previous
let current_density = onoise_spectrum^2
set wr_singlescale
set wr_vecnames
wrdata current_noise.txt current_density
.endc
.end
