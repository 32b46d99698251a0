* Boot oscillator top level
.include ../build/netlist/bias_tree.spice
.include ../build/netlist/timing_cap.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/phase_latch.spice

.subckt boot_osc iref vref en pd trim3 trim2 trim1 trim0 clk vdd vss

* Feed the charging currents straight into the timing nodes
* The latch removes the bias only once the high phase has ended, and starts the oscillator once
* the bias reports that its fast start has let go.
xbias iref node_a node_b vbn bias_off bias_ready vdd vss bias_tree

* Timing capacitors
xcap_a node_a rst_a rst_a_b trim3 trim2 trim1 trim0 vdd vss timing_cap
xcap_b node_b rst_b rst_b_b trim3 trim2 trim1 trim0 vdd vss timing_cap

* Comparators
xcmp_a node_a vref vbn arm_a cmp_a vdd vss comparator
xcmp_b node_b vref vbn arm_b cmp_b vdd vss comparator

* Latch and drivers
xlatch cmp_a cmp_b en pd bias_ready rst_a rst_a_b rst_b rst_b_b arm_a arm_b clk bias_off vdd vss phase_latch

* Reference decoupling, 2 pF of cap_cmim at 1.5 fF/um2
xcref vref vss cap_cmim w=36.5u l=36.5u

* Estimated wire loads until the top level is drawn
xwire_node_a node_a vss cparasitic C=20f
xwire_node_b node_b vss cparasitic C=20f
xwire_vref vref vss cparasitic C=20f
xwire_cmp_a cmp_a vss cparasitic C=5f
xwire_cmp_b cmp_b vss cparasitic C=5f
xwire_rst_a rst_a vss cparasitic C=10f
xwire_rst_b rst_b vss cparasitic C=10f
xwire_rst_a_b rst_a_b vss cparasitic C=10f
xwire_rst_b_b rst_b_b vss cparasitic C=10f

.ends boot_osc
