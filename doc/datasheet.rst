Boot oscillator datasheet
=========================

The boot oscillator is a 50 MHz two-capacitor relaxation oscillator in IHP SG13G2, built from sg13_lv devices for a 1.08 to 1.32 V supply and -40 to 105 C. It is the fail-safe and boot clock of an application processor. You trim it once in production at 1.2 V and 27 C with a 4-bit code, and it then holds its frequency within 3% over supply and temperature.

A cascoded PMOS mirror copies five times the 20 uA reference current into two timing nodes. While one node charges, the other is held at ground by its reset switch. When the charging node passes the 0.70 V reference, its comparator sets a NAND latch of kit cells, which swaps the two nodes. Each half-period is the ramp time C·(0.70 V - V0)/I plus the loop delay from the crossing to the reset switch. The comparators are continuous-time chains after Analysis and Design of Continuous-Time Comparator (T. Miki, IEICE Transactions on Electronics, 2021), sections 3 to 5. Two NMOS preamplifier stages with rppd loads amplify the slope of the ramp, so the extracted comparator takes about 0.79 ns of the 10 ns half-period at typical and moves by less than 0.09 ns from -40 to 105 C.

The comparator is drawn, and every figure of the whole oscillator is on transistors with its extraction (capacitance only), the other blocks on their schematics with estimated wire loads. Each row says where its figure comes from: ``extracted`` for that, ``schematic`` where every block is a schematic. The model and the calibration controller are not built yet.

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

The table gives each row of the specification at the three sign-off corners. The process corners carry their passive corners (wcs at ss, bcs at ff). The runs are ``signoff sim signoff/boot_osc.toml BENCH --corner NAME -j 1 --out build/runs/main/RUN``, one bench at one corner, made on the netlists of this revision; the last column names RUN, with NAME for the corner. ``make layout`` made the comparator's extraction that they simulate.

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
     - 44.60 MHz
     - 53.40 MHz
     - extracted
     - ``ext_osc_NAME``
   * - error at the best code, 1.2 V, 27 C
     - at most 1%
     - 0.64% (code 7)
     - 0.29% (code 2)
     - 0.49% (code 12)
     - extracted
     - ``ext_trim_NAME``
   * - largest trim step
     - at most 2%
     - 1.80%
     - 1.82%
     - 1.77%
     - extracted
     - ``ext_trim_NAME``
   * - drift at the best code over supply and temperature
     - at most 3%
     - 1.82%
     - 2.07%
     - 1.78%
     - extracted
     - ``ext_trim_NAME``
   * - comparator delay at 80 V/us, worst of -40, 27 and 105 C
     - at most 1.2 ns
     - 0.838 ns
     - 0.905 ns
     - 0.778 ns
     - extracted
     - ``cmp_ext_NAME`` (comparator chapter)
   * - duty cycle
     - 47 to 53%
     - 50.43%
     - 50.63%
     - 50.36%
     - extracted
     - ``ext_osc_NAME``
   * - first full-swing edge after enable
     - at most 50 ns
     - 10.48 ns
     - 11.58 ns
     - 9.54 ns
     - extracted
     - ``ext_osc_NAME``
   * - worst cycle from the tenth on, against the final frequency
     - at most 1%
     - 0.016%
     - 0.011%
     - 0.027%
     - extracted
     - ``ext_osc_NAME``
   * - comparator offset sigma, 30 fixed-seed samples
     - at most 3 mV
     - 2.14 mV
     - not sampled
     - not sampled
     - schematic
     - ``sch_offset_typ``
   * - supply current, reference included
     - at most 1.1 mA at tt
     - 0.980 mA
     - 0.942 mA
     - 1.014 mA
     - extracted
     - ``ext_osc_NAME``
   * - model against transistors
     - at most 2%
     - not built
     - not built
     - not built
     -
     -
   * - period jitter, estimate from .noise (stretch)
     - at most 5 ps rms
     - 10.2 ps
     - 9.92 ps
     - 10.7 ps
     - extracted, estimate
     - ``ext_jitter_NAME``

The offset row is the specification's, on the schematic (``--schematic``). ``signoff run`` simulates the same bench on the extraction, because the configuration gives the comparator's layout; that run (``ext_offset_typ``) gives 1.83 mV, from -5.73 to 2.11 mV. The extraction lists the devices in another order, so its 30 samples are other draws; the two sigmas differ by 15%, near the 13% standard error of a sigma from 30 samples.

.. figure:: plots/trim.png

   Frequency against trim code at 1.2 V and 27 C at the three process corners on the extracted comparator, drawn by ``scripts/plot_trim.py`` from the runs ``ext_trim_NAME``.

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

At least two codes stay spare at the low end (ss with wcs passives) and three at the high end (ff with bcs passives), so C0 was not re-centred after extraction. The calibration controller, not built yet, saturates the code at 0 and 15.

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
     - 11.08 ns
     - 9.31 ns
     - extracted
     - ``ext_disable_NAME``
   * - start of steady oscillation from both nodes at 1 V, either latch state
     - at most 100 ns
     - 22.29 ns
     - 24.14 ns
     - 20.38 ns
     - extracted
     - ``ext_recovery_NAME``
   * - change of the charging current when the comparators are armed in turn at 50 MHz
     - at most 0.2%
     - below 0.00001%
     - 0.00001%
     - 0.00001%
     - extracted
     - ``ext_arming_NAME``
   * - duty cycle at code 8 in every one of 8 fixed-seed mismatch samples
     - 47 to 53%
     - 50.27 to 50.52% (sigma 0.081%)
     - not sampled
     - not sampled
     - extracted
     - ``ext_duty8_typ``
   * - frequency spread at code 8 over the same samples (printed only)
     - no limit
     - sigma/mean 1.43%, 47.28 to 49.22 MHz
     - not sampled
     - not sampled
     - extracted
     - ``ext_duty8_typ``

In the disable runs the eight drops fall at 0.069, 0.194 and so on to 0.944 of a period at typical, and span 0.873 to 0.874 of a period at all three corners. The duty cycle under mismatch is set by the two comparators' offsets, the two timing capacitors and the two charging legs, and it stays within 0.6% of 50%. The frequency spread of 1.43% is the spread that the production trim removes. The configuration samples 8 seeds to keep CI under 30 minutes; a run of 16 (``ext_duty_mismatch_typ``, the same first 8 seeds) gave 50.27 to 50.59% with a sigma of 0.095%, and a spread of 1.34%.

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
     - -0.035 to +0.053 ns (tt, extracted), at most ±0.5% of a 10 ns half-period
     - ``comparator`` bench, ``cmp_ext_typ_1p20V_27C``
   * - delay: latch and reset driver from 1.08 to 1.32 V at 27 C
     - within the delay term
     - +0.074 to -0.047 ns against 0.277 ns (tt), -0.7% to +0.5%
     - ``phase_latch`` bench (phase latch chapter)
   * - whole oscillator at the best code
     - ±2.8%, against 3%
     - 1.82% (tt), 2.07% (ss), 1.78% (ff), extracted
     - ``ext_trim_NAME``

The charge and threshold terms are from the schematic runs named in the block chapters. The largest deviation comes at 1.08 V and 105 C at every corner, where the frequency is 1.8 to 2.1% low, because the loop delay rises as the supply falls and the temperature rises. At 1.32 V and -40 C the frequency is 1.3 to 1.6% high.

Supply current
--------------

At 1.2 V and 27 C the oscillator draws 0.980 mA from ``vdd`` (``ext_osc_typ_1p20V_27C``, extracted), the 20 uA reference included. The two comparators take about 680 uA of it (339 uA each before the crossing, in the ``comparator`` bench on the extraction with the bias tree), the charging legs 200 uA and the reference and cascode legs 39 uA. The rest is the latch, the reset drivers and the PINV crowbar. The D/S pairs take 120 uA against the 100 uA of the plan, because their tails are whole multiples of the 20 uA diode.

Area
----

The drawn comparator is 41.36 um by 27.75 um, 1,147.7 um2 (``comparator.area_um2`` of ``signoff run signoff/comparator.toml``), so the two comparators take about 2,300 um2. The other blocks are not drawn. The cap_cmim plates alone take about 2,940 um2: 576 um2 of main plate and 228 um2 of trim units for each timing node, and 1,332 um2 for the 2 pF reference decoupling.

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

Crossings
---------

``make crossings`` runs the whole oscillator, the comparator and the block benches at nine crossings of transistor, passive, supply and temperature corners, outside CI, with the trim search at the four crossings at 1.2 V and 27 C. The comparator's delay row sweeps -40, 27 and 105 C at every crossing, so its figure is the same at the three temperatures of one process and passive pair. Every row held at every crossing.

.. include:: crossings.rst

What was not run
----------------

The real-number model, the calibration controller and the planted faults that need them do not exist yet. The offset was sampled at the typical corner only, as the specification's row asks, and the duty cycle under mismatch at the typical corner only. The bias tree, the timing capacitors, the phase latch and the top level are not drawn, so their wiring is the estimated wire loads. The extraction of the comparator is of capacitance only; wire resistance was not extracted.

Block chapters
--------------

.. include:: blocks/bias_tree.rst

.. include:: blocks/timing_cap.rst

.. include:: blocks/comparator.rst

.. include:: blocks/phase_latch.rst

.. include:: blocks/boot_osc.rst
