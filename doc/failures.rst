Design failures
===============

Each note gives what failed, its cause and the fix. Runs named as ``build/runs/...`` were hand or ``signoff sim`` runs during design and are not committed, so the command or the bench that now shows the fixed case is named where there is one.

Bias tree
---------

**Wide single PMOS fingers.** Fingers of 25 to 400 um carrying 100 uA gave a Vsg that rose with width at ss, -40 C. The kit's models depend on finger width, so the mirror now uses 5 um fingers and no device has a finger wider than 10 um.

**Plain NMOS leg.** A plain copy of the 4u/2u iref diode carried 8.7% more current at 0.9 V of drain than at 0.5 V, and the leg's drain follows VDD. The diode became a self-cascode (MIREF under MIREF_C) and the leg a copy of it with its own cascode MLEG_CC on ``vcasn``.

**vcasn stack too low.** With a 16 um bottom diode in the ``vcasn`` stack, the leg cascode left saturation at ss, 105 C and the leg current fell 4.6% over temperature. A 3u/2u bottom diode keeps ``leg_top`` near 0.45 V, and the leg then moves 0.13% over temperature (``bias_tree`` bench).

**vcas pulled by the timing node.** The node swing coupled into ``vcas`` through the cascode gate-drain capacitance, and the ramp to 0.70 V spread 2.65% over supply and temperature. MCAS_DECAP, about 9 pF of PMOS gate from ``vcas`` to ``vdd``, brought the spread of the ramp time to ±0.33% at typical (``bias_tree`` bench, ``ramp_a_ns``).

**Mirror headroom at 105 C.** The saturation budget of 0.12 V for each of mirror and cascode cannot be met at ss, 1.08 V, 105 C, because the model's Vdsat at 100 uA stays near 0.15 V even at W/L 800. The cascode leaves saturation only above about 0.75 V, after the 0.70 V crossing. This budget line stays unmet in the datasheet.

**Release step of the fast start.** When the fast start lets go, the charging current steps by -0.80, -0.82 and -1.15% (``bias_restart``, ``release_step_pct``, run ``ext5_restart``) against the 0.1% that the plan allowed. The step comes from the switches that open, and it settles with the filter and ``vcas``. ``bias_ready`` therefore waits about 115 ns after it, and the step stays listed as a budget that is not met.

**bias_ready before the bias had settled.** ``bias_ready`` came from a latch of two nor2_1 that a replica comparator set at 90% of the charging current. At power-on nothing held the comparator's node low while ``iref`` carried nothing, so the latch powered up set: ``bias_ready`` rose 9 to 19 ns into a 20 ns supply ramp with the current near 5 to 9% of final, the fast start never ran, and the tree settled unaided for about 0.9 us. After ``pd`` fell the replica compared against the rising ``iref`` and tripped on the overshoot of the fast start, at 102 to 115% of the final current. With ``en`` raised 0.5 us after power-up the periods from the tenth cycle were 2.2 to 3.8% long, 7.7 to 9.2% with ``en`` tied high, and up to 1.46% short with ``en`` raised 0.3 us after ``pd`` fell (runs ``base`` and ``base_po`` of the restart benches). The bias tree chapter gave a power-up of 0.38 to 0.76 us from hand runs that were not kept, which a run of the block from 0 V did not reproduce. Every whole-oscillator bench started from an operating point with the bias settled, so no row saw it.

The repair went through these steps, each a hand run of the block bench on copies of the netlist in a working folder that was not kept:

- A reset of the latch at power-up and a fixed hold after the trip showed why the trip came late: the helpers' gates reached ``iref`` through a 1u switch and lagged it by up to 38 mV, and the half-length helpers sank 3 to 7% off their ratio, so the fast start overshot and then sat 2 to 2.6% low. An 8u switch and trimmed widths removed both.
- A ready state that held itself through its timer left the operating point unsolved in the block bench at typical and in the ``wake`` deck at ss, -40 C, even with every logic node given by ``.nodeset``. With ``fast`` forced low the same decks solved at once, so the solver was meeting the helpers switching with the comparator in the loop. The fast start is now gated by the ``restart`` one-shot, which is low in DC, and ``bias_ready`` is a level that follows the timers.
- Switching the replicas off at ``bias_ready`` kicked ``iref`` by 16 mV and ``pref`` by 5 mV, so the window comparator stays on (19 uA).
- Releasing the helper leg and diode on ``pref`` one after the other dipped the current by 2% in some mismatch draws. Each helper is now a branch of its own, joined through one switch.
- With 16u joins of 0.13u the open joins leaked 0.4% of the current at ff, 105 C, and with the 8u switch to ``iref`` another 0.1%. The joins are now 0.25u long and MFS_IREF_CLAMP holds ``iref_fast`` off ``vss``, which leaves 0.09%.
- After 2 ns of power-down at ss, -40 C the window said ok while ``iref`` was still recovering, and the current was 1.2% off at ``bias_ready``. The ``warm`` timer keeps the hold from starting earlier than about 200 ns after ``bias_off`` falls.
- With 3 kohm in the filter the current lagged a 2 us supply ramp and was 1.0 to 1.2% short ten cycles after it. RFILT is now 1.5 kohm.

``bias_ready`` now rises 481 to 495 ns after ``bias_off`` falls and 488 to 500 ns after a power-up starts, with the current within 0.48% of final from then on (run ``ext5_restart``), and the restart rows hold at the three corners (run ``ext5_run``).

Timing capacitor
----------------

**Output capacitance of the bias tree.** The cascoded outputs add about 124 fF to each timing node, which the plan's list of capacitance outside cap_cmim did not contain. C0 was reduced for it, and the ``timing_cap`` bench carries a 124 fF stand-in.

**Release kick of the reset switch.** The ramp starts 2.9 to 4.5 mV above the end-of-reset voltage, so V0 reaches 5.3 to 7.2 mV against the 5 mV budget, because the half-size dummy takes back more charge than the switch leaves. A third-size dummy cancelled the kick at typical but moved V0 ten times more over supply. The half-size dummy stays, since drift counts and a fixed offset is trimmed, and the budget line is listed as unmet.

Comparator
----------

**Tail fingers wider than the diode's.** A tail drawn as one 24 um finger on the gate of the 4u/2u diode carried 153 uA instead of 120 uA. Every tail is now built from 4 um fingers like the diode, and the D/S tail takes 3 units (60 uA) because 2.5 units cannot be drawn that way.

**First-stage load too large.** A 16u/0.4u second pair loaded the first stage with 95 fF and cut its unity frequency to 14 Grad/s. The second pair is now 12u/0.4u and the first stage takes 140 uA, which gives 18.9 Grad/s.

**PINV slower than its budget.** With a full 20 uA PINV load the comparator took 0.96 ns at ss, 1.08 V, 105 C. The load is now about 10 uA, so the PINV PMOS overcomes it sooner. This gives -1.85 mV of systematic offset, which the trim absorbs.

**Equation 20 for the PINV.** The last terms of equation 20 of Analysis and Design of Continuous-Time Comparator treat the PINV as an integrator limited at I_SS3. With the 9 uA load they give 0.90 ns against 0.14 ns simulated, since the PINV PMOS is never current-limited before its output crosses. The sizing script uses the slewing form of equation 15 for it.

**Tails sized against a plain diode.** The comparator benches first made ``vbn`` from a plain 4u/2u diode, while the bias tree gives it from the self-cascoded diode, about 18 mV higher. Every comparator bench now takes ``vbn`` from the ``bias_tree`` cell itself.

**Dummy on the tail node.** In a first trial cell, a dummy finger that shared the first pair's end diffusion, with its gate on ``vss`` and both terminals on ``t1``, stayed in the LVS netlist as an extra device, because only dummies with every terminal on one net are dropped. Every dummy now has its own diffusion, 0.21 um from its row, with gate, source and drain on ``vss``.

**Second pair not common-centroid.** M4 and M5 had three fingers each, and three fingers a side have no common centroid in one row. They now have four 3 um fingers each (w=12u ng=4), drawn ABBA with a dummy at each end.

**Resistors without EXTBlock.** Magic writes rppd without the EXTBlock layer (111/0), so LVS found no resistor in the first GDS. ``layout/extblock.py`` adds EXTBlock 0.18 um around the resistor poly after Magic, and ``make layout`` runs it.

**First DRC of the logic row.** The first drawing of the logic row failed M2.b, M1.d and M2.d. A 0.20 um Metal2 riser between a Via2 pad and a gate contact pad left a notch, the drain pads of the 0.5 um devices were under the Metal1 area, and stacked Via1 and Via2 left Metal2 islands under the Metal2 area. The risers are now 0.26 um wide, the drain pads 0.29 by 0.33 um, and every stack sits on a Metal2 pad of at least the minimum area.

**Fingers merged into one multi-finger device.** Magic lists each finger of the drawn comparator as a device, 82 in all with the dummies, and the whole-oscillator benches ran about 1.6 times slower than with the merged netlist below. A first reduction merged the parallel fingers of each device into one with ng=N. The kit's model then treats them as one device with shared diffusion and recomputes its junctions, and the first pair's gate capacitance came to 38 fF against 56 fF for the separate fingers. These three figures are from hand runs while drawing, which were not kept. ``bootosc/reduce_netlist.py`` now merges only identical fingers, with m=N, which the model multiplies exactly (mismatch too, since its sigma scales with m·W·L), and drops the dummies whose terminals are all on one net. The extraction falls from 82 to 36 devices (``make layout`` prints 40 fingers merged into 32 MOS devices and 6 dummies dropped, beside the 4 load resistors) and the delay at typical, 105 C stays 0.838 ns (``cmp_ext_typ_1p20V_27C``, comparator chapter).

**Extraction that needs its own output.** With ``extracted`` set to the merged netlist, ``signoff extract`` refused to run on a clean build, because the file that it names did not exist yet. ``make layout`` now runs ``signoff extract`` with ``-D extracted=`` (Magic's own netlist) and then writes the merged one from it.

**Planted fault on the schematic alone.** The planted arming fault patched only the comparator's schematic. Once the boot oscillator simulated the drawn comparator, signoff refused the patched schematic, because the extraction no longer matched it, and the fault check failed in CI with no run. The patch now draws the same slip in the layout script as well, M22 and M23 right of the cell with their wires on Metal4, and builds the extraction. A first drawing put the load gate's via stack 0.4 um from the ``vbn`` stack, with their Metal4 pads 0.11 um apart, below the kit's Metal4 space, and Magic's extraction joined the two nets; the stack now stands 1 um from it.

Phase latch and top level
-------------------------

**Clock tree buffer with swapped pins.** The kit cells take their output first (``X A VDD VSS``). A bench buf_8 written input first fought the latch and held ``clk`` at 1.05 V.

**Release delay.** The first latch, with nand2_1 in the cross-coupled pair and nand3_1 copies ahead of the drivers, took 0.362 ns from comparator to reset. nand2_2 gates and an and2_1 for ``en`` give 0.277 ns, still above the 0.1 ns budget, because five stages of kit cells at these loads take more.

**Transient run twice.** ``.meas`` lines beside a ``.control`` block that calls ``run`` made batch ngspice run the 850 ns transient twice. The quick-look measures are ``meas`` commands inside the control block.

**Timeout gate in the release path.** A first power-down latch fed the timeout into the latch through a21oi gates in place of the nand2_1 input gates. Every release and ``clk`` delay then grew by about 12.5 ps at typical, because of the a21oi's internal PMOS node. The timeout now breaks the hold of phase A through the q to qb feedback (a nand2_2 and an inv_2), which lies on neither release path, and the release delays stay within 4 ps of the latch without power-down at the three corners (``phase_latch`` bench).

**Control vectors after a new transient.** The first ``pd_disable`` deck computed each drop time from vectors of the first run, but every ``tran`` makes a new current plot, and ngspice stopped with "no such variable". The deck now returns to the first plot with ``setplot`` before each step.

Whole oscillator
----------------

**Operating point at ss, 1.08 V, -40 C.** With the latch's ``.ic``, every step of the operating-point search failed and the ``osc`` run stopped with 'timestep too small'. Without the ``.ic`` the operating point converged, but with ``clk`` at 0.53 V, a latch balanced in the loop through its own comparator. A 1 Gohm shunt on every node (``rshunt=1e9`` in the configuration's options) lets the ``.ic`` solve. It leaks at most 1.3 nA from any node, 0.0013% of the charging current.

**Trim codes centred on the plan's comparator load.** The timing capacitor was centred with 150 fF for the comparator input, but the comparator loads the node with 53 fF, and the top level adds 20 fF of wire. The typical best code came out at 11 instead of 7 or 8 (``trim`` at typ_1p20V_27C), which would leave the fast corner out of range.

**Crossings table lost at the end of its run.** The first ``make crossings`` ran every crossing and then stopped while writing the table, because signoff sim prints a swept figure as a range (``1.0137e-08..1.0137e-08``) and cuts long figure lines with "and N more", which the parser refused. The parser now reads both forms, and each crossing's log and exit code are kept, so ``scripts/crossings.py --from-logs`` writes the table again without running the crossings. The table in the datasheet was written that way from the logs of that run, with each exit code taken from the line that the run printed for it.

**Operating points with the new bias tree.** With the power-down and fast-start devices, the ``recovery`` deck's operating point at ss, 1.08 V, -40 C (``en`` high, both nodes held at 1 V by ``.ic``) failed every gmin and source step and fell back to a transient operating point that ran for more than 20 minutes. Exact node guesses for the bias tree helped only when they matched the operating point to a few mV. The ``recovery`` deck now raises the DC iteration limit (``itl1=500``, ``srcsteps=50``) and sets the ready latch with ``.nodeset``, and the operating point converges in gmin stepping at all three corners (run ``ext3_rd``). The same lines in every whole-oscillator deck, through ``benches/stimulus.spice``, broke the operating points of the ``trim`` command at every corner and of ``osc``, ``osc_held``, ``disable`` and the ``model`` command at ff, 1.32 V, 105 C in a CI run, so they stand in the ``recovery`` deck alone, and ``wake`` keeps only the ``.nodeset``.

**Wake-up deck without a DC solution.** The first ``wake`` deck took the final frequency from a second run with ``pd`` low and ``en`` high from the start, whose operating point is an oscillator with no DC solution, and ngspice stopped on ``iref``. The settled run now raises ``en`` at 5 ns, as ``osc`` does.

**Lost reference at the fast corner.** The ``pd_disable`` run with the reference current lost was meant to start with ``clk`` resting high, but at ff, 1.32 V, 105 C the unbiased comparator's output leaks high and ends phase A within 0.2 ns, so ``clk`` is low when ``pd`` rises. The post script first failed on this. It now gives a stop time of zero there and prints whether ``clk`` was high, and the forced timeout is shown at that corner by the latch's own bench.

Model
-----

**Other node started near its peak.** The model's node bench first held the other node at 0.73 V before its reset, so that it would be reset from near its peak. The model then ran fast by 0.470% (tt), 0.548% (ss) and 0.433% (ff) against the whole oscillator, inside the 2% row but with a clear bias. Saving inner nodes of both runs at typical showed that the cascode gate ``vcas``, which couples to both timing nodes, sat at a level that the running oscillator never reaches (ramp slope 76.31 V/us in the bench against 76.00 V/us in the oscillator, 0.36%), and that ``vref`` at the crossing was 0.9 mV lower (0.11%). The other node now starts at 0.40 V, the mean of the two nodes' summed voltage over a period in the oscillator, and the error fell to 0.14 to 0.17% (``model`` at the three corners). A start of 0.50 V gave about 0.01% but was not chosen, because it had no reason beyond the answer.

Calibration controller
----------------------

**A warm-up that needed no move.** The first warm-up case locked at -40 C and warmed the model to 105 C. The typical parameters drift about 1.2% at a fixed code over that range against a tracking band of about 0.8%, so a cold lock above about +0.4% would never move, and the check after a move would then check nothing. The case now cools the model back to -40 C after the warm-up, which is the sequence of a move made warm and undone cold. The bench made two moves in ``calibration`` (one warm, one cold).

**Clock root over the fanout limit.** With ``CTS_BUF_DISTANCE`` at 100 um the clock root drove 16 leaf buffers against the Liberty fanout limit of 8. The route was clean, but the electrical check was not. At 50 um the top of the tree is split, and the flow reports no electrical violation.

Benches
-------

**Tail stand-in with m=22.** The ``bias_restart`` bench first loaded ``vbn`` with one kit NMOS instance with m=22. The kit's MOS is a subcircuit, and the result did not match 22 separate devices: the final charging current read 99.643 uA against 99.593 uA, and the release step -0.40% against -0.44% at typical (runs ``ext2_short`` and ``ext3_restart``). The bench now repeats the instance 22 times.

**Calibration bench too long for CI.** With 42 cases the ``calibration`` bench ran its block benches at three temperatures and then its testbench one after the other, 212 s alone on the machine, and its planted fault reruns it after every other row. CI took 1,831 s, over its 30 minutes. The three temperatures now run side by side, and the testbench runs as four parts side by side, each with its own 27 C lock as the clean result for its glitch cases; the bench takes 81 s alone (run ``ext4_calibration``), and CI took 1,117 s.

**Trim command past its time-out.** The first CI with the restart decks ran 14 or more simulations on the 8 cores, and the ``trim`` command, which had taken about 16 minutes a corner in ``signoff sim`` beside a few other runs (run ``ext5_trim``), had finished its code sweep and was in its supply and temperature points when its 30-minute time-out ended it at every corner. The three trim rows then had no value and ``boot_osc`` failed, after 2,806 s. Its time-out is now 60 minutes, twice the time it was seen to need under that load.

**CI over its 30 minutes.** With the restart decks, ``.ci/run`` took 4,029 s on a clean clone of commit 50eaf6f, against 1,117 s before them. The twelve restart runs take 4 to 11 minutes each, they start after the runs of the earlier rows, and the ``trim`` command runs beside them at about half speed. Shorter restart decks or a start of the longest runs first were not tried, so the overrun stays open.
