* Comparator bench bias and reference

* Feed the bias tree from the cascoded reference source and hold its outputs at mid-ramp
.include ../build/netlist/bias_tree.spice
Iiref 0 iref 20u
Riref iref 0 10meg
Ciref iref 0 0.2p
xbias_off bias_off 0 vdd 0 sg13g2_buf_1
xbias iref ichg_a ichg_b vbn bias_off bias_ready vdd 0 bias_tree

Vnode_a ichg_a 0 0.35
Vnode_b ichg_b 0 0.35

* Build the reference network of the top level
Vvref vref_source 0 0.70
Rvref vref_source vref 5k
xcref vref 0 cap_cmim w=36.5u l=36.5u
