Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the locked limits and the plan. Each finding below is a failing case worked by hand against the plan, with its severity, the fix that the design carries, and the bench or run that covers it. A second set of cases, found later by reading the plan, follows it, a third set, from the review of the layout plan and from the drawn comparator and the crossings, follows that, and a fourth, from the review of the plan beyond the specification and from trying the signed-off design as an integrator, is at the end.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS diode on ``iref`` put the pin at VDD minus Vsg. The bench's source resistance then drew 0.65 to 0.8 uA more, which the 5:1 mirror made 3 to 4% of the charging current, so at ff, 1.2 V, 27 C even code 15 ran above 50.5 MHz. The pin also moved with supply by about 0.8% of frequency.
     - serious
     - ``iref`` enters an NMOS diode to ``vss``, so the pin no longer follows VDD. The bench source is a cascoded 20 uA with 10 Mohm and 0.2 pF.
     - ``trim`` at the fast corner and its supply and temperature sweep, both with the bench source
   * - R2
     - The comparator delay budget was below the cited paper's own equations. With equation 21 and the paper's 30 to 35% correction the extracted comparator came to 1.2 to 1.26 ns at ss, 1.08 V, 105 C against the 1.2 ns limit.
     - serious
     - The delay table is rebuilt from equations 20 and 21 with the correction. The schematic target is 1.0 ns at ss, 1.08 V, 105 C, and a stage may take up to 150 uA.
     - ``comparator`` at -40, 27 and 105 C at every corner, and the sizing script's table against simulation
   * - R3
     - The reset switch was sized cold, but Ron is highest hot. V0 then moved 1.1 to 1.9% of the ramp, release feedthrough was not counted, and the linear drift sum reached 3.9% against 3%.
     - serious
     - The reset switch is sized at ss, 1.08 V, 105 C with a half-size dummy for release injection, so that V0 stays within 2 mV. The drift budget is a signed sum at each corner.
     - ``trim`` supply and temperature sweep, and ``timing_cap``, which prints V0 at both temperature ends
   * - R4
     - A successive approximation that keeps a bit while the count is at or above target ends one code off, 1.37% at typical where the neighbour gives 0.29%.
     - serious
     - After the last bit the controller measures the neighbouring code and keeps the nearer count, over windows of four reference periods (6,104 clk cycles at 50 MHz).
     - ``calibration`` (case ``lock_typical``), and the lock at the slow and fast corners inside ``model``
   * - R5
     - An asynchronous disable right after a rising edge cut the high phase to any width.
     - serious
     - A falling ``en`` acts only in phase B (``en`` ORed with ``q``), so clk stops low after a full high phase.
     - ``disable``, which drops ``en`` at eight phases an eighth of a period apart, placed from the period that the same run measures, and holds the shortest pulse to 8 ns at every corner
   * - R6
     - The charging mirror lost saturation at ss, 1.08 V, 105 C, where Vdsat grows to 0.18 V.
     - minor
     - Mirror and cascode are sized for Vdsat of 0.12 V at that crossing.
     - ``bias_tree`` at ss, 1.08 V, 105 C
   * - R7
     - A comparator bench without the 2 pF decoupling let vref lift about 7 mV and added 0.09 ns to the delay.
     - minor
     - Every bench that drives ``vref`` builds the top level's network of 5 kohm and 2 pF of cap_cmim.
     - ``comparator``, ``offset`` and every whole-oscillator bench
   * - R8
     - The top level had no wire loads, although 15 to 30 fF on each timing node moves the code by about one step.
     - minor
     - The top level carries estimated wire loads on ``node_a``, ``node_b``, ``vref``, the comparator outputs and the reset nets.
     - ``osc`` and ``trim``, which simulate the top level
   * - R9
     - The jitter estimate missed 5 ps, with 0.25 mV of comparator noise and unfiltered mirror noise.
     - minor
     - The comparator noise budget is 0.18 mV rms, and the mirror gate may be low-passed.
     - ``jitter`` (stretch, an estimate from .noise)
   * - R10
     - The model took V0 from benches that never see the reset switch.
     - minor
     - V0 comes from the model's node bench, which releases the node with the reset switch and its drivers (see T1).
     - ``model`` at every corner
   * - R11
     - The ramp is 9.1 ns at 76 V/us, not 80 V/us, and non-cap_cmim capacitance cannot stay under 5%.
     - minor
     - The budgets use 9.1 ns and 76 V/us, and that capacitance is counted in the trim range.
     - ``trim`` at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Arming a comparator by switching its PINV load gate onto ``vbn`` takes about 9 fC each time, 0.9 uA or 4.5% of ``iref`` at 100 MHz, and only from enable on. A mirror-gate filter would delay the shift past every bench's window, so the clock would settle about 4% low.
     - serious
     - The PINV load device keeps its gate on ``vbn``, and arming switches a series NMOS between it and the output, so arming takes no net charge from ``vbn``. The mirror gate carries no filter.
     - ``arming``, which toggles ``arm`` at the clock rate and compares the charging current with a static run
   * - S2
     - A calibration made at -40 C and held while the chip warms to 105 C lets the delay term alone move the frequency by up to 3.6%.
     - serious
     - The calibration controller keeps counting after start-up and moves the code by one step when the error passes half the local step plus two counts. Its bench calibrates cold and then warms the model to 105 C and cools it back.
     - ``calibration`` (case ``warm_up``)

Third review
------------

The T cases below are from a review of the plan for the drawn comparator, the model and the calibration controller, made with the figures of the schematic. The L cases were found while drawing and extracting the comparator and in the crossings run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The model's parameters came from benches that lack the oscillator's own loads. The timing capacitor bench lacked the 20 fF of wire and the charging cascode's drain, a comparator bench apart from the oscillator would keep the schematic comparator, a loop delay taken to the reset edge misses a gate, and the reference ripple and offset were counted twice. Together these miss the 2% agreement row at every corner.
     - serious
     - Every parameter comes from a bench in the models configuration on the netlists that the whole oscillator simulates. C and V0 come from a node bench wired like the top level, with one bias tree leg, the timing capacitor, the comparator's input, the wire load and the reset switch with its drivers. The loop delay runs from the crossing to the other node's release, and the ripple and offset enter V_th only.
     - ``model_agreement`` at every corner: 0.143% (tt), 0.174% (ss), 0.132% (ff) (runs ``ext_model_NAME``)
   * - T2
     - A calibration that searched from code 8 on every enable missed the tenth-cycle row on every start, since a window lasts thousands of cycles and code 8 is 8 to 10% off at the fast and slow corners.
     - serious
     - The controller is reset at power-on only, searches once, and holds its code across every later disable. The datasheet gives the lock time after power-on.
     - the project's rows ``startup_first_edge_held`` and ``startup_settling_held`` at code 2 held (runs ``ext_osc_held_NAME``: first edge 9.50, 10.51 and 8.66 ns, worst cycle from the tenth 0.018, 0.014 and 0.028%), and ``calibration`` (case ``hold_across_disable``)
   * - T3
     - A tracking band of 1.08% was wider than the 1% trim row, so a corner that locks at -0.78% could move one step when warm and rest at +1.04% when cooled back.
     - minor
     - The code moves when the error of a window passes half the local step, taken from the counts of the neighbour check, plus two counts.
     - ``calibration`` (case ``warm_up``, which locks at -40 C, warms to 105 C and cools back to -40 C)
   * - T4
     - A window that spans a disable reads short and gives a false step, and an edge detector whose history flop starts at 0 while the reference is high shortens the first window.
     - minor
     - The history flop loads the synchronised level until the synchroniser has filled. The enable synchroniser is cleared by ``en`` itself, so a window that spans a disable is discarded when ``clk`` returns, and the first reference edge after reset or enable only arms the next window.
     - ``calibration`` (cases ``disable_mid_window`` and ``reset_reference_levels``)
   * - T5
     - Extraction lowers every code by one or two steps, since the extracted input wiring adds capacitance to ``node_a`` and ``node_b`` and the slower comparator adds loop delay. A corner that kept two codes spare on the schematic could keep none, and a code that wraps falls below 40 MHz.
     - minor
     - C0 is re-centred wherever a corner or crossing keeps less than one code spare at either end at 1.2 V, 27 C. On the extracted comparator code 8 fell by 0.9 to 1.2% at the three corners (``ext_osc_NAME`` against the schematic runs ``osc2_NAME``) and the fewest spare codes are 2 below (ss with wcs passives) and 3 above (ff with bcs passives), so C0 stays. The code saturates at 0 and 15 in the calibration controller.
     - ``trim`` at the three corners on the extracted comparator (runs ``ext_trim_NAME``), and the trim search at the four 27 C crossings of ``make crossings``
   * - T6
     - The calibration bench had no legitimate source for parameters over temperature, and interpolating across process moves code 8 by about 20%.
     - minor
     - The calibration command simulates the blocks itself at the typical corner at -40, 27 and 105 C, and the lock at the slow and fast corners runs inside the model command with that corner's parameters.
     - ``calibration`` and ``model``
   * - L1
     - The kit's LU.b check flags only N+ that has no substrate tie within 20 um at all, so it does not give the distance, and a region whose far end is out of reach of the nearest tie can pass.
     - minor
     - ``bootosc/layout_rules.py`` measures the largest distance from any point of N+ outside an NWell to a contacted tie. The NMOS rows are ringed by ties, and the farthest point lies 2.552 um from one.
     - the row ``tie_distance`` of the comparator's configuration, through its ``layout_rules`` bench
   * - L2
     - The kit's wide-metal rules miss the space between two wide lines that face each other.
     - minor
     - The rule script measures every space beside a wide line, wide or narrow, and holds the least margin to zero. The comparator has one wide line, the 0.6 um ``vdd`` rail on Metal2, with 3.690 um to spare.
     - the row ``wide_space_margin`` of the same bench
   * - L3
     - The drawn first-stage outputs differ in wiring, 16.6 fF on ``o1n`` against 12.2 fF on ``o1p`` (sums of the coupling capacitors on each net in ``build/extracted/comparator.spice`` of ``make layout``), since ``o1n`` runs further to the second pair. Unequal loads delay one side of the first stage more than the other during the ramp.
     - minor
     - None drawn. The imbalance is estimated at about 0.3 mV of dynamic offset from the first stage's slope, and both comparators carry the same imbalance, so it adds a common shift to both half-periods.
     - not simulated: the offset row is sampled on the schematic, and the duty row under mismatch (``duty_mismatch``) runs on the extraction
   * - L4
     - The input capacitance of the comparator rose from 53 to 54 fF on the schematic to 64 to 65 fF after extraction, which the timing capacitor counts.
     - minor
     - The trim range was checked on the extraction rather than re-centred, as in T5.
     - ``comparator`` on the extraction (``cmp_ext_NAME``, ``cin_ff``) and ``trim`` (``ext_trim_NAME``)

The crossings run found no fault. At each of the nine crossings the whole oscillator oscillates with full-swing edges and meets its rows, the comparator meets 1.2 ns, and the trim search at the four 27 C crossings ends within 0.78% (datasheet, section Crossings, made by ``make crossings``).

Fourth review
-------------

The U cases below are from a review of the plan beyond the specification (power-down, the mirror-gate filter, the controller against a bad reference and the drawn macro), and the I cases from trying the signed-off design as an integrator would. The drawn macro is not built yet, so its part of the review is open and listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - Standby saved nothing. With ``en`` low the oscillator drew 944 uA against 980 uA running, because both comparators stay on and both charging legs run into the reset switches, and there was no power-down.
     - serious
     - A ``pd`` input turns the bias tree and both comparators off. ``iref`` is sunk to ``vss``, every PMOS gate of the bias tree is pulled to ``vdd`` and ``vbn`` to ``vss``, both nodes are held in reset, and ``clk`` and both ``arm`` are low. Standby is unchanged and the datasheet states its draw.
     - ``pd_current`` at every corner (rows ``pd_current`` and ``pd_current_corners``), 0.29 uA at typical and 3.43 uA at ff with the source off (run ``ext2_pd``)
   * - I2
     - A single 20 ns runt on ``ref_clk`` in search window 2 locked the controller at code 4 (+4.1%). The same runt in the neighbour check set the tracking band to 722 counts and turned tracking off until power-on reset, and a stopped reference kept ``locked`` high.
     - serious
     - Every reference period of a window is compared with the window's first, and a window with a period off by more than 4 counts is discarded. A search decision takes two agreeing windows at one code. A reference period longer than 2.125 nominal periods drops ``locked``, discards the window and holds the code.
     - ``calibration`` (33 glitch cases, ``reference_stopped`` and ``power_down_mid_window``; rows ``glitch_lock_error`` and ``tracking_band``, run ``ext4_calibration``)
   * - I3
     - In a fresh clone ``make osc`` stopped after 2 s, because the target built the netlists but not the drawn comparator that the bench simulates. ``make size`` and ``make stage-study`` also needed Python packages that nothing installed.
     - minor
     - ``osc`` depends on ``layout``, and every target that runs Python depends on the package install.
     - a fresh clone of commit 49539a0 with an empty HOME: ``make osc`` (94 s, 48.86 MHz), ``make size`` (2 s) and ``make stage-study`` (13 s) ran in full and passed, and ``make crossings``, ``make datasheet-runs`` and ``make plots`` were run as ``make -n`` only. An earlier fresh clone of the same targets gave the same results, with ``make osc`` at 5 min 58 s
   * - I4
     - Two locked limit files of the drawn macro were missing from ``signoff/``, so signoff's lock check failed.
     - minor
     - Both are copied unchanged. No configuration includes them until the leaves and the macro are drawn.
     - ``signoff lock`` and the lock check of every ``signoff run``
   * - U1
     - Without a fast start the bias restart from power-down took about 2.2 us at ss, 1.08 V, -40 C, because the restart is a chain of slews on ``iref``, ``vcas`` and the filtered mirror gate, and a fixed delay cannot know when the chain is done.
     - serious
     - While the bias restarts, copies of ``iref`` drive helper branches on ``vcas`` and on the reference gate, and a switch bypasses the filter resistor. The window comparator and timers of V1 end the fast start and raise ``bias_ready``.
     - ``wake`` at every corner (rows ``wake_first_edge`` and ``wake_settled``, run ``ext5_run``), and ``bias_restart`` (run ``ext5_restart``)
   * - U2
     - A tracking band bound at 2.5% of the target let the calibrated frequency rest outside 1% after a missing reference edge in the neighbour check.
     - serious
     - The band is half the step plus two counts and at most 58 counts, and the step is accepted only between 74 and 115 counts (1.2 to 1.9% of the target), or measured again.
     - ``calibration`` (row ``tracking_band``, 50 counts at most over every case, run ``ext4_calibration``)
   * - U3
     - CI would pass 30 minutes with the new benches, since ``make check`` ran the configurations one after another.
     - serious
     - The comparator's configuration runs beside the whole oscillator's on one core of its own, every new bench has its measured time beside it in the configuration, and the wake-up bench stops about ten cycles after its 2 us mark and takes the final frequency from a short settled run in the same session.
     - CI's own time, given in the README. A first run took 1,831 s, 31 s over 30 minutes, and the longest planted fault was the calibration bench's rerun (336 s), because its block benches and its 42 cases ran one after the other. The bench now runs its three temperatures side by side and its testbench as four parts side by side (212 s alone on the machine before, 81 s after), and CI took 1,117 s on a clean clone of commit 4ca01bc. With the restart decks it takes 4,029 s (README), over 30 minutes again.
   * - U4
     - The noise budget for the 5 ps jitter stretch could not close. The comparator alone gives 4.60 ps at ff, and after a mirror-gate filter MP_A alone gives more than the ramp's share.
     - serious
     - The filter is built (3 kohm of rppd and 14.1 pF of PMOS gate capacitance to ``vdd``), and three attempts at 5 ps are recorded with their cost in the datasheet, section Model, beside the jitter estimate. The stretch row stays printed with the best figure.
     - ``jitter`` at every corner (run ``ext2_jitter``) and the attempts' hand runs in the datasheet
   * - U5
     - The neighbour check was said to wrap from code 0 to 15. This is not a fault, because the last trial of the search always has bit 0 set.
     - none
     - None needed. The codes saturate at 0 and 15.
     - ``calibration`` (case ``warm_up``)
   * - V1
     - ``bias_ready`` rose during a power-up ramp with the current near 5%, and after ``pd`` fell at 102 to 115%.
     - serious
     - Window comparator, restart one-shot and three timers; ``bias_ready`` rises with the current within 1%.
     - restart rows (``ext5_run``)

The review's minor points are carried as follows.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Point
     - Where it is carried
   * - The power-down current is taken with the bench source off, and also given with it on.
     - ``pd_current`` prints both (run ``ext2_pd_current``)
   * - The filter capacitor returns to ``vdd``.
     - MFILT_CAP in the bias tree, source and drain on ``vdd``
   * - Each search decision takes two agreeing windows.
     - ``calibration`` (case ``search_windows_disagree``, which changes the temperature between the two windows of the first pair)
   * - The filter's area is counted.
     - datasheet, section Area
   * - Pull-ups and switches on the filter node are small short-channel devices.
     - the bias tree's power-down and fast-start switches, 1 to 16 um wide at 0.13 um, and ``pd_current`` at ff, 1.32 V, 105 C
