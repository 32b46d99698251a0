Bias tree and timing capacitor
==============================

The hand runs named below are decks in ``build/work/w1``, which is not committed.

Wide single fingers
-------------------

Single PMOS fingers of 25 to 400 um, each carrying 100 uA at ss, gave a Vsg that rose with width (0.73 V at 25 um, 0.80 V at 200 um, at -40 C, hand run ``char/char_ss.sp``). With 5 um fingers Vsg fell with width as it should (``char/char2_ss.sp``). The PMOS mirror now uses 5 um fingers and no device has a finger wider than 10 um.

Plain NMOS leg
--------------

A plain copy of the 4u/2u iref diode carried 8.7% more current at 0.9 V of drain than at 0.5 V (ss, -40 C, ``char/char_ss.sp``). The leg's drain sits one PMOS Vsg below VDD, so the charging current would have moved about 5% over supply. The leg is now a copy of the self-cascoded diode with its own cascode MLEG_CC.

Self-cascode leg without a cascode
----------------------------------

With only MLEG_C on the leg, MLEG worked in triode and the leg current still rose 0.4 to 0.8% from 1.08 to 1.32 V (``bt/bt_ss.sp``). Longer self-cascode devices made it worse, because MLEG then sat deeper in triode. MLEG_CC on ``vcasn`` from a separate leg fixed it.

vcasn stack too low
-------------------

With a 16 um bottom diode in the ``vcasn`` stack, ``leg_top`` fell to 0.28 V at ss, 105 C, MLEG_C left saturation and the leg current fell 4.6% from -40 to 105 C (``bt/bt3_ss.sp``, first set of variants). A 3u/2u bottom diode holds ``leg_top`` near 0.45 V, and the leg then moves 0.13% over temperature.

Mirror headroom at 105 C
------------------------

The saturation line for the mirror and cascode (at most 0.12 V each with 30 mV spare in 0.31 V) was tried with W/L 400 at L=0.5u (``vdss`` 0.156 V at ss, 1.08 V, 105 C), W/L 400 at L=1u (0.154 V) and W/L 800 at L=0.5u (0.145 V), in ``bt/bt_ss.sp`` and ``bt/bt3_ss.sp``. The model's ``vdss`` at 100 uA does not fall much below 0.15 V at 105 C even in weak inversion, so the line cannot be met with this current and supply. The design keeps W/L 400 and splits the headroom with ``vcas``. The line stays unmet in the block note.

vcas pulled by the timing node
------------------------------

In a hand bench where the bias tree charged a ``timing_cap`` at code 8 (``casc/ramp6_tt.sp``), the node took 8.92 to 9.15 ns from 0.05 to 0.65 V against 7.93 ns from an ideal source, and the ramp to 0.70 V spread 2.65% over supply and temperature at tt. The swing of the timing node couples into ``vcas`` through the cascode's gate-drain capacitance (75 fF for MPC_A), and ``vcas`` has only about 2.6 pF of its own and recovers in tens of ns. An ideal 20 pF from ``vcas`` to ``vdd`` cut the spread of that time to 0.74%, and 20 pF on ``pgate`` alone did little. MCAS_DECAP (a 100u/5u PMOS gate, about 9 pF) and a 4 um MCAS_DIODE, which gives the mirror more drain voltage, brought the spread to 0.59% in ``casc/ramp8_tt.sp`` and ±0.33% in run B of the bias tree note.

Output capacitance on the timing node
-------------------------------------

The cascoded outputs add about 124 fF to each timing node at tt (``cout_a_ff``), which the list of capacitance outside cap_cmim did not contain. With the first C0 (24.67 um) the node would have been near 1.43 pF at code 7.5. CMAIN is now 22.94 um, and the timing_cap bench carries a 124 fF stand-in for the bias tree.

Release kick of the reset switch
--------------------------------

The start of the ramp, extrapolated to the falling ``rst``, lies 2.9 to 4.5 mV above the end-of-reset voltage, so it reaches 5.3 to 7.2 mV against the 5 mV line. The half-size dummy takes back more channel charge than MRST leaves on the node. A third-size dummy cancelled the kick at tt, 27 C (``tc_probe/dummy.sp``), but its start moved 1.4 mV over supply against 0.13 mV with the half-size dummy. The half-size dummy stays because drift counts and offset is trimmed, and the start line is listed as unmet.

Tool traps
----------

- A vector made by ``let`` belongs to the plot of its analysis. After a second ``op`` the first bias_tree run stopped with ``RHS ... invalid``, so the bench now refers to ``op1.ichg_a_ua``.
- ``option temp`` set in a control loop is lost at ``reset``, so an ``alterparam`` and ``reset`` loop ran every point at the deck's temperature (``casc/ramp_tt.sp`` gave equal figures at -40 and 105 C). The hand benches that followed change the supply with ``alter`` and no ``reset``. The project benches take their temperature from ``--at temp``.
- ``wrdata`` does not expand ``${t}`` in a file name.
- signoff moves a schematic's ``.param`` line out of its ``.subckt``, so ``main_side`` and ``unit_side`` are global and must stay unique in the project.
- xschem cannot give one net two port names, so ``vbn`` joins ``iref`` through RVBN, an rsil of 0.5u by 0.5u (about 25 ohm) that carries no DC current.
