Boot oscillator datasheet
=========================

The boot oscillator is a 50 MHz two-capacitor relaxation oscillator in IHP SG13G2, built from sg13_lv devices for a 1.08 to 1.32 V supply and -40 to 105 C. It is the fail-safe and boot clock of an application processor. You trim it once in production at 1.2 V and 27 C with a 4-bit code, and it then holds its frequency within 3% over supply and temperature.

A cascoded PMOS mirror copies five times the 20 uA reference current into two timing nodes. While one node charges, the other is held at ground by its reset switch. When the charging node passes the 0.70 V reference, its comparator sets a NAND latch of kit cells, which swaps the two nodes. Each half-period is the ramp time C·(0.70 V - V0)/I plus the loop delay from the crossing to the reset switch. The comparators are continuous-time chains after Analysis and Design of Continuous-Time Comparator (T. Miki, IEICE Transactions on Electronics, 2021), sections 3 to 5. Two NMOS preamplifier stages with rppd loads amplify the slope of the ramp, so the comparator takes about 0.76 ns of the 10 ns half-period at typical and moves by less than 0.08 ns over temperature.

Every figure in this datasheet is on the schematic, that is transistors with estimated wire loads. No block is drawn yet, so none is extracted, and the model is not built.

Ports
-----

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
   * - ``trim3`` to ``trim0``
     - input
     - CMOS
     - binary trim code, a higher code gives a lower frequency
   * - ``clk``
     - output
     - CMOS
     - 50 MHz clock, high in phase A

Operation
---------

With ``en`` low both timing nodes are held at ground and the latch rests in phase B with ``clk`` low. The bias tree stays powered, so enable is a release and not a start-up. When ``en`` rises, node b charges, and the first rising ``clk`` edge comes about 10 ns later. A falling ``en`` acts only in phase B, so ``clk`` always finishes its high phase and never gives a runt pulse. If both comparators ever assert together, both nodes are reset and the oscillator restarts from there.

You choose the trim code at 1.2 V and 27 C as the code whose frequency is nearest 50 MHz. The trim code is static. Changing it while the oscillator runs disturbs one period.

Results
-------

The table gives each row of the specification at the three sign-off corners. The process corners carry their passive corners (wcs at ss, bcs at ff). The runs are ``signoff sim signoff/boot_osc.toml BENCH --corner NAME``, one bench at one corner, made on the netlists of this revision. Their output folders are named in the last column, under ``build/runs/main/``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, 105 C
     - Run
   * - frequency at code 8
     - 47.5 to 52.5 MHz at tt, 40 to 62.5 MHz at every corner
     - 49.39 MHz
     - 45.01 MHz
     - 54.06 MHz
     - ``osc2_NAME``
   * - error at the best code, 1.2 V, 27 C
     - at most 1%
     - 0.48% (code 7)
     - 0.86% (code 2)
     - 0.12% (code 13)
     - ``trim2_NAME``
   * - largest trim step
     - at most 2%
     - 1.82%
     - 1.84%
     - 1.79%
     - ``trim2_NAME``
   * - drift at the best code over supply and temperature
     - at most 3%
     - 1.82%
     - 2.06%
     - 1.76%
     - ``trim2_NAME``
   * - comparator delay at 80 V/us, worst of -40, 27 and 105 C
     - at most 1.2 ns
     - 0.806 ns
     - 0.874 ns
     - 0.746 ns
     - ``cmp_typ_1p20V_27C``, ``cmp_slow``, ``cmp_fast_1p32V_105C``
   * - duty cycle
     - 47 to 53%
     - 50.43%
     - 50.64%
     - 50.37%
     - ``osc2_NAME``
   * - first full-swing edge after enable
     - at most 50 ns
     - 10.36 ns
     - 11.47 ns
     - 9.43 ns
     - ``osc2_NAME``
   * - worst cycle from the tenth on, against the final frequency
     - at most 1%
     - 0.016%
     - 0.013%
     - 0.027%
     - ``osc2_NAME``
   * - comparator offset sigma, 30 fixed-seed samples
     - at most 3 mV
     - 2.14 mV
     - not sampled
     - not sampled
     - ``check_offset``
   * - supply current, reference included
     - at most 1.1 mA at tt
     - 0.981 mA
     - 0.943 mA
     - 1.014 mA
     - ``osc2_NAME``
   * - model against transistors
     - at most 2%
     - not built
     - not built
     - not built
     -
   * - period jitter, estimate from .noise (stretch)
     - at most 5 ps rms
     - 10.3 ps
     - 9.96 ps
     - 10.9 ps
     - ``jitter_typ``, ``jitter_NAME``

.. figure:: plots/trim.png

   Frequency against trim code at 1.2 V and 27 C at the three process corners, drawn by ``scripts/plot_trim.py`` from the runs ``trim2_NAME``.

The project holds three rows of its own:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, 105 C
     - Run
   * - shortest ``clk`` pulse while ``en`` falls at four phases
     - at least 8 ns
     - 10.03 ns
     - 10.96 ns
     - 9.18 ns
     - ``disable_NAME``
   * - start of steady oscillation from both nodes at 1 V, either latch state
     - at most 100 ns
     - 21.99 ns
     - 24.31 ns
     - 20.09 ns
     - ``recovery_NAME``
   * - change of the charging current when the comparators are armed in turn at 50 MHz
     - at most 0.2%
     - below 0.00001%
     - below 0.00001%
     - 0.00001%
     - ``arming_typ``, ``arming_slow``, ``arming_fast``

The period jitter misses its stretch goal at every corner. The comparator contributes 3.3 ps of the 10.3 ps at typical (2.3 ps at ss and 5.1 ps at ff) and the noise of the charging current over a ramp 9.7 ps, most of it the reference diode and mirror copied five times. A low-pass of rppd and cap_cmim on the mirror gate would filter that noise. It was left out of this revision, because such a filter hides a slow frequency shift from every bench that measures only a few hundred ns.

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
     - -0.029 to +0.049 ns (tt), at most ±0.4% of a 10 ns half-period
     - ``comparator`` bench, ``cmp_typ_1p20V_27C``
   * - delay: latch and reset driver from 1.08 to 1.32 V at 27 C
     - within the delay term
     - +0.074 to -0.047 ns against 0.277 ns (tt), -0.7% to +0.5%
     - ``phase_latch`` bench (phase latch chapter)
   * - whole oscillator at the best code
     - ±2.8%, against 3%
     - 1.82% (tt), 2.06% (ss), 1.76% (ff)
     - ``trim2_NAME``

The largest deviation comes at 1.08 V and 105 C at every corner, where the frequency is 1.8 to 2.1% low, because the loop delay rises as the supply falls and the temperature rises. At 1.32 V and -40 C the frequency is 1.3 to 1.6% high.

Supply current
--------------

At 1.2 V and 27 C the oscillator draws 0.981 mA from ``vdd`` (``osc2_typ_1p20V_27C``), the 20 uA reference included. The two comparators take about 680 uA of it (340 uA each before the crossing, in the ``comparator`` bench with the bias tree), the charging legs 200 uA and the reference and cascode legs 39 uA. The rest is the latch, the reset drivers and the PINV crowbar. The D/S pairs take 120 uA against the 100 uA of the plan, because their tails are whole multiples of the 20 uA diode.

Area
----

The area is not known until the blocks are drawn. The cap_cmim plates alone take about 2,940 um2: 576 um2 of main plate and 228 um2 of trim units for each timing node, and 1,332 um2 for the 2 pF reference decoupling.

Budgets that are not met
------------------------

These budget lines of the plan are missed on the schematic. None of them is a row of the specification, and every row above that they feed is met.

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
     - 0.141 and 0.075 ns
     - the comparator still meets 1.0 ns at ss, 1.08 V, 105 C
   * - first comparator tail margin at ss, 1.08 V, 105 C
     - at least 50 mV
     - about 34 mV with ``vbn`` from the bias tree (hand run)
     - the tail stays in saturation, with less margin
   * - D/S pair current
     - 50 uA each
     - 60 uA each
     - 20 uA more supply current

What was not run
----------------

No block is drawn, so there is no DRC, LVS or extracted figure. The real-number model, the calibration controller and the planted faults that need them do not exist yet. The offset was sampled at the typical corner only, as the specification's row asks. The crossings of transistor and passive corners (ss transistors with bcs passives and the reverse) were not run for any block. The corners' crossings that were run are ss at 1.08 V and 105 C and ff at 1.08 V, in the bias tree, timing capacitor and comparator chapters.

Block chapters
--------------

.. include:: blocks/bias_tree.rst

.. include:: blocks/timing_cap.rst

.. include:: blocks/comparator.rst

.. include:: blocks/phase_latch.rst

.. include:: blocks/boot_osc.rst
