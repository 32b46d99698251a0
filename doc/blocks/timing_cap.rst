Timing capacitor
================

The timing capacitor holds the node that the charging current ramps from the start voltage V0 to the 0.70 V threshold. The main cap_cmim CMAIN runs from ``node`` to ``vss``. Fifteen unit cap_cmim plates (CT0_1 to CT3_8) have their top plates on ``node`` and their bottom plates on four NMOS switches MT0 to MT3 to ``vss``, one switch for the 1, 2, 4 and 8 units of each bit. A high bit closes its switch and adds its units, so a higher code gives more capacitance and a lower frequency. An open switch leaves its units in series with the switch drain, and about 0.6 fF of each unit stays on the node.

While ``rst`` is high, the reset switch MRST holds ``node`` near ``vss``. The charging current keeps flowing during reset, so V0 is the current times the on-resistance of MRST, about 37 ohm at ss, 1.08 V, 105 C, where it is highest. The half-size dummy MDUM, with source and drain on ``node`` and gate on ``rst_b``, takes back the channel charge that MRST releases. CWIRE adds 20 fF of estimated wire load. The ``vdd`` port is not used inside the cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``node``
     - inout
     - timing node, top plate of every cap_cmim
   * - ``rst``
     - input
     - high holds ``node`` at ``vss``
   * - ``rst_b``
     - input
     - complement of ``rst``, drives the dummy
   * - ``trim3`` to ``trim0``
     - input
     - high adds 8, 4, 2 and 1 units
   * - ``vdd``, ``vss``
     - supply
     - ``vdd`` is not connected inside

The subcircuit line is ``.subckt timing_cap node rst rst_b trim3 trim2 trim1 trim0 vdd vss``.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - CMAIN
     - cap_cmim 24.0 um square, 867.8 fF drawn
     - main capacitor C0
   * - CT0_1 to CT3_8
     - cap_cmim 3.90 um square, 23.44 fF drawn, one instance per unit
     - trim units
   * - MT0, MT1, MT2, MT3
     - NMOS 1u, 2u, 4u, 8u with L=0.13u, 1 um fingers
     - bottom-plate switches, under 1 kohm per unit at ss, 1.08 V, 105 C (hand run)
   * - MRST
     - NMOS 24u/0.13u, ng=4, shared drains on ``node``
     - reset switch
   * - MDUM
     - NMOS 12u/0.13u, ng=2
     - half-size dummy
   * - CWIRE
     - cap_cpara 20 fF
     - wire load of the node inside the cell

The two plate sizes are the parameters ``main_side`` and ``unit_side`` in the schematic's SIZES block, so you can re-centre C0 and Cu by editing two numbers.

Placing C0 and Cu
-----------------

A square cap_cmim of side s (in um) gives C = 1.5·s² + 0.16·s fF at the typical corner. The area term follows the cap corner (0.9 and 1.1 times), and the 0.04 fF/um edge term does not.

The unit is s = 3.90 um, 23.44 fF drawn. Its effective step is 22.80 fF, because 0.64 fF of each open unit stays on the node in series with its switch drain. To move the step, scale the drawn unit by 23.44/22.80.

The node capacitance at code 0 is the sum of these parts at the typical corner:

.. list-table::
   :header-rows: 1

   * - Part
     - Capacitance
   * - CMAIN (24.0 um)
     - 867.8 fF
   * - comparator first-pair gate (bench stand-in, ``cin_ff`` of the comparator bench)
     - 53 fF
   * - bias tree output capacitance (bench stand-in, ``cout_a_ff`` of the bias_tree bench)
     - 124 fF
   * - CWIRE
     - 20 fF
   * - MRST off, MDUM on, 15 open units
     - 52.2 fF
   * - total C(0), simulated
     - 1117.1 fF

C(7.5) is then 1117.1 + 7.5 × 22.80 = 1288.1 fF. To move C(7.5) by a given amount, change CMAIN by the same amount and solve 1.5·s² + 0.16·s = C for the new ``main_side``. Note that the top level adds its own 20 fF of wire on each timing node, which the sum above does not contain.

C0 was first placed for a 150 fF comparator input and a 0.9 ns loop delay. The comparator loads the node with 53 fF, the top level adds 20 fF of wire, and the loop delay is about 1.1 ns, so the typical best code came out at 11 (``trim`` at typ_1p20V_27C with CMAIN at 22.94 um). CMAIN was then enlarged by 75 fF to 24.0 um, which puts the best codes at 2 (slow), 7 (typical) and 13 (fast) in the ``trim`` runs, with two codes to spare at each end.

Bench
-----

The block bench ``timing_cap`` charges ``node`` from 100 uA in parallel with 1.5 Mohm to a 0.35 V bench source, with 124 fF of cap_cpara for the bias tree's output and 53 fF for the comparator input. ``rst`` comes from an sg13g2_buf_8 fed by a 100 ps edge, and ``rst_b`` from an sg13g2_inv_4 on ``rst``, the drivers that ``phase_latch`` uses. Each trim bit comes from an sg13g2_buf_1 on a DC level. One transient runs for each of the codes 0, 1, 7, 8, 14 and 15, and the reset is released at 10 ns.

The capacitance is the current times the time between 0.05 V and 0.65 V, divided by 0.6 V. The window is centred on 0.35 V, where the bench source gives exactly 100 uA. ``v0_mv`` is the node at 9.95 ns, while ``rst`` is high. ``v0_start_mv`` extrapolates the ramp back to the 50% point of the falling ``rst``, so it also contains the release kick.

The figures come from these runs:

C. ``signoff sim signoff/boot_osc.toml timing_cap --corner NAME -j 1 --out build/runs/main/tcap_NAME``, once for each of typ_1p20V_27C, slow_1p08V_m40C and fast_1p32V_105C, with CMAIN at 24.0 um and the 53 fF comparator stand-in.

D. ``signoff sim signoff/boot_osc.toml timing_cap --corner typ_1p20V_27C,slow_1p08V_m40C,fast_1p32V_105C --at vdd=1.08,1.32 --at temp=-40,105 -j 2 --out build/runs/w1/timing_cap_drift``, made earlier with CMAIN at 22.94 um and the 150 fF stand-in. It was not repeated after the change. The V0 figures depend on the reset switch and its drive, which did not change.

Run D holds ss, 1.08 V, 105 C and the supply and temperature ends at every process corner.

Results
-------

.. list-table::
   :header-rows: 1

   * - Budget line
     - Target
     - Simulated
     - Run
   * - node capacitance at code 7.5
     - 1.31 pF
     - 1.288 pF (tt), 1.409 pF (ss), 1.167 pF (ff)
     - C
   * - trim unit Cu
     - 22.8 fF, Cu/C(0) near 0.02
     - 22.80 fF and 0.0204 (tt), 25.07 fF (ss), 20.53 fF (ff)
     - C
   * - span of 15 steps
     - 1.30
     - 1.306 (tt), 1.308 (ss), 1.304 (ff)
     - C
   * - step at code 0 and at code 15, in capacitance
     - 1.8% and 1.4% of frequency, below 2%
     - 2.02% at code 0 (tt), 2.03% (ss), 2.00% (ff), which the loop delay dilutes to 1.79 to 1.84% of frequency in the ``trim`` runs
     - C
   * - code at typical, slow, fast
     - 7 or 8, about 1, about 14
     - 7, 2, 13 in the ``trim`` runs
     - ``trim``
   * - start voltage V0 at the end of reset (``v0_mv``)
     - at most 5 mV
     - 2.57 mV (tt, run C), at most 3.69 mV (ss, 1.08 V, 105 C, run D)
     - C, D
   * - V0 over supply and temperature
     - within ±2 mV at each corner
     - ±0.71 mV (tt), ±0.81 mV (ss), ±0.66 mV (ff)
     - D
   * - start with the release kick (``v0_start_mv``)
     - at most 5 mV
     - 5.8 to 6.7 mV (tt), 5.3 to 6.7 mV (ss), 6.1 to 7.2 mV (ff), not met
     - D
   * - start with the kick over supply and temperature
     - within ±2 mV at each corner
     - ±0.46 mV (tt), ±0.71 mV (ss), ±0.58 mV (ff)
     - D
   * - C(7.5) over supply and temperature
     - share of the ±0.5% charge term
     - ±0.11% (tt), ±0.11% (ss), ±0.12% (ff)
     - D

The release kick is +2.9 to +4.5 mV. Most of MRST's channel charge leaves through its source to ``vss`` as ``rst`` falls, so the half-size dummy takes back more charge than MRST leaves on the node. A third-size dummy cancelled the kick in a hand run at tt, 27 C (with the sg13g2_buf_4 and sg13g2_inv_2 drive of an earlier bench), but its start then moved 1.4 mV from 1.08 to 1.32 V against 0.13 mV with the half-size dummy. The offset is trimmed out and the drift is not, so the half-size dummy stays. The kick depends on the edges of ``rst`` and ``rst_b``. With the sg13g2_buf_4 and sg13g2_inv_2 of the earlier bench it was about 0.8 mV larger.

The capacitance rises 0.12 to 0.15% from 1.08 to 1.32 V, because the dummy's channel stays on over more of the ramp at the higher supply.

Not run
-------

No mismatch samples were run, so the unit-to-unit step error is not known. The cap_cmim voltage coefficient is not in the kit's model and is not counted.
