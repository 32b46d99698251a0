* Comparator bench bias from kit devices

* Copy the bias tree's iref diode, every other gate on iref and the vbn resistor, so that vbn and
* the capacitance on iref are the tree's. The comparator's own configuration holds the drawn cell
* alone, so the bench carries no bias tree cell. The legs' drains go to vdd, where the tree has
* its PMOS side.
Iiref 0 iref 20u
Riref iref 0 10meg
Ciref iref 0 0.2p
XMIREF_C iref iref diode_mid 0 sg13_lv_nmos w=40u l=4u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMIREF diode_mid iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLEG_C vdd iref leg_mid 0 sg13_lv_nmos w=40u l=4u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMLEG leg_mid iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCAS_SINK_C vdd iref sink_mid 0 sg13_lv_nmos w=20u l=4u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMCAS_SINK sink_mid iref 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRVBN iref vbn 0 rsil w=0.5e-6 l=0.5e-6 m=1 b=0

* Build the reference network of the top level
Vvref vref_source 0 0.70
Rvref vref_source vref 5k
xcref vref 0 cap_cmim w=36.5u l=36.5u
