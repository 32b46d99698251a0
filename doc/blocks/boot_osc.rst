Boot oscillator top level
=========================

The top level ``boot_osc`` is hand-written SPICE that connects the four leaf cells, the reference decoupling and the estimated wire loads. The charging outputs of ``bias_tree`` connect straight to the timing nodes, so ``ichg_a`` is ``node_a`` and ``ichg_b`` is ``node_b``. Both ``timing_cap`` instances share the trim pins. Both comparators share ``vref`` and ``vbn``. The ``.include`` lines name the leaf netlists in ``build/netlist``, and signoff replaces them with its own copies of the listed cells. The comparator is the drawn cell's extraction (capacitance only, identical fingers merged), which the configuration names with the comparator's layout key, and the other cells are schematics with the estimated wire loads below.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``iref``
     - input
     - 20 uA reference current into the pin
   * - ``vref``
     - input
     - 0.70 V threshold from a 5 kohm source, decoupled on chip
   * - ``en``
     - input
     - enable, high to run
   * - ``pd``
     - input
     - power-down, high to turn the bias and comparators off
   * - ``trim3`` to ``trim0``
     - input
     - static trim code, more code gives a lower frequency
   * - ``clk``
     - output
     - clock, high in phase A
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

Instances
---------

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Connections
   * - ``xbias``
     - bias_tree
     - ``iref``, ``node_a``, ``node_b``, ``vbn``
   * - ``xcap_a``, ``xcap_b``
     - timing_cap
     - ``node_a`` with ``rst_a`` and ``rst_a_b``, ``node_b`` with ``rst_b`` and ``rst_b_b``, both with ``trim3`` to ``trim0``
   * - ``xcmp_a``, ``xcmp_b``
     - comparator
     - ``node_a`` or ``node_b`` against ``vref``, armed by ``arm_a`` or ``arm_b``, out to ``cmp_a`` or ``cmp_b``
   * - ``xlatch``
     - phase_latch
     - ``cmp_a``, ``cmp_b``, ``en`` to the resets, arms and ``clk``
   * - ``xcref``
     - cap_cmim, 36.5 um by 36.5 um
     - ``vref`` to ``vss``, 2.0 pF at the kit's 1.5 fF/um2

Estimated wire loads
--------------------

Each load is a cap_cpara instance to ``vss``, which follows the kit's parasitic capacitance corner. The loads stand until the top level is drawn and extracted.

.. list-table::
   :header-rows: 1

   * - Net
     - Load
     - Reason
   * - ``node_a``, ``node_b``
     - 20 fF each
     - runs between bias_tree, timing_cap and comparator, 15 to 30 fF
   * - ``vref``
     - 20 fF
     - runs to both comparators, small beside the 2 pF
   * - ``cmp_a``, ``cmp_b``
     - 5 fF each
     - the wire that the comparator bench loads its output with
   * - ``rst_a``, ``rst_b``, ``rst_a_b``, ``rst_b_b``
     - 10 fF each
     - latch to the switches in timing_cap

Benches
-------

The whole-oscillator decks include ``spice/boot_osc.spice`` and ``benches/stimulus.spice``. The stimulus file holds the bench side of every pin, which is the same in each deck. The power-up decks include ``benches/power_up.spice`` in its place, which holds the same pins with every source rising from 0 V over the ramp.

.. list-table::
   :header-rows: 1

   * - Pin
     - Bench source
   * - ``vdd``
     - ``Vvdd`` at ``{vdd}``, whose current is the supply current of the IP
   * - ``iref``
     - 20 uA drawn from ``vdd``, with 10 Mohm and 0.2 pF to ground, so the supply current includes it
   * - ``vref``
     - 0.70 V through 5 kohm
   * - ``en``, ``pd``
     - sg13g2_buf_1 cells fed with 100 ps edges from the deck
   * - ``trim3`` to ``trim0``
     - sg13g2_buf_1 cells from DC levels, code 8 (``trim3`` high)
   * - ``clk``
     - sg13g2_buf_8 whose output has 50 fF

The bench cells (``en``, trim and clock tree buffers) run from their own source ``Vbench`` at the same voltage, so ``i(vvdd)`` holds only the IP and the reference current. Every deck that a row reads runs ``.tran`` with a 50 ps maximum step (100 ps in ``wake`` and the restart decks), since its rows are judged in nanoseconds or in tenths of a percent, and writes its waveforms in a ``.control`` block with ``wr_singlescale`` and ``wr_vecnames``, for the post scripts that compute the figures. The decks ran at 10 ps before, and at 50 ps ``osc`` gives 48.859, 44.592 and 53.401 MHz against 48.857, 44.596 and 53.392 MHz (runs ``ext3_fast`` and ``ext2_osc``), ``disable`` the same shortest pulse within 0.01 ns (``ext3_rd`` and ``ext2_short``), and ``wake`` at 100 ps the same first edge within 0.01 ns with a settled error of 0.031% against 0.028% at 50 ps (``ext3_wake100_typ`` and ``ext2_wake``). The ``trim`` and ``model`` commands keep their own 10 ps transients.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sequence
     - Waveform file
   * - ``osc``
     - ``en`` rises at 5 ns, 850 ns in all (about 40 cycles). Prints ``quick_freq_mhz`` over cycles 10 to 20 and ``quick_supply_ma`` from 400 to 800 ns as a first look. The latch starts in phase B by ``.ic``, the state that ``en`` low holds.
     - ``osc.txt`` with ``v(clk)``, ``v(en)``, ``i(vvdd)``
   * - ``disable``
     - A first run to 60 ns measures the second rising ``clk`` edge after ``en`` rises and the period before it. The deck then sets the drops from them with ``alterparam`` and runs again from the same start: eight times ``en`` rises, stays high up to 1/16, 3/16 and so on to 15/16 of a period after the second rising edge, and falls for 40 ns. Each restart is the same as the first start, so the drops fall an eighth of a period apart at every corner and sample. The post script measures the phase of each drop in the waveform and fails if there are fewer than eight or they span less than 7/8 of a period, less 1%.
     - ``disable.txt`` with ``v(clk)``, ``v(en)``
   * - ``duty_mismatch``
     - ``en`` rises at 5 ns, 280 ns in all, which holds 12 rising edges after enable at 45 MHz. The post script takes the duty cycle and frequency over the last eight cycles and fails with fewer than twelve full-swing rising edges after enable, so at least three cycles come before them. It runs once for each fixed-seed mismatch sample, so the two comparators, timing capacitors and charging legs differ as on silicon.
     - ``duty_mismatch.txt`` with ``v(clk)``, ``v(en)``
   * - ``recovery``
     - ``en`` high from the start, ``node_a`` and ``node_b`` start at 1 V by ``.ic``, with the latch in phase A (``.ic`` on ``q`` and ``qb``), then again in phase B. The second run uses ``alterparam`` and ``reset`` in the same session, 320 ns each.
     - ``recovery_q1.txt`` and ``recovery_q0.txt`` with ``v(clk)``
   * - ``pd_current``
     - ``en`` rises at 5 ns, ``pd`` at 60 ns, and a bench current cancels the reference source from 150 ns; 2 us in all with a 1 ns step limit, the current averaged from 1.5 to 2 us. Then again with the source left on, and once in standby (``en`` and ``pd`` low).
     - ``pd_current_off.txt``, ``pd_current_on.txt``, ``standby_current.txt``
   * - ``wake``
     - ``en`` high, ``pd`` high until 20 ns, 2.29 us in all; then a run of 420 ns without power-down in the same session gives the final frequency. Every period that starts 2 us or more after ``pd`` falls is judged against it.
     - ``wake.txt``, ``settled.txt`` with ``v(clk)``, ``v(pd)``
   * - ``pd_disable``
     - As ``disable``, with ``pd`` rising at eight phases and 80 ns after each; then a run that starts in phase A with the reference current cancelled and raises ``pd`` at 20 ns.
     - ``pd_drop1.txt`` to ``pd_drop8.txt``, ``pd_lost.txt``
   * - ``power_on``
     - Every node starts at 0 V (``uic``). ``vdd``, the bench supply, the reference current and ``vref`` rise together from 0 V in 20 ns, and ``en`` rises 0.5 us after the ramp ends; 1.5 us in all.
     - ``restart.txt`` with ``v(clk)``, ``v(en)``, ``v(vdd)``
   * - ``power_on_en_high``
     - As ``power_on``, with ``en`` tied to the bench supply through the ramp.
     - as ``power_on``
   * - ``power_on_slow``
     - As ``power_on_en_high``, with a 2 us ramp; 3.5 us in all.
     - as ``power_on``
   * - ``wake_enable``
     - ``en`` low, ``pd`` high until 20 ns, and ``en`` rising 0.5 us after ``pd`` falls, the time that the datasheet gives; 1.5 us in all.
     - as ``power_on``

You run a deck with, for example::

   signoff sim signoff/boot_osc.toml osc --corner typ_1p20V_27C -j 2 --out build/runs/w3/osc_typ

Results
-------

The figures of these decks at every corner are in the datasheet's results table, from the sign-off run that it names.

In the ``recovery`` runs both comparators assert at the start, including the disarmed one, whose clamp does not hold its output low while its input is 0.3 V above ``vref``. The latch enters the state with both outputs high, both capacitors are reset, and both comparators release together, so the latch stays near mid-supply for about 2 ns before it resolves. From the phase B start this gives one full-swing ``clk`` pulse of about 2 ns before the oscillation starts, since ``clk`` follows ``q``, which is high in that state. From the phase A start ``clk`` stays high until a normal first ramp ends. A hand run of the phase A start with the latch and timing nodes saved showed this sequence (``build/runs/w3/diag_rec/d.sp``). The phase B start was read from ``clk`` alone, so its sequence is inferred from the same logic. The short pulse comes only from a state that normal operation and enable never reach.
