Comparator stage parameters at the trip point
.include ../build/netlist/comparator.spice

* supplies, the comparator on its own
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
rmidtop vdd mid 1meg
rmidbot mid 0 1meg

* reference network of the top level
vrefsrc vrefsrc 0 0.70
rrefsrc vrefsrc vref 5k
xcref vref 0 cap_cmim w=36.5u l=36.5u m=1

* cascoded iref source into the iref diode
iref 0 vbn 20u
riref vbn 0 10meg
ciref vbn 0 0.2p
xdiode vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* arm from a kit buffer, high until the D/S load is measured
varm armin 0 {vdd}
xarm arm armin vdd 0 sg13g2_buf_1

* input through 50 ohm, with a small signal for .ac
vinsrc vinsrc 0 dc 0.70 ac 1
rin vinsrc vin 50

* device under test, latch input load and its wire
xdut vin vref vbn arm out vddc 0 comparator
xlatch latch out vdd vdd 0 sg13g2_nand2_1
xwire out 0 cparasitic c=5f

* drive probes for the inverter estimate, 1 um each at full gate drive
xproben vdd vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprobep 0 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
* find the trip point of pout, coarse then fine
dc vinsrc 0.60 0.80 1m
meas dc vcoarse when v(xdut.pout)=v(mid)
let vlow = vcoarse - 2e-3
let vhigh = vcoarse + 2e-3
dc vinsrc $&vlow $&vhigh 1u
meas dc vtrip when v(xdut.pout)=v(mid)
alter vinsrc dc = $&vtrip
op

* first stage
let stage_iss_ua = (@n.xdut.xm1.nsg13_lv_nmos[ids] + @n.xdut.xm2.nsg13_lv_nmos[ids])*1e6
let stage_gm_ms = @n.xdut.xm1.nsg13_lv_nmos[gm]*1e3
let rload = (v(vddc) - v(xdut.o1n))/@n.xdut.xm1.nsg13_lv_nmos[ids]
let stage_r_kohm = 1/(1/rload + @n.xdut.xm1.nsg13_lv_nmos[gds])/1e3
let vin_balance = v(vin)

* second stage
let stage2_iss_ua = (@n.xdut.xm4.nsg13_lv_nmos[ids] + @n.xdut.xm5.nsg13_lv_nmos[ids])*1e6
let stage2_gm_ms = @n.xdut.xm5.nsg13_lv_nmos[gm]*1e3
let rload2 = (v(vddc) - v(xdut.o2p))/@n.xdut.xm5.nsg13_lv_nmos[ids]
let stage2_r_kohm = 1/(1/rload2 + @n.xdut.xm5.nsg13_lv_nmos[gds])/1e3

* D/S pair and PINV
let ds_iss_ua = (@n.xdut.xm7.nsg13_lv_nmos[ids] + @n.xdut.xm8.nsg13_lv_nmos[ids])*1e6
let ds_gm_ms = @n.xdut.xm8.nsg13_lv_nmos[gm]*1e3
let ds_vinit_v = v(vddc) - v(xdut.dsm)
let mirror_gm_ms = @n.xdut.xm10.nsg13_lv_pmos[gm]*1e3
let pinv_iss_ua = @n.xdut.xm13.nsg13_lv_nmos[ids]*1e6
let pinv_gm_ms = @n.xdut.xm12.nsg13_lv_pmos[gm]*1e3
let supply_v = v(vddc)

* headroom of the first tail and the D/S pair
let tail_margin_mv = (v(xdut.t1) - @n.xdut.xm3.nsg13_lv_nmos[vdss])*1e3
let ds_vgd_margin_mv = (@n.xdut.xm7.nsg13_lv_nmos[vth] - (v(xdut.o2n) - v(xdut.dsm)))*1e3

* drive probes
let ion_n_ua_per_um = @n.xproben.nsg13_lv_nmos[ids]*1e6
let ion_p_ua_per_um = @n.xprobep.nsg13_lv_pmos[ids]*1e6
let cgate_n_ff_per_um = @n.xproben.nsg13_lv_nmos[cgg]*1e15
let cgate_p_ff_per_um = @n.xprobep.nsg13_lv_pmos[cgg]*1e15
let cdrain_n_ff_per_um = @n.xproben.nsg13_lv_nmos[cjd]*1e15
let cdrain_p_ff_per_um = @n.xprobep.nsg13_lv_pmos[cjd]*1e15
print stage_iss_ua stage_gm_ms stage_r_kohm stage2_iss_ua stage2_gm_ms stage2_r_kohm
print ds_iss_ua ds_gm_ms ds_vinit_v pinv_iss_ua pinv_gm_ms supply_v vin_balance
print tail_margin_mv ds_vgd_margin_mv
print ion_n_ua_per_um ion_p_ua_per_um cgate_n_ff_per_um cgate_p_ff_per_um cdrain_n_ff_per_um cdrain_p_ff_per_um

* keep the figures that the .ac plot needs
set rload1 = $&stage_r_kohm
set rload2 = $&stage2_r_kohm
set gm1 = $&stage_gm_ms
set gmds = $&ds_gm_ms
set gmmirror = $&mirror_gm_ms
set gmpinv = $&pinv_gm_ms

* gains and poles from .ac
ac dec 40 1meg 200g
let g1 = mag(v(xdut.o1p) - v(xdut.o1n))/mag(v(vin) - v(vref))
let g2 = mag(v(xdut.o2p) - v(xdut.o2n))/mag(v(xdut.o1p) - v(xdut.o1n))
let stage_gain = g1[0]
let stage2_gain = g2[0]
let g1corner = g1[0]/sqrt(2)
let g2corner = g2[0]/sqrt(2)
meas ac f1 when g1=$&g1corner fall=1
meas ac f2 when g2=$&g2corner fall=1
let stage_c_ff = 1/(2*pi*f1*$rload1*1e3)*1e15
let stage2_c_ff = 1/(2*pi*f2*$rload2*1e3)*1e15
let stage_wu_grad = $gm1*1e-3/(stage_c_ff*1e-15)/1e9

* node capacitance of pout at 1 GHz
let y3 = $gmpinv*1e-3*v(xdut.dso)/v(xdut.pout)
let y3i = imag(y3)
meas ac y3im find y3i at=1e9
let pinv_c_ff = abs(y3im)/(2*pi*1e9)*1e15
print stage_gain stage_c_ff stage_wu_grad stage2_gain stage2_c_ff pinv_c_ff

* D/S load with arm low, so that the clamp holds pout and M12 adds no Miller charge
* The mirror and pair currents are taken from their own gate voltages, so that the mirror's lag is not read as load.
alter varm dc = 0
op
ac dec 40 1meg 200g
let y2 = -($gmmirror*v(xdut.dsm) + $gmds*(v(xdut.o2p) - v(xdut.t3)))*1e-3/v(xdut.dso)
let y2i = imag(y2)
meas ac y2im find y2i at=1e9
let ds_c_ff = abs(y2im)/(2*pi*1e9)*1e15
print ds_c_ff
.endc
.end
