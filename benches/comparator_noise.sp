Comparator input noise at the trip point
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

* cascoded iref source into the iref diode
iref 0 vbn 20u
riref vbn 0 10meg noisy=0
ciref vbn 0 0.2p
xdiode vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
.endc
.end
