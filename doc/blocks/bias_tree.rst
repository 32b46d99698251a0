Bias tree
=========

The bias tree turns the 20 uA reference into two 100 uA charging currents and the gate voltage ``vbn`` for the comparator tails. The reference enters the iref diode MIREF (W=4u L=2u ng=1), whose gate is ``vbn``. A wide, long device MIREF_C (W=40u L=4u ng=4) sits on top of MIREF with the same gate. It is a self-cascode, so the pin sits one NMOS Vgs above ``vss`` and MIREF's drain is held well below its gate.

.. important::

   The iref diode keeps its size (W=4u L=2u ng=1), but its drain is no longer tied to its gate. MIREF works at a drain voltage (``diode_drain_v``) of 0.180 V at typical and 0.147 V (ff, -40 C) to 0.223 V (ss, 105 C) over all corners and ends, in runs A and B below. A tail that you size as a multiple of MIREF and whose drain sits near 0.2 V therefore copies it closely. ``vbn`` is 15 to 22 mV higher than the gate of a plain diode at the same current (hand runs ``char/char_ss.sp`` and ``bt/bt3_ss.sp`` at ss, in the uncommitted folder ``build/runs/w1``).

The leg MLEG and MLEG_C copies MIREF and MIREF_C and sinks 20 uA from the PMOS reference. Its drain node ``pgate`` sits one PMOS Vsg below VDD, so MLEG_CC, biased from ``vcasn``, shields the leg from the supply. ``vcas`` comes from the PMOS diode MCAS_DIODE, which carries 10 uA from the half-size sink MCAS_SINK and MCAS_SINK_C. MCASN_SRC copies that current into the diode stack MCASN_TOP and MCASN_BOT, which sets ``vcasn`` so that ``leg_top`` sits near 0.45 V. Every leg is fed forward from iref. The tree has no loop, so it needs no start-up circuit and has no stability case.

The PMOS reference is the unit MP_REF with its cascode MPC_REF. Its diode is taken from the cascode drain, so the mirror devices need only their own saturation voltage. Each output (MP_A with MPC_A, MP_B with MPC_B) is five units, which gives 100 uA. The cascode drains face the timing node, and their fingers share drains to keep the junction small.

Each timing node swing couples into ``vcas`` through the cascode gate-drain capacitance, and ``vcas`` recovers only in tens of ns. MCAS_DECAP, a PMOS gate capacitor of about 9 pF (500 um2 of gate oxide) from ``vcas`` to ``vdd``, holds ``vcas`` through the ramp. Without it the ramp ran about 4% slower and its spread over supply and temperature was nearly four times larger in hand runs (see the failure notes).

The mirror gate ``pgate`` carries no low-pass filter in this first cut. A filter would slow the bias and could hide a frequency shift from the block benches. You can add one later for the jitter estimate.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``iref``
     - input
     - 20 uA into the iref diode, one NMOS Vgs above ``vss``
   * - ``ichg_a``, ``ichg_b``
     - output
     - 100 uA each into a timing node from 0 to 0.77 V
   * - ``vbn``
     - output
     - gate of the iref diode, joined to ``iref`` through RVBN (rsil, about 25 ohm, no DC current)
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

The subcircuit line is ``.subckt bias_tree iref ichg_a ichg_b vbn vdd vss``.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Role
   * - MIREF
     - NMOS
     - 4u/2u, ng=1
     - iref diode, unit for the comparator tails
   * - MIREF_C
     - NMOS
     - 40u/4u, ng=4
     - self-cascode of the diode
   * - MLEG, MLEG_C
     - NMOS
     - copies of MIREF, MIREF_C
     - 20 uA into the PMOS reference
   * - MLEG_CC
     - NMOS
     - 40u/4u, ng=4
     - leg cascode on ``vcasn``
   * - MCAS_SINK, MCAS_SINK_C
     - NMOS
     - 2u/2u, 20u/4u ng=2
     - 10 uA for ``vcas``
   * - MCAS_DIODE, MCASN_SRC
     - PMOS
     - 4u/1u, ng=1
     - set ``vcas``, copy its current into the ``vcasn`` stack
   * - MCASN_TOP, MCASN_BOT
     - NMOS
     - 20u/4u ng=2, 3u/2u ng=1
     - set ``vcasn``
   * - MP_REF, MPC_REF
     - PMOS
     - 80u/1u ng=16, 40u/0.5u ng=8
     - reference unit and its cascode
   * - MP_A, MP_B
     - PMOS
     - 400u/1u, ng=80
     - output mirror, five units
   * - MPC_A, MPC_B
     - PMOS
     - 200u/0.5u, ng=40
     - output cascode, five units
   * - MCAS_DECAP
     - PMOS
     - 100u/5u, ng=10
     - about 9 pF from ``vcas`` to ``vdd``

Fingers are 5 um wide in the PMOS mirror and at most 10 um elsewhere, because single fingers of tens of um gave a Vsg that rose with width in the kit's models. Junction areas follow the kit's own formula for the finger count.

Bench
-----

The block bench ``bias_tree`` feeds iref from 20 uA in parallel with 10 Mohm and 0.2 pF and loads ``vbn`` with 0.4 pF of cap_cpara for two comparator tails. Both outputs are held by bench sources at 0.35 V, then at 0.77 V. A DC sweep of ``ichg_a`` from 0 to 0.70 V gives the mean current of a ramp, and an AC analysis at 10 MHz gives the output capacitance at 0.35 V. A second copy of the tree, on its own supply, charges a ``timing_cap`` at code 8 with 150 fF of comparator load, reset through the sg13g2_buf_8 and sg13g2_inv_4 that ``phase_latch`` uses, and reports the time from the 50% point of the falling reset to the 0.70 V crossing (``ramp_a_ns``). Saturation voltages are the model's own ``vdss``, read through operating-point probes, and each margin is Vds minus ``vdss``.

The figures come from two runs:

A. ``signoff sim signoff/boot_osc.toml bias_tree --corner typ_1p20V_27C,slow_1p08V_m40C,fast_1p32V_105C -j 2 --out build/runs/w1/bias_tree_corners``

B. ``signoff sim signoff/boot_osc.toml bias_tree --corner typ_1p20V_27C,slow_1p08V_m40C,fast_1p32V_105C --at vdd=1.08,1.32 --at temp=-40,105 -j 2 --out build/runs/w1/bias_tree_drift``

Run B holds the crossings ss, 1.08 V, 105 C (slow corner at 105 C) and ff, 1.08 V, 105 C (fast corner at 1.08 V), and the supply and temperature ends at every process corner.

Results
-------

.. list-table::
   :header-rows: 1

   * - Budget line
     - Target
     - Simulated
     - Run
   * - charging current I at 0.35 V
     - 100 uA a side
     - 99.61 (tt), 99.61 (ss, -40 C), 99.56 uA (ff, 105 C), a and b equal
     - A
   * - current at the 0.77 V peak
     - flat
     - 99.45, 99.28, 99.46 uA (0.16%, 0.32%, 0.10% below 0.35 V)
     - A
   * - mean current of a ramp to 0.70 V
     - used by the model
     - 99.60, 99.59, 99.55 uA
     - A
   * - mirror and cascode Vdsat at a 0.77 V node, ss, 1.08 V, 105 C
     - at most 0.12 V each, 30 mV to spare
     - 0.154 V and 0.158 V, margins +13 mV and -15 mV (not met)
     - B
   * - mirror and cascode Vdsat at a 0.77 V node, ss, 1.08 V, -40 C
     - as above
     - 0.104 V and 0.107 V, margins +13 mV and +86 mV (spare not met on the mirror)
     - A
   * - leg cascode MLEG_CC margin, ss, 1.08 V
     - saturated
     - +35 mV at -40 C, +63 mV at 105 C
     - A, B
   * - iref pin voltage (``iref_v``, ``vbn_v``)
     - one NMOS Vgs, not following VDD
     - 0.479 V (tt), 0.518 V (ss, -40 C), 0.444 V (ff, 105 C), unchanged by supply
     - A, B
   * - charge term, mean ramp current over supply and temperature
     - within the ±0.5% of the charge term
     - ±0.18% (tt), ±0.17% (ss), ±0.23% (ff)
     - B
   * - charge term, ramp time into ``timing_cap`` at code 8
     - within the ±0.5% of the charge term
     - ±0.33% (tt, 9.111 to 9.172 ns), ±0.27% (ss), ±0.41% (ff)
     - B
   * - reference and cascode legs at 1.2 V, 27 C
     - 60 uA
     - 38.6 uA (237.8 uA supply less 199.2 uA of charging current)
     - A
   * - charging legs at 1.2 V, 27 C
     - 200 uA
     - 199.2 uA
     - A

The charge-term rows are half the spread between the four ends (1.08 and 1.32 V, -40 and 105 C) at each process corner. The ramp-time row contains the bias tree's output capacitance and the timing capacitor's own drift, but not the comparator's input capacitance or the cap_cmim voltage coefficient.

The saturation line is not met at 105 C. The model's ``vdss`` of a PMOS carrying 100 uA stays near 0.15 V at 105 C even in weak inversion (0.154 V at W/L 400 in run B, about 0.145 V at W/L 800 in a hand run), so two stacked devices need about 0.30 V of the 0.31 V and leave no 30 mV spare for each. ``vcas`` splits the headroom so that the mirror keeps a positive margin, since its drain voltage is copied by the reference branch. The cascode leaves saturation only above about 0.75 V at ss, 1.08 V, 105 C, after the 0.70 V threshold, and the current at 0.77 V is still 0.24% below that at 0.35 V there.

Figures for the model and the top level
---------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, 105 C
   * - output resistance ``rout_a_mohm`` (0.35 to 0.77 V)
     - 2.6 Mohm
     - 1.3 Mohm
     - 4.4 Mohm
   * - output capacitance ``cout_a_ff`` at 0.35 V
     - 124 fF
     - 134 fF
     - 111 fF
   * - ramp to 0.70 V at code 8 (``ramp_a_ns``)
     - 9.141 ns
     - 9.979 ns
     - 8.301 ns

All figures come from run A. The output capacitance sits on each timing node in the oscillator. The timing capacitor counts 124 fF of it when C0 is placed.

Not run
-------

No mismatch samples, noise analysis or periodic transient with alternating resets was run. In the oscillator each reset still kicks ``vcas`` by a few mV (the coupled charge divided by about 11 pF), and the whole-oscillator benches are where that shows.
