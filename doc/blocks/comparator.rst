Comparator
==========

The comparator fires when its timing node crosses the 0.70 V reference. It follows the Type B comparator of Analysis and Design of Continuous-Time Comparator (section 3): two NMOS preamplifier stages with rppd loads amplify the slope of the input ramp, a differential-to-single-ended (D/S) pair with a PMOS mirror load turns the result into one falling node, and a PMOS common-source inverter (PINV) with an NMOS current-source load drives two inverters to ``out``. Each stage has a gain near e, which is the optimum of section 5.1 when the next gate dominates the load. Every tail is a multiple of the bias tree's iref diode (W=4u L=2u ng=1), built from 4 um fingers of that diode, so the tail currents are set by ratio.

While ``arm`` is low, a series NMOS switch opens the PINV load and an NMOS clamp holds the PINV output low. The load device keeps its gate on ``vbn``, so arming draws no net charge from ``vbn``. The inverse of ``arm`` is made inside the cell. Before the crossing the D/S output sits at VDD and the PINV draws no current. After firing, the PINV draws its load current (about 10 uA) until the comparator is disarmed.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vin``
     - input
     - timing node, ramping from about 0 V
   * - ``vref``
     - input
     - 0.70 V threshold
   * - ``vbn``
     - input
     - gate voltage of the bias tree's iref diode
   * - ``arm``
     - input
     - high arms the comparator, low opens the PINV load and clamps the PINV output low
   * - ``out``
     - output
     - rises when ``vin`` passes ``vref`` while ``arm`` is high
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

The subcircuit line is ``.subckt comparator vin vref vbn arm out vdd vss``.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Size
     - Current at typical
   * - first preamplifier pair
     - M1, M2
     - 48u/0.25u, ng=12 (12 um2 each)
     - 135 uA in all
   * - first loads
     - R1, R2
     - rppd 2u x 14.39u, 1.9 kohm
     -
   * - first tail
     - M3
     - 28u/2u, ng=7 (7 units)
     -
   * - second preamplifier pair
     - M4, M5
     - 12u/0.4u, ng=4 (3 um fingers, for a common centroid in one row)
     - 103 uA in all
   * - second loads
     - R3, R4
     - rppd 2u x 25.9u, 3.4 kohm
     -
   * - second tail
     - M6
     - 20u/2u, ng=5 (5 units)
     -
   * - D/S pair
     - M7, M8
     - 12u/0.13u, ng=4
     - 60 uA in all
   * - D/S mirror
     - M9, M10
     - PMOS 12u/0.13u, ng=3
     -
   * - D/S tail
     - M11
     - 12u/2u, ng=3 (3 units)
     -
   * - PINV
     - M12
     - PMOS 8u/0.13u, ng=2
     - none before the crossing
   * - PINV load, switch, clamp
     - M13, M14, M15
     - 2u/2u, 1u/0.13u, 0.5u/0.13u
     - 9.3 uA after firing
   * - arm inverter
     - M16, M17
     - 0.5u and 1u, L=0.13u
     -
   * - output inverters
     - M18, M19 and M20, M21
     - N 1.5u, P 0.5u (low threshold), then N 1u, P 4u (high threshold)
     -

The schematic carried seven wire estimates of cap_cpara (C1 to C7, 2 to 5 fF on the inner nodes) until the cell was drawn; the extraction now holds the wiring. The currents are from the trip-point operating point of ``comparator_stage`` at typical (run ``size_typ`` below), made with M4 and M5 at ng=3 and the wire estimates. The PINV load is half the diode width with a 2 um finger, so its ratio is approximate. It sets no timing, only the pull-down of ``pout`` and the current after firing.

Benches
-------

``comparator`` ramps ``vin`` from 0 V at 80 V/us through 50 ohm (a PWL from 0 to 1.2 V starting at 1 ns). ``vref`` comes from 0.70 V through 5 kohm with 2 pF of cap_cmim, ``vbn`` from a W=4u L=2u diode fed by 20 uA in parallel with 10 Mohm and 0.2 pF, and ``arm`` from an sg13g2_buf_1. ``out`` is loaded by one input of an sg13g2_nand2_1 and 5 fF of cap_cpara. The comparator has its own supply source for ``idd_ua``, the mean current from 5 ns to 8.5 ns, before the crossing at 9.77 ns. ``delay_ns`` runs from ``vin`` crossing the actual ``vref`` node to ``out`` crossing vdd/2. The bench also splits the delay at the zero crossing of the second preamplifier output, at the D/S output passing the mirror gate's voltage of that instant, and at ``pout`` crossing vdd/2. ``cin_ff`` is the charge drawn through the 50 ohm from 0.1 V to 0.69 V over that swing.

``offset`` sweeps ``vin`` with the same bias, first over 0.60 to 0.80 V in 0.5 mV steps and then over 2 mV around the trip in 1 uV steps. ``vos_mv`` is the input at which ``out`` crosses vdd/2, minus ``vref``.

``comparator_stage`` finds the trip point of ``pout`` and prints g_m, R and C of each stage, the D/S and PINV figures and the headroom margins there. R is the rppd drop over the drain current in parallel with the pair's output conductance. C follows from R and the -3 dB frequency of each stage's own gain in an .ac run. The D/S load is read at 1 GHz with ``arm`` low, so that the clamp holds ``pout`` and M12 adds no Miller charge, and with the mirror and pair currents taken from their own gate voltages. Drive probes (1 um devices at full gate drive) give the on-currents and gate capacitances that the inverter estimate uses.

The ``jitter`` bench biases the comparator at the same trip point and runs .noise from 1 MHz to 100 GHz at the second preamplifier output. ``cmp_noise_mv`` is the integrated output noise divided by the low-frequency gain of the chain. The bench source resistors are noiseless. Noise of the D/S pair and later stages is not included. Noise below 1 MHz is left out, because period jitter weights noise at frequency f by 2 sin(pi f T), which is under 0.13 at 1 MHz for the 20 ns period.

Delay
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Budget typical
     - Simulated typical, 27 C
     - Budget ss, 1.08 V, 105 C
     - Simulated ss, 1.08 V, 105 C
   * - preamplifier chain, equation 21
     - 0.47 ns
     - 0.271 ns (zero crossing, first term only)
     - 0.60 ns
     - 0.300 ns
   * - D/S slewing, second term of equation 20
     - 0.15 ns
     - 0.324 ns (includes the second term of equation 21)
     - 0.20 ns
     - 0.363 ns
   * - chain and D/S together
     - 0.62 ns
     - 0.595 ns
     - 0.80 ns
     - 0.663 ns
   * - PINV, last terms of equation 20
     - 0.08 ns
     - 0.141 ns
     - 0.10 ns
     - 0.164 ns
   * - two inverters
     - 0.06 ns
     - 0.075 ns
     - 0.10 ns
     - 0.107 ns
   * - comparator on the schematic
     - 0.76 ns
     - 0.812 ns
     - 1.00 ns
     - 0.934 ns
   * - comparator extracted
     - 0.85 ns
     - 0.785 ns (``cmp_ext_typ_1p20V_27C``)
     - 1.10 ns
     - 0.905 ns (``cmp_ext_slow_1p08V_m40C`` at 105 C)

The end of the chain in the budget (the second preamplifier output reaching I_SS2/2g_m2) is not a node voltage, so the simulated split puts the second term of equation 21 into the D/S figure. The sum of the two is the fair comparison. The PINV and the inverters miss their lines by 0.06 and 0.015 ns, and the typical total misses 0.76 ns by 0.05 ns, while the ss, 1.08 V, 105 C total meets its 1.00 ns target. The specification's limit is 1.2 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 105 C
     - Run
   * - typ_1p20V_27C
     - 0.728 ns
     - 0.757 ns
     - 0.806 ns
     - ``--corner typ_1p20V_27C --out build/runs/main/cmp_typ_1p20V_27C``
   * - slow_1p08V_m40C
     - 0.803 ns
     - 0.828 ns
     - 0.874 ns
     - ``--corner slow_1p08V_m40C --out build/runs/main/cmp_slow``
   * - fast_1p32V_105C
     - 0.669 ns
     - 0.700 ns
     - 0.746 ns
     - ``--corner fast_1p32V_105C --out build/runs/main/cmp_fast_1p32V_105C``
   * - fast_1p32V_105C at 1.08 V
     - 0.756 ns
     - 0.788 ns
     - 0.837 ns
     - ``--corner fast_1p32V_105C --at vdd=1.08 --out build/runs/w2/final_cmp_ff108``, with ``vbn`` from a plain diode

Every run is ``signoff sim signoff/boot_osc.toml comparator ... --at temp=-40,27,105`` with the options in the last column. The first three rows take ``vbn`` from the ``bias_tree`` cell, as the bench now does. The split by part in the table above and the last row come from earlier runs with ``vbn`` from a plain W=4u L=2u diode, which gave 0.812 ns at typical and 0.934 ns at ss, 1.08 V, 105 C. The slope at the crossing is 79.99 V/us in every run. At typical the delay moves by -0.029 ns at -40 C and +0.049 ns at 105 C from its 27 C value.

Headroom
--------

.. list-table::
   :header-rows: 1

   * - Node
     - Budget
     - ss, 1.08 V, -40 C
     - ss, 1.08 V, 105 C
   * - first tail: 0.70 V minus Vgs of the pair, above the tail's Vdsat
     - at least 50 mV
     - 65 mV
     - 55 mV
   * - D/S pair: Vth minus gate-to-drain voltage
     - at least 50 mV
     - 149 mV
     - 195 mV
   * - ``pout`` high, below VDD
     - full swing
     - 3.8 mV
     - 5.3 mV
   * - ``out`` low before and high after the crossing
     - full swing
     - within 0.001 mV of the rails
     - within 0.001 mV of the rails

The margins are ``tail_margin_mv`` and ``ds_vgd_margin_mv`` of ``signoff sim signoff/boot_osc.toml comparator_stage --corner slow_1p08V_m40C --at temp=-40,105 -j 2 --out build/runs/w2/stage_ss`` at the trip point, where the tail is measured with its PSP saturation voltage. The swings are ``pout_high_drop_mv``, ``out_low_mv`` and ``out_high_drop_mv`` of the run ``final_cmp_slow_1p08V_m40C``. At every other corner of the delay table, ``pout`` ends within 5.2 mV of VDD and ``out`` within 0.03 mV of both rails.

Current, offset, noise and input capacitance
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Simulated
     - Run
   * - comparator supply current before the crossing, typical, 27 C
     - preamplifiers 200 to 300 uA, D/S 50 uA
     - 340 uA in all with ``vbn`` from the bias tree; 297 uA (135 + 103 preamplifiers, 60 D/S) with a plain diode
     - ``cmp_typ_1p20V_27C``, and ``size_typ`` for the split
   * - offset sigma, 30 fixed-seed samples, typical
     - at most 3 mV
     - 2.14 mV, from -6.19 to 2.99 mV
     - ``signoff sim signoff/boot_osc.toml offset --corner typ_1p20V_27C --schematic -j 2 --out build/runs/main/sch_offset_typ``
   * - input-referred noise, typical
     - near 0.18 mV rms
     - 0.183 mV rms (7.2 nV/rtHz at 1 MHz, chain gain 6.6) with ``vbn`` from the bias tree
     - ``signoff sim signoff/boot_osc.toml jitter --corner typ_1p20V_27C -j 1 --out build/runs/main/jitter_typ``
   * - input-referred noise, ss, 1.08 V, 105 C
     - near 0.18 mV rms
     - 0.265 mV rms (chain gain 4.4) with ``vbn`` from a plain diode
     - ``... comparator_noise --corner slow_1p08V_m40C --at temp=105 -j 2 --out build/runs/w2/noise_ss105``, a bench since merged into ``jitter``
   * - input capacitance on ``vin``, 0.1 to 0.69 V
     - about 150 fF assumed in the trim plan
     - 52.2 to 54.9 fF over all corners of the delay table
     - ``cin_ff`` of the delay runs

The offset row draws its 30 samples by itself, so the offset run needs no ``--samples``. The mean offset is systematic. The PINV trips just ahead of D/S balance and the first inverter has a low threshold, so the output flips before the inputs are equal. Offset at other temperatures was not run. The two D/S pairs of the oscillator take 120 uA against the 100 uA of the current budget, because 3 units of 20 uA are the nearest whole ratio above 50 uA. The preamplifiers of both comparators take 478 uA, inside their 400 to 600 uA line.

With the bias tree's ``vbn`` the noise meets its 0.18 mV line at typical within 0.003 mV, and with a plain diode it missed it by 0.09 mV at ss, 1.08 V, 105 C. To shorten the chain, the first-stage load was lowered from 95 fF to 80 fF and the first stage was raised from 120 uA to 140 uA, which moved the typical noise from 0.186 mV to 0.203 mV.

The input capacitance is about a third of the 150 fF in the trim plan. M1 is off for most of the ramp, and near the crossing it runs in weak inversion, where its gate holds little channel charge. The timing capacitor must count 53 fF, not 150 fF.

Bias from the bias tree
-----------------------

The bias tree gives ``vbn`` from a self-cascoded diode, a 40u/4u device over the W=4u L=2u diode, so ``vbn`` is about 18 mV above the gate of a plain diode at the same current (0.479 V against 0.461 V at typical). A tail whose drain sits near the diode's own drain (0.18 V) copies it closely, and the tails here sit a little higher, so the comparator draws 340 uA at typical instead of 297 uA. The ``offset`` and ``jitter`` benches take ``vbn`` from the ``bias_tree`` cell, and the ``comparator`` bench from a copy of the tree's NMOS side (section Layout). The stage bench ``comparator_stage`` and the sizing script still use a plain diode. In hand runs with the stack (``build/runs/w2/stackcheck/stage_ss105.sp``) the first tail carries 153 uA at ss, 1.08 V, 105 C, and its margin falls to 34 mV, below the 50 mV budget. That budget line is not met.

Sizing script
-------------

``scripts/size_comparator.py`` runs ``comparator_stage`` through signoff sim, reads the figures of its run log and evaluates equations 15 to 32 of the paper. You run it with::

   python3 scripts/size_comparator.py --corner typ_1p20V_27C --out build/runs/w2/size_typ
   python3 scripts/size_comparator.py --corner slow_1p08V_m40C --at temp=105 --out build/runs/w2/size_ss105

``--log FILE`` reads an existing run log of ``comparator_stage`` and runs nothing. The D/S follows equation 18, whose first term is the final rise of equation 21. The PINV is taken through equation 15, because its PMOS drive (1.7 mA at full gate drive) never saturates against its 9 uA load before ``pout`` crosses. Equation 18 taken literally, with the load as I_SS3, gives 0.90 ns at typical. The inverters use equations 15 and 18 as well, with g_m taken as 2 I_on / VDD.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Typical, 27 C
     - ss, 1.08 V, 105 C
   * - preamplifier stages
     - 21, first term
     - 0.272 ns
     - 0.287 ns
   * - final output rise
     - 21, second term
     - 0.121 ns
     - 0.163 ns
   * - D/S slewing
     - 20, second term
     - 0.222 ns
     - 0.241 ns
   * - PINV
     - 15
     - 0.203 ns
     - 0.206 ns
   * - two inverters
     - 15 and 18
     - 0.044 ns
     - 0.059 ns
   * - comparator
     - 20
     - 0.862 ns
     - 0.956 ns
   * - comparator, chain times 1.33
     - 20 with the paper's correction
     - 0.991 ns
     - 1.105 ns

At typical the stage gains are 2.55 and 2.20, the first stage's unity frequency is 18.9 Grad/s and I_SS2/g_m2 is 108 mV. Equation 30 then gives n_opt = 1.55, and equation 28 gives 0.379 ns for one stage and 0.372 ns for two. The paper's 30 to 35% correction of its own analysis is not needed here, since g_m, R and C come from simulation: the equations are within 6% of ngspice at typical (0.862 against 0.812 ns) and 2% at ss, 1.08 V, 105 C (0.956 against 0.934 ns).

Stage study
-----------

``scripts/stage_study.py`` builds n identical stages (n = 1 to 4) from 240 uA in all, the preamplifier current of the cell. Each stage takes 12/n units of the diode, a pair of 96/n um at L=0.25u and n times 0.95 kohm, so the gain per stage stays at 2.3 at typical, as in the paper's division of one stage into n (section 5.1). Every chain drives the D/S pair, PINV and inverters copied from the cell's netlist. The script writes its decks to ``build/runs/stage_study/``, runs them with ngspice, and writes ``doc/plots/stage_study.png`` (generated by the script, do not edit). You run it with::

   python3 scripts/stage_study.py --stage-log build/runs/w2/size_typ/spec/comparator_stage/typ_1p20V_27C/run.log --out build/runs/stage_study/typ
   python3 scripts/stage_study.py --corner slow_1p08V_m40C --temp 105 --stage-log build/runs/w2/size_ss105/spec/comparator_stage/slow_1p08V_m40C_temp_105.0/run.log --out build/runs/stage_study/slow_105 --plot build/runs/w2/stage_study_ss105.png

Without ``--stage-log`` it runs ``comparator_stage`` itself for the back end of equation 20.

.. list-table::
   :header-rows: 1

   * - n
     - Unity frequency of the first stage
     - Equation 20, measured stages
     - ngspice, typical
     - ngspice, ss, 1.08 V, 105 C
   * - 1
     - 36.1 Grad/s
     - 0.818 ns
     - 0.713 ns
     - 0.818 ns
   * - 2
     - 8.9 Grad/s
     - 0.952 ns
     - 0.906 ns
     - 1.027 ns
   * - 3
     - 8.7 Grad/s
     - 1.197 ns
     - 1.110 ns
     - 1.253 ns
   * - 4
     - 8.3 Grad/s
     - 1.526 ns
     - 1.339 ns
     - 1.509 ns

.. image:: ../plots/stage_study.png

The table and the plot were made before the cell was drawn, with the back end copied from the schematic that still had its wire estimates; they were not run again. With identical stages the optimum is one stage at both corners, and equation 30 agrees (n_opt = 0.77 with the unity frequency of a stage that drives its own copy). A stage that drives an equal stage reaches only 8.9 Grad/s, because the wide next pair dominates its load. The cell keeps two stages but tapers the second (12u/0.4u against 48u/0.25u), which lifts the first stage to 18.9 Grad/s and gives 0.812 ns, 0.10 ns behind a single stage of 240 uA. The taper was chosen over one stage for offset and noise. With one stage of gain 2.3, the D/S pair's 5 mV of offset would add 2.1 mV rather than 0.9 mV, for an estimated sigma of 2.45 mV (calculated from the kit's mismatch coefficients, not simulated). In the hand run ``build/runs/w2/noise_n1/noise_n1.sp`` the single stage alone gives 0.220 mV of noise, against 0.203 mV for the two stages of the cell.

Not run
-------

Offset was sampled at typical only, on the schematic, and noise at typical and at ss, 1.08 V, 105 C before the cell was drawn. The split of the delay by part in the budget table above, the headroom table and the sizing script are from the schematic. Wire resistance, offset and noise of the extracted cell, and antenna rules were not run. The comparator runs with the bias tree, the timing capacitors and the phase latch in every whole-oscillator bench (boot oscillator chapter).

Layout
------

The comparator is drawn by ``layout/comparator.tcl``, a Magic script for this cell alone that paints every finger, tie and wire in one flat cell. ``make layout`` runs it in batch and then ``layout/extblock.py``, which adds the EXTBlock layer (111/0) that Magic leaves out over rppd resistors. The result is ``build/gds/comparator.gds``, 41.36 um wide and 27.75 um high as ``layout/plot_layout.py`` prints it, and 1147.7 um\ :sup:`2` in ``comparator.area_um2`` of the CI run's ``signoff run signoff/comparator.toml``.

.. image:: ../plots/comparator_layout.png

The plot is generated by ``layout/plot_layout.py`` from the GDS. You redraw it with ``python3 layout/plot_layout.py`` after ``make layout``.

The NMOS devices sit in two tiers along the bottom. The tails M3, M6 and M11 form the lower tier, and the first pair, the second pair and the D/S pair stand above their own tails, so each tail node is a short Metal3 jog. M13 sits beside the D/S pair. The rppd loads run along x above the first pair, with their load ends aligned on the right, next to a channel of four Metal3 wires that go down to the second pair and the D/S pair. On the right, a first n-well holds the D/S mirror and M12, a p-substrate row holds M14, M15, M16, M18 and M20, and a second n-well holds M17, M19 and M21, each above its NMOS partner.

.. list-table::
   :header-rows: 1

   * - Part
     - Arrangement
   * - M1, M2
     - 24 fingers of 4u/0.25u in pairs that share a drain, ABBA ABBA ABBA, one dummy finger at each end
   * - M4, M5
     - 8 fingers of 3u/0.4u, ABBA, one dummy finger at each end
   * - R1 to R4
     - side by side as dummy, R3, R1, R2, R4, dummy, so both pairs share one centre
   * - M7, M8
     - 8 fingers of 3u/0.13u, ABBA
   * - M9, M10
     - 6 fingers of 4u/0.13u, ABBAAB, in one row
   * - M3, M6, M11, M13
     - 7, 5 and 3 fingers of 4u/2u, and one of 2u/2u

Every dummy has its own diffusion, 0.21 um from its row, with gate, source and drain on ``vss``, so LVS drops it. A dummy that shared the row's end diffusion would keep a terminal on the tail node. The dummy resistors have both ends on ``vss``.

M4 and M5 have four 3 um fingers each (w=12u ng=4) rather than three 4 um fingers, because three fingers a side have no common centroid in one row. The schematic carries the same sizes, with its reason beside the devices, and it no longer has the wire estimates C1 to C7, because the extracted netlist now holds the wiring.

Every NMOS column and the logic row are ringed by p+ ties on ``vss``, and the load array by a ring joined to them. Each n-well is ringed by n+ ties on ``vdd``. Metal1 is used inside rows and ties only, Metal2 carries the buses along each row and the ``vdd`` rail, and Metal3 carries the jogs between rows and the tracks of the logic. The only wide line is the 0.6 um ``vdd`` rail. The kit's DRC deck runs LU.b and the wide-metal rules (M1.e, M1.f, M2.e) with the rest, and reports nothing. Every port and the probed nodes ``o1n``, ``o1p``, ``o2n``, ``o2p``, ``dsm``, ``dso`` and ``pout`` are labelled on metal in the cell, so they keep their names after extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 105 C
     - Run
   * - typ_1p20V_27C, extracted
     - 0.750 ns
     - 0.785 ns
     - 0.838 ns
     - ``cmp_ext_typ_1p20V_27C``
   * - slow_1p08V_m40C, extracted
     - 0.820 ns
     - 0.852 ns
     - 0.905 ns
     - ``cmp_ext_slow_1p08V_m40C``
   * - fast_1p32V_105C, extracted
     - 0.692 ns
     - 0.728 ns
     - 0.778 ns
     - ``cmp_ext_fast_1p32V_105C``
   * - typ_1p20V_27C, schematic
     - 0.675 ns
     - 0.705 ns
     - 0.752 ns
     - ``cmp_sch_typ_1p20V_27C``
   * - slow_1p08V_m40C, schematic
     - 0.735 ns
     - 0.761 ns
     - 0.808 ns
     - ``cmp_sch_slow_1p08V_m40C``
   * - fast_1p32V_105C, schematic
     - 0.627 ns
     - 0.658 ns
     - 0.702 ns
     - ``cmp_sch_fast_1p32V_105C``

The rows are ``delay_ns`` of ``signoff sim signoff/comparator.toml comparator --corner NAME --at temp=-40,27,105 -j 2 --out build/runs/main/RUN``, with ``--schematic`` for the schematic rows, which have no wire estimates. The extracted rows simulate Magic's extraction (capacitance only, 140.7 fF of wiring in ``comparator.wiring_fF`` of the same CI run) with its identical parallel fingers merged by ``bootosc/reduce_netlist.py``, and ``vbn`` from a copy of the bias tree's NMOS side (below). The unmerged extraction gave the same delays to 1 ps in an earlier run of the configuration, which also found no DRC error, matched 25 devices and 7 ports in LVS, and caught the planted fault; the CI run repeats those checks. Extraction adds 0.065 to 0.097 ns (10 to 12%), and the worst figure, 0.905 ns at ss, 1.08 V, 105 C, is within the 1.10 ns budget and the specification's 1.2 ns. The input capacitance ``cin_ff`` rises from 52 to 55 fF on the schematic to 64.4 to 65.2 fF after extraction, and the timing capacitor must count it.

The delay bench takes ``vbn`` from ``benches/bias_replica.spice``, a copy of the bias tree's iref diode with every other gate on ``iref`` and the vbn resistor, made of the kit's devices, so that the comparator's own configuration holds the drawn cell alone and judges the row on its extraction. A test holds each copied device to the size of its namesake in the bias tree. The bench first took ``vbn`` from the bias tree's schematic, which signoff counted as a block without layout and judged the row met on the schematic only. With the copy the nine delays moved by at most 0.01 ps (run ``cmp_replica`` against ``cmp_temp_sweep``, which used the tree). The ``offset``, ``arming`` and ``jitter`` benches of the whole oscillator's configuration keep the bias tree.

``bootosc/layout_rules.py`` measures the same two rules on the GDS by its own geometry, and the ``layout_rules`` bench of the comparator's configuration holds its figures to the rows ``tie_distance`` and ``wide_space_margin`` (run ``cmp_layout_rules``). The farthest point of N+ outside a well lies 2.552 um from a contacted substrate tie, against 20 um (LU.b). The least space beside a wide line is 3.930 um on Metal2 beside the ``vdd`` rail, 3.690 um more than the 0.24 um of M2.e; Metal1 and Metal3 have no line wide enough for the rules, and Metal4, Metal5 and TopMetal2 are not used. The script also reads the ports of the comparator's subcircuit in the simulated netlist and fails unless each is labelled in the top cell (7 of 7). ``make layout-rules`` runs the same script outside signoff.

The wiring of the two first-stage outputs is not equal: Magic extracts 16.6 fF on ``o1n`` and 12.2 fF on ``o1p``, because ``o1n`` runs further to the second pair. An estimate from the first stage's slope gives about 0.3 mV of dynamic offset from the imbalance, a share of the 3 mV offset limit. It was not simulated on its own. The offset bench on the extraction (``ext_offset_typ``, datasheet results) gives a sigma of 1.83 mV against 2.14 mV on the schematic, a difference within the sampling error of 30 samples, and the specification's offset row stays on the schematic.

The planted fault ``tests/faults/pinv_switch_via_missing.patch`` leaves out the Via2 between M14 and the wire down to M13, and LVS reports ``pld`` open. The circuit fault of the boot oscillator's configuration, ``tests/faults/pinv_load_gate_switched.patch``, switches the PINV load's gate onto ``vbn`` through two added devices, M22 and M23, in the schematic and in this script alike, so that its extraction matches; the arming row catches it (8.40% at typical, against 0.2%, in ``signoff sim signoff/boot_osc.toml arming --corner typ_1p20V_27C -j 1`` on a patched copy, a hand run that was not kept; the CI run's fault check catches it too). Wire resistance and antenna rules were not run.
