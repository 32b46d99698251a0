Bias tree
=========

The bias tree turns the 20 uA reference into two 100 uA charging currents and the gate voltage ``vbn`` for the comparator tails. The reference enters the iref diode MIREF (W=4u L=2u ng=1), whose gate is ``vbn``. A wide, long device MIREF_C (W=40u L=4u ng=4) sits on top of MIREF with the same gate. It is a self-cascode, so the pin sits one NMOS Vgs above ``vss`` and MIREF's drain is held well below its gate.

.. important::

   The iref diode keeps its size (W=4u L=2u ng=1), but its drain is no longer tied to its gate. MIREF works at a drain voltage (``diode_drain_v``) of 0.180 V at typical and 0.147 V (ff, -40 C) to 0.223 V (ss, 105 C) over all corners and ends, in runs A and B below. A tail that you size as a multiple of MIREF and whose drain sits near 0.2 V therefore copies it closely. ``vbn`` is 15 to 22 mV higher than the gate of a plain diode at the same current (hand runs ``char/char_ss.sp`` and ``bt/bt3_ss.sp`` at ss, in the uncommitted folder ``build/runs/w1``).

The leg MLEG and MLEG_C copies MIREF and MIREF_C and sinks 20 uA from the PMOS reference. Its drain node ``pgate`` sits one PMOS Vsg below VDD, so MLEG_CC, biased from ``vcasn``, shields the leg from the supply. ``vcas`` comes from the PMOS diode MCAS_DIODE, which carries 10 uA from the half-size sink MCAS_SINK and MCAS_SINK_C. MCASN_SRC copies that current into the diode stack MCASN_TOP and MCASN_BOT, which sets ``vcasn`` so that ``leg_top`` sits near 0.45 V. Every leg is fed forward from iref. The tree has no loop, so it needs no start-up circuit and has no stability case.

The PMOS reference is the unit MP_REF with its cascode MPC_REF. Its diode is taken from the cascode drain, so the mirror devices need only their own saturation voltage. Each output (MP_A with MPC_A, MP_B with MPC_B) is five units, which gives 100 uA. The cascode drains face the timing node, and their fingers share drains to keep the junction small.

Each timing node swing couples into ``vcas`` through the cascode gate-drain capacitance, and ``vcas`` recovers only in tens of ns. MCAS_DECAP, a PMOS gate capacitor of about 9 pF (500 um2 of gate oxide) from ``vcas`` to ``vdd``, holds ``vcas`` through the ramp. Without it the ramp ran about 4% slower and its spread over supply and temperature was nearly four times larger in hand runs (see the failure notes).

The output mirror's gate ``pgate`` is filtered. RFILT, 1.5 kohm of rppd (2u/11.5u), joins it to the reference diode's gate ``pref``, and MFILT_CAP, a PMOS gate capacitor of 14.1 pF at typical (320u/5u, 1,600 um2 of gate), ties it to ``vdd``. With the output gates the corner lies near 5.6 MHz, so the noise of the reference side, which the 5:1 mirror multiplies, is filtered for the period jitter. The capacitor returns to ``vdd`` because the mirror's gate-source voltage must not follow supply noise above the corner. The resistor is 1.5 kohm and not 3 kohm because the charging current must follow a supply and a reference current that rise together over 2 us closely enough to be within 1% ten cycles after the ramp ends (``power_on_slow``), and the larger resistor left it 1.0 to 1.2% short there. It costs 0.09 ps of period jitter at typical (hand runs of ``power_on_slow`` and ``jitter`` with both resistors, in a working folder that was not kept).

Power-down
----------

``bias_off`` high turns the tree off, and no node floats. MPD_IREF sinks ``iref`` to ``vss`` (with ``vbn``, through RVBN), so the comparator tails are off and an external source that is left on sees a load near ``vss``. MPD_VCASN pulls ``vcasn`` to ``vss``, and MPU_VCAS and MPU_PREF pull ``vcas`` and ``pref`` to ``vdd``, with ``pgate`` following through RFILT. Every switch is a small device at or near minimum length, because a long, wide switch on the filter node would leak a visible share of the current at ff, 105 C. ``bias_off`` also clears the three restart timers within 2 ns and sets ``restart`` (see below), so ``bias_ready`` falls and a power-down of any length, down to 2 ns, is followed by a whole restart.

Restart
-------

A restart is a power-up from 0 V or ``bias_off`` falling after a power-down. The tree comes up as a chain of slews on large capacitances (``iref`` and ``vbn``, then ``vcas`` with MCAS_DECAP, then ``vcasn``, the leg and the filtered mirror gate), which takes about 0.9 us unaided. ``bias_ready`` rises only once the charging current is within 1% of its final value, about 0.5 us after the restart begins, and it has a defined low state at power-up.

The node ``restart`` is set by ``bias_off`` through MRST_SET, and at power-up MRST_CAP couples it to ``vdd`` as the supply rises. MRST_LEAK lets it fall about 1 us later and is off in power-down. While ``restart`` is high, ``bias_off`` low and the hold timer below not yet done, ``fast`` runs the fast start:

- copies of ``iref`` are joined onto ``iref_fast`` through wide switches, so that they follow ``iref`` closely and let go of their charge away from ``iref`` when the switches open. MFS_IREF_CLAMP then holds ``iref_fast`` a little above ``vss``, which keeps the open switches' leakage off ``iref`` at ff, 105 C;
- a 4x sink and a 4x PMOS diode form a branch of their own, ``cas_aux``, which sits at the level of ``vcas`` and is joined to it;
- a 2x leg and two PMOS reference units form another, ``aux_ref``, joined to ``pref``;
- MFS_BYPASS shorts RFILT, with a 12u dummy that takes back its channel charge.

Each helper branch carries its own current at the density of the main devices, so it adds speed without setting the level, and opening its join barely moves ``vcas`` or ``pref``. The helpers are half-length copies, whose ratios were 3 to 7% off their W/L, so their widths are trimmed to ratios of 4.0 and 2.0 at the three corners. The joins are long enough (L=0.25u) that they leak little when open.

A window comparator compares the mirror with ``iref`` at all times. Two half-size replicas of the reference unit and its cascode (MRDY_P with MRDY_PC, MRDH_P with MRDH_PC) face 0.45 and 0.66 of MIREF, and ``ok`` is high while the mirror carries about 83 to 120% of what ``iref`` sets. It is low while ``iref`` is absent or still rising behind the mirror, and MRDH_LEAK holds it low at power-up, when neither side carries current. The comparator draws about 19 uA in run and standby (run C below) and nothing in power-down.

Three timers of rppd into NMOS gate capacitance to ``vss`` follow, with the times below from a hand run of the block at typical on the netlist before the joins were lengthened (not kept); run C gives the hold and the settle together as ``release_ns`` and ``ready_ns``. Each starts discharged at power-up, since its capacitor returns to ``vss``, and ``bias_off`` clears each within 2 ns:

- ``warm`` charges from ``bias_off`` falling or from power-up, about 200 ns at typical;
- ``hold`` charges while ``ok`` and ``warm`` are high, about 130 ns at typical, and its end stops the fast start;
- ``settle`` charges from the end of the hold, about 115 ns at typical, for the filter and ``vcas`` to settle after the helpers let go. Its buffer drives ``bias_ready``.

``warm`` keeps the hold from starting before a short power-down has been recovered: after 2 ns of ``pd`` at ss, -40 C, ``ok`` returned while ``iref`` was still recovering, and without ``warm`` the current was 1.2% off when ``bias_ready`` rose (hand run). If ``ok`` falls while the tree runs, for instance when the reference current is lost, ``hold`` and ``settle`` discharge through their resistors and ``bias_ready`` falls about 0.25 us later. When ``ok`` returns, ``bias_ready`` follows after the hold and settle times, without the fast start unless ``restart`` is still high.

The tree is still fed forward from ``iref`` and has no self-biased loop. With ``bias_off`` low every node has one DC state, the ready one. The fast start needs ``restart`` high, which is low in DC, so the operating point never has the helpers on, and the benches need no ``.nodeset``.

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
   * - ``bias_off``
     - input
     - high for power-down, from the phase latch
   * - ``bias_ready``
     - output
     - high once the charging current has settled within 1% after a restart, to the phase latch
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

The subcircuit line is ``.subckt bias_tree iref ichg_a ichg_b vbn bias_off bias_ready vdd vss``.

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
   * - RFILT
     - rppd
     - 2u/11.5u
     - 1.5 kohm filter resistor from ``pref`` to ``pgate``
   * - MFILT_CAP
     - PMOS
     - 320u/5u, ng=32
     - 14.1 pF filter capacitor from ``pgate`` to ``vdd``
   * - MPD_IREF, MPD_VCASN, MPU_VCAS, MPU_PREF
     - NMOS, PMOS
     - 2u/0.13u, 1u/0.13u, 1u/0.5u, 1u/0.13u
     - power-down switches
   * - MRST_*, MFS_*
     - NMOS, PMOS
     - see the schematic
     - the ``restart`` one-shot and the fast start
   * - MRDY_*, MRDH_*
     - NMOS, PMOS
     - see the schematic
     - window comparator
   * - RWARM, RHOLD, RSETTLE with MWARM_CAP, MHOLD_CAP, MSETTLE_CAP
     - rppd, NMOS
     - 0.5u/330u, 0.5u/400u, 0.5u/180u; 40u/5u, 20u/5u, 40u/5u
     - restart timers

Fingers are 5 um wide in the PMOS mirror and at most 10 um elsewhere, because single fingers of tens of um gave a Vsg that rose with width in the kit's models. Junction areas follow the kit's own formula for the finger count.

Bench
-----

The block bench ``bias_tree`` feeds iref from 20 uA in parallel with 10 Mohm and 0.2 pF and loads ``vbn`` with 0.4 pF of cap_cpara for two comparator tails. Both outputs are held by bench sources at 0.35 V, then at 0.77 V. A DC sweep of ``ichg_a`` from 0 to 0.70 V gives the mean current of a ramp, and an AC analysis at 10 MHz gives the output capacitance at 0.35 V. A second copy of the tree, on its own supply, charges a ``timing_cap`` at code 8 with 150 fF of comparator load, reset through the sg13g2_buf_8 and sg13g2_inv_4 that ``phase_latch`` uses, and reports the time from the 50% point of the falling reset to the 0.70 V crossing (``ramp_a_ns``). Saturation voltages are the model's own ``vdss``, read through operating-point probes, and each margin is Vds minus ``vdss``.

The figures come from two runs:

A. ``signoff sim signoff/boot_osc.toml bias_tree --corner typ_1p20V_27C,slow_1p08V_m40C,fast_1p32V_105C -j 2 --out build/runs/w1/bias_tree_corners``

B. ``signoff sim signoff/boot_osc.toml bias_tree --corner typ_1p20V_27C,slow_1p08V_m40C,fast_1p32V_105C --at vdd=1.08,1.32 --at temp=-40,105 -j 2 --out build/runs/w1/bias_tree_drift``

Run B holds the crossings ss, 1.08 V, 105 C (slow corner at 105 C) and ff, 1.08 V, 105 C (fast corner at 1.08 V), and the supply and temperature ends at every process corner.

Runs A and B were made on the revision before the filter, the power-down and the restart devices were added, whose static devices are unchanged. Run C is the same bench on this revision with the restart bench, and run D samples the restart bench over 30 fixed-seed mismatch draws at each corner:

C. ``signoff sim signoff/boot_osc.toml bias_restart bias_tree --corner typ_1p20V_27C,slow_1p08V_m40C,fast_1p32V_105C -j 3 --out build/runs/main/ext5_restart``

D. ``make restart-mismatch``, which writes ``build/runs/main/ext5_restart_mc``

Run C gives a charging current of 99.625 uA (tt), 99.610 uA (ss) and 99.428 uA (ff) against 99.61, 99.61 and 99.56 uA in run A. At ff, 105 C the open joins of the fast start leak into ``iref`` and ``pref`` and take 0.09% of it (against a hand run with the joins left out). The mirror margin at a 0.77 V node is 16.99 mV (tt), 13.22 mV (ss, -40 C) and 17.85 mV (ff), and the block draws 256.7 uA at typical, 18.8 uA more than the revision before with its ready latch (237.9 uA, run ``ext2_short``), which is the window comparator's share. The output capacitance at 0.35 V is 111.9 fF (tt), and the ramp to 0.70 V at code 8 takes 9.649 ns (tt).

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

Power-down and restart figures
------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, 105 C
   * - ``bias_off`` falling to the end of the fast start (``release_ns``)
     - 368 ns
     - 386 ns
     - 374 ns
   * - ``bias_off`` falling to ``bias_ready`` rising (``ready_ns``)
     - 481 ns
     - 486 ns
     - 495 ns
   * - largest error of the charging current from ``bias_ready`` on (``ready_error_pct``)
     - 0.03%
     - 0.46%
     - 0.18%
   * - the same after 2 ns of power-down, ``bias_ready`` after (``shortpd_ready_ns``)
     - 0.17%, 451 ns
     - 0.35%, 404 ns
     - 0.09%, 481 ns
   * - power-up from 0 V in 20 ns to ``bias_ready`` (``powerup_ready_ns``)
     - 488 ns
     - 489 ns
     - 500 ns
   * - largest error from ``bias_ready`` on after power-up (``powerup_ready_error_pct``)
     - 0.06%
     - 0.48%
     - 0.12%
   * - error left at the end of the fast start (``release_error_pct``)
     - 0.71%
     - 0.76%
     - 1.73%
   * - step of the current at the end of the fast start (``release_step_pct``)
     - -0.80%
     - -0.82%
     - -1.15%
   * - charging current within 0.1% (``settle_0p1pct_ns``)
     - 371 ns
     - 649 ns
     - 647 ns
   * - block supply in power-down, source off (``pd_vdd_a``)
     - 0.075 uA
     - 0.062 uA
     - 0.49 uA

The figures come from run C (``bias_restart`` and, for the power-down supply, ``bias_tree``). The restart bench loads ``vbn`` with 22 separate tail devices and holds both outputs at 0.35 V, times run from ``bias_off`` falling or from the start of the supply ramp, and the 2 ns power-down starts from the running state. The power-down supply is a transient that enters power-down and turns the bench source off, and it includes the 1 Gohm shunts that the configuration puts on every node. The release step misses the plan's 0.1%, which is why ``settle`` waits about 115 ns after it. Over the 30 mismatch draws at each corner of run D the largest error from ``bias_ready`` on is 0.30, 0.67 and 0.46% (tt, ss, ff) after ``pd`` falls, 0.27, 0.68 and 0.39% after power-up and 0.32, 0.54 and 0.24% after 2 ns of power-down, and ``bias_ready`` comes 469 to 503 ns after ``pd`` falls and 473 to 508 ns after power-up starts.

Not run
-------

The restart was sampled for mismatch at the three corners only, and it was not run at the crossings on this revision. No periodic transient with alternating resets was run on the block alone. The noise analysis of the block is in the ``jitter`` bench. In the oscillator each reset still kicks ``vcas`` by a few mV (the coupled charge divided by about 11 pF), and the whole-oscillator benches are where that shows.
