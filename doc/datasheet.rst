Boot oscillator datasheet
=========================

The boot oscillator is a 50 MHz two-capacitor relaxation oscillator in IHP SG13G2, built from sg13_lv devices for a 1.08 to 1.32 V supply and -40 to 105 C. It is the fail-safe and boot clock of an application processor. A calibration controller searches the 4-bit trim code once after power-on against a 32.768 kHz reference and then tracks it, so the clock stays within 1% of 50 MHz at lock and within 3% over supply and temperature. The same code can instead be set once in production at 1.2 V and 27 C. A power-down input ``pd`` turns the IP off to 0.30 uA at typical, and after ``pd`` falls the first clock edge comes within 0.52 us at every corner, on a settled bias.

A cascoded PMOS mirror copies five times the 20 uA reference current into two timing nodes. While one node charges, the other is held at ground by its reset switch. When the charging node passes the 0.70 V reference, its comparator sets a NAND latch of kit cells, which swaps the two nodes. Each half-period is the ramp time C·(0.70 V - V0)/I plus the loop delay from the crossing to the reset switch. The comparators are continuous-time chains after Analysis and Design of Continuous-Time Comparator (T. Miki, IEICE Transactions on Electronics, 2021), sections 3 to 5. Two NMOS preamplifier stages with rppd loads amplify the slope of the ramp, so the extracted comparator takes about 0.79 ns of the 10 ns half-period at typical and moves by less than 0.09 ns from -40 to 105 C.

The comparator is drawn, and every figure of the whole oscillator is on transistors with its extraction (capacitance only), the other blocks on their schematics with estimated wire loads. Each row says where its figure comes from: ``extracted`` for that, ``schematic`` where every block is a schematic, and ``model`` for the real-number SystemVerilog model, whose parameters come from block benches on the same netlists at the same corner.

Ports
-----

The oscillator:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
     - single supply
   * - ``iref``
     - input
     - 20 uA
     - reference current into the pin, which sits one NMOS Vgs (0.44 to 0.52 V) above ``vss``
   * - ``vref``
     - input
     - 0.70 V
     - threshold, decoupled on chip by 2 pF of cap_cmim
   * - ``en``
     - input
     - CMOS
     - high to run; a falling ``en`` stops ``clk`` low after the current high phase
   * - ``pd``
     - input
     - CMOS
     - high for power-down; the bias tree and both comparators are off, ``iref`` is sunk to ``vss`` and ``clk`` is low after the current high phase
   * - ``trim3`` to ``trim0``
     - input
     - CMOS
     - binary trim code, a higher code gives a lower frequency
   * - ``clk``
     - output
     - CMOS
     - 50 MHz clock, high in phase A

The calibration controller (``rtl/calibration.sv``), clocked by the oscillator's own ``clk``:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - the oscillator's ``clk``
   * - ``rst_n``
     - input
     - power-on reset, active low, asserted asynchronously and released through two flip-flops
   * - ``en``
     - input
     - the oscillator's enable; low clears the enable synchroniser at once, without ``clk``
   * - ``ref_clk``
     - input
     - 32.768 kHz reference, asynchronous to ``clk``, through two flip-flops
   * - ``trim[3:0]``
     - output
     - code to the oscillator's ``trim3`` to ``trim0``, 8 out of reset
   * - ``locked``
     - output
     - high once the search and its neighbour check are done

Operation
---------

With ``en`` low both timing nodes are held at ground and the latch rests in phase B with ``clk`` low. The bias tree stays powered, so enable is a release and not a start-up. When ``en`` rises, node b charges, and the first rising ``clk`` edge comes about 10 ns later. A falling ``en`` acts only in phase B, so ``clk`` finishes its high phase. An ``en`` edge that meets the end of phase B, as comparator b fires, can still give a partial ``clk`` pulse, because ``en`` reaches the latch's set input without synchronisation. The ``disable`` bench moves ``en`` at eight phases an eighth of a period apart and does not meet that instant. If both comparators ever assert together, both nodes are reset and the oscillator restarts from there.

Calibration after power-on
~~~~~~~~~~~~~~~~~~~~~~~~~~

Assert ``rst_n`` once at power-on and enable the oscillator, with ``en`` tied high or raised 0.5 us or more after the supply is up (section Modes). The controller counts ``clk`` cycles over windows of four ``ref_clk`` periods (122 us, 6,104 cycles at 50 MHz, one count is 0.016%). It starts from code 8 and decides one bit at a time, from bit 3 down, keeping a bit while the count with it set is above 6,104, because more code gives a lower frequency. Each decision takes two windows at the same code whose counts agree within 4 counts, and a third when they do not. It then measures the neighbouring code the same way, keeps whichever count is nearer 6,104, and raises ``locked``. The two counts of that check give the local trim step, which is accepted only between 74 and 115 counts (1.2 to 1.9% of the target) and measured again otherwise. The first reference edge after reset or enable only opens the next window, so the first lock comes 1,272 us after the release of ``rst_n`` (10 windows and the opening edge) at every corner (runs ``ext2_model`` and ``ext4_calibration``).

After lock the controller keeps counting. When a window's count is off by more than the band, half the local step plus two counts and at most 58 counts, the code moves by one toward 6,104, and it saturates at 0 and 15. Every code change happens at a rising ``clk`` edge, when the node that the edge releases starts its ramp. How much a move disturbs the period that holds it was not measured on transistors, since no bench of the project moves the code while the oscillator runs, and the model applies the change at once.

The controller does not trust a window that the reference has spoiled. It compares every reference period of a window with the window's first, and discards the window if any differs by more than 4 counts, so a runt, a missing edge or an extra edge on ``ref_clk`` costs one or two windows and never moves the code. If no reference edge comes for 2.125 nominal periods, ``locked`` falls, the window is discarded and the code is held. When the reference returns, the first window is discarded, and ``locked`` rises again after a good one.

The controller is reset at power-on only, and it holds its code across every disable because its flip-flops stop with ``clk``. A window that spans a disable is discarded. Each enable after lock therefore starts at the locked code, and the start-up rows hold there too (rows ``startup_first_edge_held`` and ``startup_settling_held`` below, at code 2).

Without the controller you can drive ``trim3`` to ``trim0`` from pins or fuses with the code whose frequency is nearest 50 MHz at 1.2 V and 27 C. A code change while the oscillator runs disturbs the period that holds it, by an amount that was not measured.

Loss of the reference current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

If the 20 uA into ``iref`` stops, the pin's own capacitance discharges through the bench source's 10 Mohm, and the charging current falls with it. ``clk`` keeps running with full-swing edges for a while, its period stretching from 20.5 ns to 50 ns, until the bias tree's window comparator sees the mirror out of step with ``iref`` and ``bias_ready`` falls. The latch then stops ``clk`` as a falling ``en`` does: the last rising edge came 330 ns after the loss, and ``clk`` rested low from 350 ns on. When the current returns, ``bias_ready`` rises again after the tree has settled, the first rising edge follows 588 ns after the return, and no period runs fast: the first ones are at most 0.65% long, and the shortest pulse is 10.1 ns (``iref_loss`` bench, 3 us loss at typical, run ``ext5_iref_loss_typ``). The controller was not simulated with this loss. Its flip-flops stop with ``clk``, and how it treats the window that spans the stop was not checked.

Modes
~~~~~

.. list-table::
   :header-rows: 1

   * - Mode
     - ``pd``
     - ``en``
     - ``clk``
     - Supply current from ``vdd``, tt, ss, ff
     - Back to running
   * - run
     - 0
     - 1
     - 50 MHz
     - 1.000, 0.960, 1.036 mA (``ext5_run``)
     - -
   * - standby
     - 0
     - 0
     - low
     - 963, 932, 987 uA (``ext5_run``)
     - first edge 10.54, 11.69, 9.60 ns after ``en`` rises (``ext5_run``)
   * - power-down, reference source off
     - 1
     - either
     - low
     - 0.30, 0.22, 3.54 uA (``ext5_run``)
     - first edge 502, 508, 514 ns after ``pd`` falls, every period from 2 us within 0.027, 0.035, 0.012% of the final frequency (``ext5_run``)
   * - power-down, reference source on
     - 1
     - either
     - low
     - 20.31, 20.22, 23.98 uA (``ext5_run``)
     - as above

The currents include the 20 uA reference where it flows, since the bench draws it from ``vdd``. Standby saves little, because the bias tree and both comparators stay on so that an enable is a release and not a start-up. The two comparators take about 340 uA each, both charging legs run 100 uA each into their reset switches, the reference and cascode legs take about 40 uA, and the bias tree's window comparator, which watches the charging current, about 19 uA. Use power-down when the clock is not needed for longer than a wake-up.

In power-down the bias tree sinks ``iref`` to ``vss``, pulls its PMOS gates to ``vdd`` and ``vbn`` to ``vss``, so both comparators are off. Both nodes are held in reset, and ``clk``, ``arm_a`` and ``arm_b`` are low. Turn the reference source off in power-down if you can, since the pin otherwise sinks its 20 uA. The power-down current is measured in a transient that powers down a running oscillator and turns the source off 90 ns later, averaged from 1.5 to 2 us (``pd_current`` bench). At ff, 1.32 V, 105 C the bias tree takes 0.49 uA of it (``bias_tree``, run ``ext5_restart``) and the latch 0.49 uA (``phase_latch``, run ``ext2_short``, 1 Gohm node shunts included), and the rest, about 2.6 uA, was not split further by block.

A rising ``pd`` acts like a falling ``en``. The high phase finishes, the latch rests in phase B, and only then is the bias removed. As with ``en``, a ``pd`` edge that meets the end of phase B, as comparator b fires, can still give a partial ``clk`` pulse, and the ``pd_disable`` bench below does not meet that instant. With ``pd`` rising at eight phases an eighth of a period apart, the shortest ``clk`` pulse is 10.17, 11.10 and 9.33 ns (tt, ss, ff) and ``clk`` is low 8.92, 9.80 and 8.17 ns after ``pd`` rises at the latest (``pd_disable``, run ``ext5_run``). If ``clk`` rests high because the reference current was lost, a timer in the latch forces phase B about 30 ns after ``pd`` rises (29.1 ns at tt and 32.4 ns at ss in the same bench). At ff the unbiased comparator's output leaks high and ends the high phase by itself, so ``clk`` is already low when ``pd`` rises in that case. The latch's own bench forces the timeout at all three corners (27.6 ns at ff).

When ``pd`` falls, the bias tree restarts from the reference current through a fast-start path, and it raises ``bias_ready`` only once its charging current is within 1% of its final value, 481 to 495 ns after ``pd`` falls (``bias_restart``, run ``ext5_restart``, bias tree chapter, section Restart). The latch then releases node b, and the first rising edge follows one ramp later, 502 to 514 ns after ``pd`` falls. From the first edge on no period runs more than 0.11% fast, and the first periods run at most 0.61% slow (ss, -40 C) and 0.22% slow (tt) against a run without power-down (``wake``, run ``ext5_run``, in the figure below). A power-down of any length, down to 2 ns, is followed by the whole restart.

At power-on ``bias_ready`` starts low, and the bias tree restarts as after a power-down. After a 20 ns supply ramp it raises ``bias_ready`` 488 to 500 ns after the ramp starts (``bias_restart``), and with ``en`` tied high the first edge comes 486 to 496 ns after the ramp ends (``power_on_en_high``, run ``ext5_run``). With a 2 us ramp and ``en`` tied high the clock starts during the ramp, its periods longer than the final one while the supply and the reference current rise, and from the tenth cycle after the ramp ends every period is within 0.40, 0.24 and 0.71% of the final one (``power_on_slow``, same run).

.. figure:: plots/wake_up.png

   Frequency error of each period after ``pd`` falls with ``en`` high, against the frequency of a run without power-down, at the three corners (``wake`` bench, run ``ext5_run``, drawn by ``scripts/plot_datasheet.py wake``).

``en`` may stay high through power-on and power-down, and the first edge then follows ``bias_ready``. Raise ``en`` 0.5 us or more after the supply has reached its final value or after ``pd`` falls, and both start-up rows hold: the first edge comes 10.5 to 11.7 ns after ``en`` after power-on and 10.5 to 14.5 ns after a wake-up, and every cycle from the tenth on is within 0.08% and 0.09% of the final period (rows ``restart_power_on_first_edge`` to ``restart_wake_settling``, run ``ext5_run``). Drive the calibration controller's ``en`` low while ``pd`` is high (for instance with ``en`` and not ``pd``), so that it discards the window that spans the power-down. It holds its code through power-down, as through a disable.

Results
-------

The table gives each row of the specification at the three sign-off corners. Runs named ``ext5_...`` were made on this revision. Runs named ``ext2_...``, ``ext3_...`` and ``ext4_...`` were made on the revision before the bias tree's restart was mended, and runs named ``ext_...``, ``cmp_...``, ``sch_...`` and ``crossings/...`` on the revision before power-down and the mirror-gate filter; both have the same comparator, timing capacitor and static bias devices. They are kept where this revision was not run again (the comparator's delay, the latch's own bench, the plots of trim, temperature and calibration, the spare codes, the error budget and the crossings), and ``make datasheet-runs`` repeats them. The process corners carry their passive corners (wcs at ss, bcs at ff). The runs are ``signoff sim signoff/boot_osc.toml BENCH --corner NAME -j 1 --out build/runs/main/RUN``, one bench at one corner, made on the netlists of this revision; the last column names RUN, with NAME for the corner. ``make layout`` made the comparator's extraction that they simulate, and ``make datasheet-runs`` repeats the runs behind the curves, the model and the calibration.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, 105 C
     - Source
     - Run
   * - frequency at code 8
     - 47.5 to 52.5 MHz at tt, 40 to 62.5 MHz at every corner
     - 48.85 MHz
     - 44.58 MHz
     - 53.33 MHz
     - extracted
     - ``ext5_run``
   * - error at the best code, 1.2 V, 27 C
     - at most 1%
     - 0.70% (code 7)
     - 0.36% (code 2)
     - 0.41% (code 12)
     - extracted
     - ``ext5_trim``
   * - largest trim step
     - at most 2%
     - 1.80%
     - 1.82%
     - 1.77%
     - extracted
     - ``ext5_trim``
   * - drift at the best code over supply and temperature
     - at most 3%
     - 1.87%
     - 2.10%
     - 1.94%
     - extracted
     - ``ext5_trim``
   * - comparator delay at 80 V/us, worst of -40, 27 and 105 C
     - at most 1.2 ns
     - 0.838 ns
     - 0.905 ns
     - 0.778 ns
     - extracted
     - ``cmp_ext_NAME`` (comparator chapter)
   * - duty cycle
     - 47 to 53%
     - 50.42%
     - 50.62%
     - 50.35%
     - extracted
     - ``ext5_run``
   * - first full-swing edge after enable
     - at most 50 ns
     - 10.54 ns
     - 11.69 ns
     - 9.60 ns
     - extracted
     - ``ext5_run``
   * - worst cycle from the tenth on, against the final frequency
     - at most 1%
     - 0.033%
     - 0.048%
     - 0.027%
     - extracted
     - ``ext5_run``
   * - comparator offset sigma, 30 fixed-seed samples
     - at most 3 mV
     - 2.41 mV
     - not sampled
     - not sampled
     - schematic
     - ``ext5_sch_offset``
   * - supply current, reference included
     - at most 1.1 mA at tt
     - 1.000 mA
     - 0.960 mA
     - 1.036 mA
     - extracted
     - ``ext5_run``
   * - model against transistors, frequency at code 8
     - at most 2%
     - 0.117%
     - 0.136%
     - 0.097%
     - model and extracted
     - ``ext5_trim``
   * - period jitter, estimate from .noise (stretch)
     - at most 5 ps rms
     - 8.47 ps
     - 8.05 ps
     - 9.25 ps
     - extracted, estimate
     - ``ext5_run``

The offset row is the specification's, on the schematic (``--schematic``, run ``ext5_sch_offset``, 2.41 mV from -6.04 to 3.98 mV). ``signoff run`` simulates the same bench on the extraction, because the configuration gives the comparator's layout, and that run gives 2.23 mV from -4.95 to 4.68 mV (``ext5_sampled``). The two lists of devices differ in order and length, so the 30 samples of each run are other draws, and every change of the bias tree, which comes ahead of the comparator in the deck, draws them anew: earlier revisions gave 1.78 and 2.14 mV on the schematic and 2.98 and 1.83 mV on the extraction. Six sigmas from 30 samples each spread from 1.78 to 2.98 mV, wider than the 13% standard error of one such sigma would suggest, so the true sigma lies near 2.2 mV but was not pinned down; more samples were not run.

.. figure:: plots/trim.png

   Frequency against trim code at 1.2 V and 27 C at the three process corners on the extracted comparator, drawn by ``scripts/plot_trim.py`` from the runs ``ext_trim_NAME``.

.. figure:: plots/frequency_temperature.png

   Frequency against temperature at 1.08, 1.2 and 1.32 V at code 7, the typical corner's best code, on the extracted comparator, with the specification's 3% about the 1.2 V, 27 C frequency. The ``temperature_sweep`` bench made it (run ``ext_temperature_sweep_typ``), and ``scripts/plot_datasheet.py`` drew it. The widest point is 1.08 V and 105 C at -1.82%.

.. figure:: plots/comparator_delay.png

   Comparator delay for an 80 V/us ramp against temperature at the three corners, on the extraction (``signoff sim signoff/comparator.toml comparator --at temp=-40,-10,27,60,105``, run ``cmp_temp_sweep``), from 0.692 ns (ff, -40 C) to 0.905 ns (ss, 105 C).

.. figure:: plots/calibration.png

   The calibration controller on the model at the typical corner: search and neighbour check at -40 C, then a warm-up to 105 C and back, with one move each way (``calibration`` bench, case ``warm_up``, run ``ext_calibration``). The frequency is the mean of the last 128 periods, sampled every 10 us.

Schematic and extracted
~~~~~~~~~~~~~~~~~~~~~~~

The figures that the extraction moved, against the schematic runs of the revision before the comparator was drawn (``osc2_NAME``, ``trim2_NAME``, ``disable_NAME``, ``recovery_NAME`` and ``jitter_NAME``, with the comparator's seven wire estimates; the comparator rows are ``cmp_sch_NAME``, without them):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
     - ff schematic
     - ff extracted
   * - frequency at code 8
     - 49.39 MHz
     - 48.85 MHz
     - 45.01 MHz
     - 44.60 MHz
     - 54.06 MHz
     - 53.40 MHz
   * - best code, error
     - 7, 0.48%
     - 7, 0.64%
     - 2, 0.86%
     - 2, 0.29%
     - 13, 0.12%
     - 12, 0.49%
   * - drift at the best code
     - 1.82%
     - 1.82%
     - 2.06%
     - 2.07%
     - 1.76%
     - 1.78%
   * - comparator delay, worst of three temperatures
     - 0.752 ns
     - 0.838 ns
     - 0.808 ns
     - 0.905 ns
     - 0.702 ns
     - 0.778 ns
   * - first edge after enable
     - 10.36 ns
     - 10.48 ns
     - 11.47 ns
     - 11.58 ns
     - 9.43 ns
     - 9.54 ns
   * - supply current
     - 0.981 mA
     - 0.980 mA
     - 0.943 mA
     - 0.942 mA
     - 1.014 mA
     - 1.014 mA
   * - shortest pulse at a disable
     - 10.03 ns (four phases)
     - 10.16 ns (eight phases)
     - 10.96 ns (four phases)
     - 11.08 ns (eight phases)
     - 9.18 ns (four phases)
     - 9.31 ns (eight phases)
   * - period jitter estimate
     - 10.3 ps
     - 10.2 ps
     - 9.96 ps
     - 9.92 ps
     - 10.9 ps
     - 10.7 ps

Code 8 runs 0.9 to 1.2% slower on the extraction, less than one trim step, because the comparator's extracted input adds about 11 fF to each timing node and its delay grows by 0.065 to 0.097 ns. The duty cycle moved by at most 0.01%, the tenth-cycle error by at most 0.002% and the recovery by at most 0.3 ns.

Spare trim codes
~~~~~~~~~~~~~~~~

The trim search at 1.2 V and 27 C keeps these codes spare beyond the best code, on the extracted comparator:

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Best code
     - Spare below
     - Spare above
     - Run
   * - tt
     - 7
     - 7
     - 8
     - ``ext_trim_typ_1p20V_27C``
   * - ss, wcs passives
     - 2
     - 2
     - 13
     - ``ext_trim_slow_1p08V_m40C``
   * - ff, bcs passives
     - 12
     - 12
     - 3
     - ``ext_trim_fast_1p32V_105C``
   * - ss, bcs passives
     - 11
     - 11
     - 4
     - ``crossings/ss_bcs_1p20V_27C``
   * - ff, wcs passives
     - 3
     - 3
     - 12
     - ``crossings/ff_wcs_1p20V_27C``
   * - sf
     - 7
     - 7
     - 8
     - ``crossings/sf_1p20V_27C``
   * - fs
     - 6
     - 6
     - 9
     - ``crossings/fs_1p20V_27C``

At least two codes stay spare at the low end (ss with wcs passives) and three at the high end (ff with bcs passives), so C0 was not re-centred after extraction. The calibration controller saturates the code at 0 and 15. At the slow corner's own 1.08 V and -40 C the controller locks to code 1 on the model (``ext_model_slow_1p08V_m40C``), one code above the end of the range.

Rows of the project
~~~~~~~~~~~~~~~~~~~

The project holds these rows of its own:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, 105 C
     - Source
     - Run
   * - shortest ``clk`` pulse while ``en`` falls at eight phases an eighth of a period apart
     - at least 8 ns
     - 10.16 ns
     - 11.09 ns
     - 9.32 ns
     - extracted
     - ``ext5_run``
   * - start of steady oscillation from both nodes at 1 V, either latch state
     - at most 100 ns
     - 22.12 ns
     - 23.61 ns
     - 20.41 ns
     - extracted
     - ``ext5_run``
   * - change of the charging current when the comparators are armed in turn at 50 MHz
     - at most 0.2%
     - 0.00001%
     - 0.00001%
     - 0.00002%
     - extracted
     - ``ext5_run``
   * - duty cycle at code 8 in every one of 8 fixed-seed mismatch samples
     - 47 to 53%
     - 50.19 to 50.53% (sigma 0.135%)
     - not sampled
     - not sampled
     - extracted
     - ``ext5_sampled``
   * - first full-swing edge after enable at code 2, held from an earlier lock
     - at most 50 ns
     - 9.56 ns
     - 10.62 ns
     - 8.72 ns
     - extracted
     - ``ext5_run``
   * - worst cycle from the tenth on at code 2, held from an earlier lock
     - at most 1%
     - 0.020%
     - 0.026%
     - 0.011%
     - extracted
     - ``ext5_run``
   * - charging current of leg a, and of leg b, into 0.35 V
     - 95 to 105 uA
     - 99.63 uA, 99.63 uA
     - 99.61 uA, 99.61 uA
     - 99.43 uA, 99.43 uA
     - schematic (bias tree)
     - ``ext5_restart``
   * - calibration error from 50 MHz after lock, controller on the model with the corner's parameters
     - at most 1%
     - 0.775% (code 6)
     - 0.107% (code 1)
     - 0.391% (code 12)
     - model
     - ``ext5_trim``
   * - ``vdd`` current in power-down, reference source off (``pd_current``, typical only, and ``pd_current_corners``)
     - at most 1 uA at tt, 10 uA at every corner
     - 0.30 uA
     - 0.22 uA
     - 3.54 uA
     - extracted
     - ``ext5_run``
   * - ``pd`` falling to the first full-swing ``clk`` edge, ``en`` high (``wake_first_edge``)
     - at most 1 us
     - 502 ns
     - 508 ns
     - 514 ns
     - extracted
     - ``ext5_run``
   * - worst period from 2 us after ``pd`` falls, against the final frequency (``wake_settled``)
     - at most 1%
     - 0.027%
     - 0.035%
     - 0.012%
     - extracted
     - ``ext5_run``
   * - shortest ``clk`` pulse while ``pd`` rises at eight phases an eighth of a period apart (``pd_min_pulse``)
     - at least 8 ns
     - 10.17 ns
     - 11.10 ns
     - 9.33 ns
     - extracted
     - ``ext5_run``
   * - ``pd`` rising to ``clk`` low, running and with the reference current lost (``pd_stop``)
     - at most 60 ns
     - 29.1 ns
     - 32.4 ns
     - 8.17 ns
     - extracted
     - ``ext5_run``
   * - ``en`` rising 0.5 us after a 20 ns supply ramp from 0 V, to the first full-swing edge (``restart_power_on_first_edge``)
     - at most 50 ns
     - 10.54 ns
     - 11.73 ns
     - 9.59 ns
     - extracted
     - ``ext5_run``
   * - the same, worst cycle from the tenth on against the mean of the last six (``restart_power_on_settling``)
     - at most 1%
     - 0.024%
     - 0.013%
     - 0.080%
     - extracted
     - ``ext5_run``
   * - ``en`` tied high through a 20 ns ramp, worst cycle from the tenth after the ramp (``restart_en_high_settling``)
     - at most 1%
     - 0.024%
     - 0.005%
     - 0.083%
     - extracted
     - ``ext5_run``
   * - ``en`` tied high through a 2 us ramp, worst cycle from the tenth after the ramp (``restart_slow_ramp_settling``)
     - at most 1%
     - 0.40%
     - 0.24%
     - 0.71%
     - extracted
     - ``ext5_run``
   * - ``en`` rising 0.5 us after ``pd`` falls, to the first full-swing edge (``restart_wake_first_edge``)
     - at most 50 ns
     - 10.54 ns
     - 11.73 ns
     - 14.50 ns
     - extracted
     - ``ext5_run``
   * - the same, worst cycle from the tenth on (``restart_wake_settling``)
     - at most 1%
     - 0.025%
     - 0.008%
     - 0.088%
     - extracted
     - ``ext5_run``
   * - error of the charging current from ``bias_ready`` on, after ``pd`` falls, after 2 ns of ``pd`` and after power-up (``restart_ready_error``, ``restart_short_pd_ready_error``, ``restart_powerup_ready_error``)
     - at most 1%
     - 0.03, 0.17, 0.06%
     - 0.46, 0.35, 0.48%
     - 0.18, 0.09, 0.12%
     - schematic (bias tree)
     - ``ext5_restart_mc``
   * - worst error from 50 MHz after lock over the glitch cases, model at typical (``glitch_lock_error``)
     - at most 1%
     - 0.775% (each glitch case locks at code 6, or at code 7)
     -
     -
     - model
     - ``ext5_sampled``
   * - largest tracking band over every case of the calibration bench (``tracking_band``)
     - at most 58 counts
     - 50 counts
     -
     -
     - model
     - ``ext5_sampled``
   * - frequency spread at code 8 over the same samples (printed only)
     - no limit
     - sigma/mean 1.89%, 47.49 to 50.36 MHz
     - not sampled
     - not sampled
     - extracted
     - ``ext5_sampled``

In the disable runs the eight drops fall at 0.068, 0.195 and so on to 0.945 of a period at typical, and span 0.873 to 0.874 of a period at all three corners. The duty cycle under mismatch is set by the two comparators' offsets, the two timing capacitors and the two charging legs, and it stays within 0.6% of 50%. The frequency spread of 1.89% is the spread that the production trim removes. The configuration samples 8 seeds to keep CI under 30 minutes. Earlier revisions gave 50.22 to 50.44% and 50.27 to 50.52% with the same 8 seeds, and a run of 16 (``ext_duty_mismatch_typ``) gave 50.27 to 50.59% with a sigma of 0.095%, and a spread of 1.34%. Every change of the bias tree's devices, which draw their mismatch ahead of the rest of the deck, gives the same seeds other samples of every device, and the sets of 8 differ by about what 8 samples can tell apart.

Calibration controller
~~~~~~~~~~~~~~~~~~~~~~

The controller's self-checking testbench (``benches/calibration_tb.sv``) runs the controller around the real-number model in Icarus. The ``calibration`` command simulates the block benches itself at the typical corner at -40, 27 and 105 C, writes the model's parameter file, and runs the testbench and the reset test. The three temperatures run side by side, and so does the testbench, as four parts: ``main`` holds every case below but the glitches, and ``runt``, ``missing_edge`` and ``extra_edge`` each hold the glitches of their kind. Each part first locks at 27 C as ``lock_typical``, the clean result that its glitch cases are held to, and closes with ``code_at_rising_edge`` over its own run. Run ``ext4_calibration``:

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
     - Result
   * - ``lock_typical``
     - lock within 1% of 50 MHz at 27 C, every period after lock within 3%
     - pass: code 6, +0.797%, 1,272.4 us after reset
   * - ``warm_up``
     - lock at -40 C, warm to 105 C over 40 windows and cool back; every period within 3%, each move one code toward the target and followed by a window within the band, and the code within 1% at both ends
     - pass: lock at code 7 (-0.355%), move to 6 at 38.8 C (-0.868% before, +0.673% after, step 1.588%), 105 C at +0.094%, move back to 7 at 15.3 C (+0.847% before, -0.746% after); worst period 0.860% from 50 MHz
   * - ``disable_mid_window``
     - a disable in the middle of a window changes no code, and the window is discarded
     - pass: lock at code 6 after 1,386.6 us
   * - ``reset_reference_levels``
     - resets with ``ref_clk`` high and low both lock, to the same code
     - pass: code 6 after 1,279.8 and 1,264.5 us
   * - ``hold_across_disable``
     - the code is unchanged across a disable after lock
     - pass
   * - ``runt_window_N``, ``missing_edge_window_N``, ``extra_edge_window_N``, N from 1 to 10
     - a 20 ns runt, a missing high phase or an extra edge on ``ref_clk`` in each of the ten windows of the search and the neighbour check locks at the code without the glitch, with tracking on
     - pass, all 30: code 6 at +0.797%, or code 7 at -0.782% with a runt or an extra edge in window 7 or 9, where codes 6 and 7 lie within a count of the same distance from the target; lock 1,356.1 to 1,478.2 us after reset, 91.6 to 213.7 us later than the clean lock of ``reset_reference_levels`` with ``clk`` running
   * - ``runt_tracking``, ``missing_edge_tracking``, ``extra_edge_tracking``
     - one glitch of each kind after lock moves no code and leaves ``locked`` high
     - pass: code 6, no change
   * - ``search_windows_disagree``
     - the model's temperature jumps from -40 to 105 C between the two windows of the first decision, which then waits for a third window
     - pass: lock at code 6, +0.102%
   * - ``reference_stopped``
     - ``ref_clk`` stops for 2 ms after lock: ``locked`` falls within three reference periods, the code is held, and ``locked`` rises again after the first good window
     - pass: ``locked`` fell 1.36 reference periods after the stop and rose 174.4 us after the return, at code 6
   * - ``power_down_mid_window``
     - ``pd`` rises in the middle of a window after lock, with the controller's ``en`` low while ``pd`` is high: the window is discarded and the code held
     - pass: code 6 held
   * - ``code_at_rising_edge``
     - every code change falls on a rising ``clk`` edge
     - pass: 183 changes over the four parts
   * - reset test (``benches/calibration_reset_tb.sv``)
     - no unknown output after reset, with ``clk`` stopped, after release and through the first windows
     - pass: 82,575 samples, 0 unknown

The worst error after lock over the 33 glitch cases is 0.797% (row ``glitch_lock_error``, at most 1%), and the widest band over every case is 50 counts (row ``tracking_band``, at most 58). Every band is more than half the model's step of 94.8 to 97.2 counts, so tracking cannot hunt.

The model runs code 6 at +0.797% and code 7 at about -0.78% at typical (from the model's step of 96.3 counts), a tie within the one-count resolution of a window, and the controller keeps 6. On the transistors code 6 runs at 50.45 MHz (+0.90%) and code 7 at 49.65 MHz (-0.70%) (``ext2_trim``), so either code lies within 1%.

The controller is hardened by the kit's stock OpenROAD flow (``flow/calibration_flow.py``, the ``calibration_flow`` bench) with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell libraries, a 15 ns clock (66.7 MHz, above the 62.5 MHz that the fast corner reaches at code 0) and a derate of 0.95 early and 1.05 late. Run ``ext2_calibration_flow``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow
     - Fast
   * - worst setup slack
     - at least 0 ns
     - 6.430 ns
     - 7.215 ns
   * - worst hold slack
     - at least 0 ns
     - 0.226 ns
     - 0.067 ns
   * - detailed route violations
     - 0
     - 0
     -
   * - electrical violations (slew, capacitance, fanout)
     -
     - 0
     -
   * - cells, fill aside, and their area
     -
     - 1,209, 15,421 um2
     -
   * - die
     -
     - 51,668 um2 (about 227 um square, 40% utilisation)
     -

Both corners read the flow's one nominal RC extraction, because the platform has one set of RC values.

Model
~~~~~

``rtl/boot_osc_model.sv`` makes each half-period C(code)·(V_th - V_0)/I + t_loop and interpolates its parameter sets linearly in temperature. The ``model`` bench measures the parameters at the corner on the netlists that the whole oscillator simulates, runs the model in Icarus, and compares rising edges 6 to 11 with a 300 ns whole-oscillator run at code 8. I is one charging leg into 0.35 V. V_th is 0.70 V plus the comparator's systematic offset (a DC sweep) and the reference ripple at the crossing. C(code) and V_0 come from a node bench that is the top level with the latch's ``cmp_b`` input cut, so the node carries the cascode's drain, the comparator's input, the wire load and the reset switch. V_0 is the straight line through the ramp from 0.10 to 0.60 V, taken back to the release. C(code) is I·t_ramp/(V_th - V_0), with t_ramp from the release to the crossing of V_th, and t_loop runs from that crossing to the release of the other node. C is measured at codes 0, 1, 2, 4 and 8 and added up for the other codes; a run of all 16 codes outside CI gave the same within 0.007%.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, 105 C
   * - I
     - 99.63 uA
     - 99.61 uA
     - 99.43 uA
   * - V_th (offset, ripple)
     - 700.56 mV (-1.31, +1.87 mV)
     - 701.24 mV (-0.46, +1.70 mV)
     - 698.72 mV (-3.35, +2.07 mV)
   * - V_0
     - 8.16 mV
     - 8.23 mV
     - 9.29 mV
   * - C at codes 0, 8, 15
     - 1.134, 1.319, 1.479 pF
     - 1.229, 1.431, 1.608 pF
     - 1.040, 1.207, 1.351 pF
   * - t_ramp at code 8
     - 9.164 ns
     - 9.956 ns
     - 8.366 ns
   * - t_loop
     - 1.081 ns
     - 1.268 ns
     - 1.019 ns
   * - frequency at code 8, model and transistors
     - 48.804, 48.861 MHz (0.117%)
     - 44.548, 44.609 MHz (0.136%)
     - 53.275, 53.327 MHz (0.097%)
   * - wake-up: ``bias_ready`` after ``pd`` falls, from ``bias_restart``
     - 481 ns
     - 486 ns
     - 495 ns
   * - first edge after ``pd`` falls, model and transistors (``wake``, run ``ext5_run``)
     - 491, 502 ns
     - 498, 508 ns
     - 504, 514 ns

The runs are the ``model`` runs of ``ext5_trim``. The model holds ``clk`` low while ``pd`` is high, and after ``pd`` falls it waits the wake-up time that the model command measures from the ``bias_restart`` block bench at the same corner, then starts like an enable. Its first edge comes 10 to 11 ns before the transistors'. The ``bias_restart`` bench drives the bias tree alone, with stand-ins for the comparator tails and the timing nodes held at 0.35 V, and the model leaves out the latch's delays from ``pd`` to ``bias_off`` and from ``bias_ready`` to the release; which of these makes up the difference was not measured.

The period jitter misses its 5 ps stretch goal at every corner: 8.47 ps at typical, 8.05 ps at ss and 9.25 ps at ff (``jitter``, run ``ext5_run``). The comparator gives 3.05, 2.09 and 4.61 ps of it and the noise of the charging current over a ramp 7.91, 7.78 and 8.02 ps. A low-pass on the mirror gate removes most of the reference side's noise, which the 5:1 mirror multiplies. It is 1.5 kohm of rppd (RFILT) from the reference diode's gate ``pref`` to the output gate ``pgate``, with 14.1 pF of PMOS gate capacitance (MFILT_CAP) from ``pgate`` to ``vdd``, a corner near 5.6 MHz with the output gates. A filter of 3 kohm gave 0.09 ps less at typical, but the charging current then lagged a 2 us supply ramp (bias tree chapter). The capacitor returns to ``vdd``, so that the mirror's gate-source voltage does not follow supply noise above the corner. What remains is mostly MP_A's own noise and the filter resistor's, and only more current or a larger gate overdrive in the mirror lowers the first.

The filter resistor's noise is in the estimate. The bench prints the resistor's own contribution from the .noise summary, 13.6 nA of 41.5 nA rms of charging-current noise at typical (10.7% of the power), 12.4% at ss and 9.0% at ff.

Three attempts at 5 ps were made on copies of the netlists before this bias tree was built. Each is a hand run of the ``jitter`` bench at the three corners (runs ``filter_NAME``, ``a2b_NAME`` and ``a3_NAME``, with ``filter_hot`` and ``a3_hot`` at ss, 1.08 V, 105 C, in a working folder that was not kept), and none reached 5 ps.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Period jitter, tt, ss, ff
     - Cost
   * - 1. filter alone, 9.9 kohm of rppd and 14.4 pF of cap_cmim on the mirror gate
     - 7.85, 7.36, 8.71 ps (ramp 7.23, 7.06, 7.40 ps)
     - 9,600 um2 of cap_cmim; supply unchanged (238 uA in the bias tree); charging current +0.08%; the cascode margin at ss, 1.08 V, 105 C stays at -15 mV; the restart needs the fast start
   * - 2. the filter, with 50% more charging current (legs of 7.5 units) and the comparators' second tails cut from 100 to 60 uA
     - 7.11, 6.53, 8.31 ps (comparator 3.44, 2.28, 5.40 ps)
     - bias tree +100 uA and comparators -80 uA, net about +20 uA; the comparator's delay at ss rises from 0.905 to 0.947 ns; the timing capacitors would need 1.5 times their capacitance and the drawn comparator a new layout, so the trim, drift and area rows were not run on it
   * - 3. the filter, with the mirror's W/L halved for more overdrive, the cascodes doubled and the ``vcas`` diode halved
     - 7.52, 7.00, 8.43 ps (ramp 6.87, 6.68, 7.07 ps)
     - cascode margin at ss, 1.08 V, -40 C of 2.4 mV, and at ss, 1.08 V, 105 C of -114 mV, where the peak current falls 0.5%
   * - built: 1.5 kohm of rppd and 14.1 pF of PMOS gate capacitance
     - 8.47, 8.05, 9.25 ps (run ``ext5_run``)
     - 1,600 um2 of gate, about a sixth of the cap_cmim of attempt 1; the charging current follows a 2 us supply ramp within 1% ten cycles after it ends

Attempt 2 gave the lowest jitter, but it needs a new comparator layout and new timing capacitors, and it still misses 5 ps at ff, where the comparator alone takes 5.40 ps. Attempt 3 loses the cascode at the hot slow corner. The built filter keeps attempt 1's structure with a smaller resistor, so that the restart settles faster, and a MOS capacitor, which is six times smaller than cap_cmim. A trial of the filter with 9.9 kohm gave 8.41 ps at typical against 8.57 ps for 3 kohm in the same hand run on the schematic comparator (``build/hand/j9k9_typ`` and ``j3k_typ``), and settled to 0.1% only after 1.47 us at ss (``build/hand/r9k9_slow``), and 1.5 kohm costs 0.09 ps against 3 kohm, so the smaller resistor costs little. With the comparator at 4.61 ps at ff and MP_A's share bound by the supply row and the headroom, 5 ps is out of reach in this architecture, and the stretch row stays printed with 8.05 to 9.25 ps.

The jitter figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The ``jitter`` bench runs two .noise analyses. The comparator is held at its trip point, and its noise at the second preamplifier output from 1 MHz to 100 GHz is integrated and divided by the chain's gain. The charging current is held at 0.35 V, and its noise density from 1 kHz to 100 GHz is weighted by the window of one 9.0 ns ramp, ``(sin(pi f T) / (pi f))^2``, which gives the charge error at the crossing. Each error is divided by the nominal slope of 0.70 V in 9.0 ns, and the two independent crossings of a period add in power.

Frequency error over supply and temperature
-------------------------------------------

The drift at a fixed code is the signed sum of three terms. The table gives the spread of each term over the four ends of supply (1.08 and 1.32 V) and temperature (-40 and 105 C), from the block benches, beside the whole oscillator's drift.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
     - Simulated spread
     - Source
   * - charge: ramp time from the bias tree into ``timing_cap`` at code 8
     - ±0.5%
     - ±0.33% (tt), ±0.27% (ss), ±0.41% (ff)
     - ``bias_tree`` bench, ``ramp_a_ns`` (bias tree chapter, run B)
   * - threshold: start voltage V0
     - ±0.5%
     - ±0.71 mV (tt), ±0.81 mV (ss), ±0.66 mV (ff), at most ±0.12% of the ramp
     - ``timing_cap`` bench, ``v0_mv`` (timing capacitor chapter, run D)
   * - delay: comparator from -40 to 105 C at 1.2 V
     - ±1.8% with the latch
     - -0.035 to +0.053 ns (tt, extracted), at most ±0.5% of a 10 ns half-period
     - ``comparator`` bench, ``cmp_ext_typ_1p20V_27C``
   * - delay: latch and reset driver from 1.08 to 1.32 V at 27 C
     - within the delay term
     - +0.074 to -0.047 ns against 0.277 ns (tt), -0.7% to +0.5%
     - ``phase_latch`` bench (phase latch chapter)
   * - whole oscillator at the best code
     - ±2.8%, against 3%
     - 1.87% (tt), 2.10% (ss), 1.94% (ff), extracted
     - ``ext5_trim``

The charge and threshold terms are from the schematic runs named in the block chapters.

The model's parameters split the same error into its three terms. Each term below swaps only its own parameters (I and C for charge, V_th and V_0 for threshold, t_loop for delay) into the reference set, and the cross term is what the three leave over. Process is at code 8 against the typical corner (runs ``ext_model_NAME``), and temperature is the typical corner at 1.2 V against 27 C (the parameter sets of ``ext_calibration``), both printed by ``make plots`` through ``scripts/error_budget.py``:

.. list-table::
   :header-rows: 1

   * - Point
     - Charge
     - Threshold
     - Delay
     - Cross
     - Total, model
     - Total, transistors
   * - ss, 1.08 V, -40 C, wcs passives
     - -7.13%
     - -0.07%
     - -1.80%
     - +0.25%
     - -8.74%
     - -8.71% (``ext_model_NAME``)
   * - ff, 1.32 V, 105 C, bcs passives
     - +8.22%
     - +0.37%
     - +0.61%
     - +0.14%
     - +9.33%
     - +9.32%
   * - tt, 1.2 V, -40 C
     - +0.02%
     - -0.07%
     - +0.47%
     - 0.00%
     - +0.42%
     -
   * - tt, 1.2 V, 105 C
     - -0.09%
     - +0.18%
     - -0.77%
     - 0.00%
     - -0.68%
     -

Across process the charge term dominates, because cap_cmim moves by about 10% between its corners, and the trim or the calibration removes it. Over temperature the delay term dominates, as the budget expects, at 0.77% of the 1.8% that the budget allows it. The largest deviation comes at 1.08 V and 105 C at every corner, where the frequency is 1.9 to 2.1% low (``ext5_trim``), because the loop delay rises as the supply falls and the temperature rises. At 1.32 V and -40 C the frequency is 1.3 to 1.6% high.

Supply current
--------------

At 1.2 V and 27 C the oscillator draws 1.000 mA from ``vdd`` (``ext5_run``, extracted), the 20 uA reference included. The two comparators take about 680 uA of it (339 uA each before the crossing, in the ``comparator`` bench on the extraction with the bias tree), the charging legs 200 uA, the reference and cascode legs 39 uA and the bias tree's window comparator about 19 uA. The rest is the latch, the reset drivers and the PINV crowbar. The D/S pairs take 120 uA against the 100 uA of the plan, because their tails are whole multiples of the 20 uA diode.

Area
----

The drawn comparator is 41.36 um by 27.75 um, 1,147.7 um2 (``comparator.area_um2`` of ``signoff run signoff/comparator.toml``). The other analog blocks are not drawn, so the whole IP's area is an estimate:

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Basis
   * - two comparators
     - 2,295 um2
     - drawn
   * - cap_cmim plates
     - 2,940 um2
     - 576 um2 of main plate and 228 um2 of trim units for each timing node, 1,332 um2 for the 2 pF reference decoupling; plate area only
   * - bias tree
     - about 6,600 um2
     - 4,382 um2 of gate area in its schematic, times 1.5 for diffusion and wiring; of the gate area, 1,600 um2 is the filter capacitor MFILT_CAP and 508 um2 the fast-start and power-down devices
   * - phase latch, trim switches, reset switches
     - about 300 um2
     - 16 kit cells and six small NMOS devices a node
   * - calibration controller
     - about 22,000 um2
     - 15,421 um2 of cells from the flow (run ``ext2_calibration_flow``) at 70% utilisation; the flow's own die at 40% is 51,668 um2
   * - whole IP
     - about 34,000 um2
     - sum, before the top level's wiring

The calibration controller is the largest part. Its 1,209 cells hold the window counter, the reference period counter and its check, the pair of counts for agreeing windows, and the subtractors for the error, the step and the band. The mirror-gate filter as cap_cmim would have taken about 9,400 um2 instead of the MOS capacitor's 1,600 um2 of gate.

.. figure:: plots/comparator_layout.png

   The drawn comparator, plotted by ``layout/plot_layout.py`` from ``build/gds/comparator.gds``: the rppd loads at the top left, the first pair, second pair and D/S pair above their tails at the bottom, the mirror, PINV and logic on the right.

Budgets that are not met
------------------------

These budget lines of the plan are missed. None of them is a row of the specification, and every row above that they feed is met.

.. list-table::
   :header-rows: 1

   * - Budget line
     - Plan
     - Simulated
     - Consequence
   * - mirror and cascode Vdsat at ss, 1.08 V, 105 C
     - 0.12 V each with 30 mV to spare
     - 0.154 and 0.158 V, margins +13 and -15 mV
     - the cascode leaves saturation above about 0.75 V, after the crossing
   * - start voltage with the release kick
     - at most 5 mV
     - 5.3 to 7.2 mV
     - a fixed offset that the trim absorbs, and its spread is ±0.7 mV
   * - latch and reset driver delay
     - 0.1 ns
     - 0.277 ns (tt), 0.438 ns (ss, 1.08 V, 105 C)
     - a longer loop delay, which the trim range covers
   * - PINV and inverter delay
     - 0.08 and 0.06 ns
     - 0.141 and 0.075 ns on the schematic, 0.123 and 0.066 ns extracted (typical, 27 C)
     - the extracted comparator still meets 1.0 ns at ss, 1.08 V, 105 C (0.905 ns)
   * - first comparator tail margin at ss, 1.08 V, 105 C
     - at least 50 mV
     - about 34 mV with ``vbn`` from the bias tree (hand run)
     - the tail stays in saturation, with less margin
   * - D/S pair current
     - 50 uA each
     - 60 uA each
     - 20 uA more supply current
   * - step of the charging current when the fast start lets go
     - at most 0.1%
     - -0.80% (tt), -0.82% (ss), -1.15% (ff) (``bias_restart``, run ``ext5_restart``)
     - ``bias_ready`` waits about 115 ns after it, and the current is within 0.48% of final from then on
   * - period jitter estimate (stretch)
     - at most 5 ps
     - 8.47 ps (tt), 8.05 ps (ss), 9.25 ps (ff)
     - out of reach in this architecture after three recorded attempts, see section Model

Crossings
---------

``make crossings`` runs the whole oscillator, the comparator and the block benches at nine crossings of transistor, passive, supply and temperature corners, outside CI, with the trim search at the four crossings at 1.2 V and 27 C. The comparator's delay row sweeps -40, 27 and 105 C at every crossing, so its figure is the same at the three temperatures of one process and passive pair. Every row held at every crossing. The table below was made on the revision before power-down and the mirror-gate filter, and ``make crossings`` was not run again on this one.

.. include:: crossings.rst

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that ``signoff run`` applies to a copy of the project and rebuilds, and each must fail its row.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``pinv_load_gate_switched``
     - the PINV load's gate is switched onto ``vbn`` to arm the comparator, in the schematic and the drawing
     - ``arming_current_shift`` (8.40% against 0.2%, hand run)
   * - ``mirror_leg_a_short_finger``
     - leg a's output mirror is drawn with four units of the reference device instead of five
     - ``charging_current_a`` (80.05 uA against 95 uA, hand run of the ``bias_tree`` bench on a patched copy); the model's I falls with it, which was not run
   * - ``pinv_switch_via_missing``
     - a Via2 of the PINV switch is left out of the drawn comparator
     - LVS of the comparator's configuration
   * - ``calibration_window_one_edge_late``
     - the controller's window closes one reference edge late, so every count reads about 25% high
     - ``calibration_bench`` (90 failed checks in 41 of 42 cases, lock at code 15, 12.0% below 50 MHz, in an Icarus run of the patched controller outside signoff)
   * - ``pd_pulldown_on_vcas``
     - the drain of the power-down pull-down MPD_VCASN is labelled ``vcas`` instead of ``vcasn``, so in power-down it fights the ``vcas`` pull-up
     - ``pd_current`` (176.9 uA at tt and 226.2 uA at ff against 1 uA, ``signoff sim`` of ``pd_current`` on a patched copy, run ``fault_pd``)

What was not run
----------------

The offset was sampled at the typical corner only, as the specification's row asks, and the duty cycle under mismatch at the typical corner only. The power-down, wake-up and restart benches ran at the three sign-off corners only, not at the crossings, and ``make crossings`` was not run on this revision. The bias tree's restart was sampled for mismatch at the three corners (``make restart-mismatch``, run ``ext5_restart_mc``) on the bias tree alone, not in the whole oscillator, and the power-down switches were not sampled. Supply ramps other than 20 ns and 2 us were not run. The bias tree, the timing capacitors, the phase latch and the top level are not drawn, so their wiring is the estimated wire loads. The extraction of the comparator is of capacitance only, and wire resistance was not extracted. The calibration controller was run on the model only, never around the transistors, and its lock at the slow and fast corners was run at each corner's own supply and temperature alone. The warm-up runs at the typical corner only. The controller was not simulated through a loss of the reference current. Its routed netlist was not simulated, and the flow's LVS was not run (it fails as installed); the flow's own checks and the timing at two corners are its only sign-off. The model's parameters for another code than 8 assume the loop delay and V_0 of code 8.

Block chapters
--------------

.. include:: blocks/bias_tree.rst

.. include:: blocks/timing_cap.rst

.. include:: blocks/comparator.rst

.. include:: blocks/phase_latch.rst

.. include:: blocks/boot_osc.rst
