Phase latch
===========

The phase latch turns the two comparator outputs into the reset, arm and clock signals of the oscillator. It is built from sg13g2_stdcell gates only, and every bench simulates them as the kit's transistor netlists. The core is a NAND latch on active-low inputs. When comparator b fires, ``set_n`` falls and the latch enters phase A (``q`` high). When comparator a fires, ``reset_n`` falls and the latch enters phase B. If both comparators assert at once, both latch outputs go high and both capacitors are held in reset, so the oscillator can never lock up with both capacitors released.

The reset drivers are not fed from ``q`` and ``qb``. Two copies of the latch gates (``xpre_a``, ``xpre_b``) compute the same functions in parallel with the latch, so a capacitor is released one gate after the first latch output moves and the buf_8 drivers add no load to the latch nodes. The copy on the b side also takes ``en`` through ``set_gate``, which makes ``rst_b`` equal to ``q`` or not ``en`` (``en`` ORed with ``q``). A falling ``en`` therefore acts only in phase B. In phase A it waits until comparator a ends the high phase, so ``clk`` finishes its high phase. ``en`` and ``pd`` reach ``set_n`` through ``run`` without synchronisation, so an edge that meets the end of phase B, as comparator b fires, can still give the latch a partial set and ``clk`` a partial pulse. With ``en`` low both capacitors are held in reset, ``set_n`` is blocked, and the latch stays in phase B with ``clk`` low. When ``en`` rises, capacitor b charges and the first rising ``clk`` edge comes from comparator b after one ramp.

The arm outputs are buffered from ``q`` and ``qb``, so a comparator is disarmed only after the latch has flipped and the set or reset pulse is never cut short. ``rst_a_b`` and ``rst_b_b`` are inverted from ``rst_a`` and ``rst_b``, so each dummy turns on about one inverter delay after its switch has turned off.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``cmp_a``, ``cmp_b``
     - input
     - comparator outputs, each into exactly one input of one sg13g2_nand2_1
   * - ``en``
     - input
     - enable, high to run
   * - ``pd``
     - input
     - power-down, high to turn the bias off once phase B is reached
   * - ``bias_ready``
     - input
     - from the bias tree, high once its charging current has settled after power-up or power-down
   * - ``rst_a``, ``rst_b``
     - output
     - reset switch gates, high holds the capacitor at ``vss``
   * - ``rst_a_b``, ``rst_b_b``
     - output
     - complements for the half-size dummies
   * - ``arm_a``, ``arm_b``
     - output
     - comparator arm inputs, high while that capacitor charges
   * - ``clk``
     - output
     - ``q`` buffered, high in phase A
   * - ``bias_off``
     - output
     - to the bias tree, high in power-down once ``clk`` is low
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V

Power-down
----------

The latch runs on ``run``, which is ``en`` and not ``pd`` and ``bias_ready`` (two and2_1 after an inv_1), in every place where it used ``en``. A rising ``pd`` therefore acts like a falling ``en``: the high phase finishes, and the latch rests in phase B with both capacitors in reset. ``bias_off`` is ``pd`` and not ``arm_a`` (a nor2_1), so the bias is removed only once phase B has been reached, and ``arm_b`` is ``qb`` and ``bias_on``, so both comparators are disarmed in power-down while ``arm_b`` stays high in standby.

A clock that rests high never reaches phase B by itself, for instance after the reference current is lost. A timer forces phase B then. While ``pd`` is high, an inv_1 charges the node ``timer`` through a 52 kohm rppd (0.5u/100u) into about 0.8 pF of PMOS gate capacitance to ``vdd``, and a nand2_1 of ``timer`` and ``pd`` pulls ``force_n`` low after about 30 ns. ``force_n`` breaks the hold of phase A in the latch's q to qb feedback (a nand2_2 and an inv_2), which lies on neither release path, so the release delays are those of the latch without power-down. A 2u/0.13u NMOS clears ``timer`` within about 2 ns of ``pd`` falling, so a short ``pd`` pulse leaves no charge behind. rppd was chosen over rhigh because its value moves by 1.2 times from the slow and cold to the fast and hot corner, against 2.3 times for rhigh. The timer draws current only while it charges, through the threshold of its gate.

When ``pd`` falls, ``bias_off`` falls at once, but ``run`` stays low until the bias tree raises ``bias_ready``. Capacitor b is then released, and the first rising ``clk`` edge follows one ramp later.

States
------

.. list-table::
   :header-rows: 1

   * - State
     - ``rst_a``
     - ``rst_b``
     - ``arm_a``
     - ``arm_b``
     - ``clk``
   * - phase A (``q`` high)
     - low
     - high
     - high
     - low
     - high
   * - phase B (``q`` low)
     - high
     - low
     - low
     - high
     - low
   * - both comparators asserted
     - high
     - high
     - high
     - high
     - high
   * - ``en`` low, after phase A has ended
     - high
     - high
     - low
     - high
     - low
   * - ``pd`` high, after phase A has ended or the timeout (``bias_off`` high)
     - high
     - high
     - low
     - low
     - low
   * - ``pd`` low, ``bias_ready`` still low
     - high
     - high
     - low
     - low
     - low

Gates
-----

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Function
     - Reason for the size
   * - ``xreset_in``, ``xset_in``
     - nand2_1
     - ``reset_n`` = not (``cmp_a`` and 1), ``set_n`` = not (``cmp_b`` and ``en``)
     - fixed by the comparator benches, which load each output with one nand2_1 input
   * - ``xlatch_q``, ``xlatch_qb``
     - nand2_2
     - cross-coupled latch, feedback on pin A
     - each output drives about 16 fF, and nand2_1 was 10 ps slower
   * - ``xgate_a``, ``xgate_b``
     - and2_1
     - ``reset_gate`` = ``reset_n``, ``set_gate`` = ``set_n`` and ``en``
     - only on the reset edge, which has slack
   * - ``xpre_a``, ``xpre_b``
     - nand2_2
     - ``rst_a_pre`` = not (``q`` and ``reset_gate``), ``rst_b_pre`` = not (``qb`` and ``set_gate``)
     - sharp edge into the buf_8 input, where nand2_1 was 28 ps slower
   * - ``xdrive_a``, ``xdrive_b``
     - buf_8
     - ``rst_a``, ``rst_b``
     - about 60 fF of switch gate plus the inv_4, fan-out near 3 a stage
   * - ``xdummy_a``, ``xdummy_b``
     - inv_4
     - ``rst_a_b``, ``rst_b_b``
     - about 30 fF of half-size dummy gate
   * - ``xarm_a``, ``xarm_b``
     - buf_1
     - ``arm_a``, ``arm_b``
     - a few fF of comparator input, off the loop path
   * - ``xclk``, ``xclk_balance``
     - buf_1
     - ``clk`` from ``q``, and an unloaded copy on ``qb``
     - the buf_8 input of the clock tree, and equal loads on ``q`` and ``qb``

Bench
-----

The bench ``phase_latch`` drives ``cmp_a``, ``cmp_b`` and ``en`` from sg13g2_buf_1 cells with 100 ps edges. It loads ``rst_a`` and ``rst_b`` with 60 fF, ``rst_a_b`` and ``rst_b_b`` with 30 fF and each arm output with 5 fF, all cap_cpara estimates until timing_cap is final, and ``clk`` with an sg13g2_buf_8 whose output has 50 fF. The latch starts in phase B. The sequence is en low, en high, b fires, a fires, b fires, both assert twice (b released last, then a released last), en falls in phase A, a fires, b fires while en is low, en rises, en falls in phase B, and a restart.

The delays are taken from the ``cmp`` input at mid-swing to the output at mid-swing. ``latch_delay_ns`` is the release of the other capacitor (``cmp_b`` to ``rst_a`` falling and ``cmp_a`` to ``rst_b`` falling, the larger of the two), which is the latch's share of the loop delay. ``reset_delay_ns`` is the reset of the capacitor whose comparator fired. Each state check prints 1 when every output has its level. These are ``en_low_ok``, ``en_high_ok``, ``phase_a_ok``, ``phase_b_ok``, ``both_reset_ok``, ``both_exit_ok``, ``disable_in_a_ok`` (``clk`` stays above 90% of vdd until a fires), ``set_blocked_ok``, ``disable_in_b_ok`` (``clk`` stays below 10% of vdd) and ``restart_ok``.

You run it with, for example::

   signoff sim signoff/boot_osc.toml phase_latch --corner typ_1p20V_27C -j 2 --out build/runs/w3/phase_latch_typ_1p20V_27C

Results
-------

The table below was made on the latch before power-down. The same bench on this latch, extended by power-down in phase A and in phase B, a wake-up with ``bias_ready``, a 15 ns ``pd`` pulse that must not force the clock, the forced timeout, and the latch's own supply current in power-down and standby, passes all 19 checks at the three corners (``signoff sim signoff/boot_osc.toml phase_latch --corner ... --out build/runs/main/ext2_short``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, 105 C
   * - ``release_a_ns``, ``release_b_ns``
     - 0.277, 0.276
     - 0.443, 0.440
     - 0.204, 0.204
   * - ``clk_rise_ns``, ``clk_fall_ns``
     - 0.212, 0.297
     - 0.334, 0.472
     - 0.157, 0.223
   * - ``pd`` rising to ``clk`` low with no fire (``pd_timeout_ns``)
     - 29.1 ns
     - 32.4 ns
     - 27.6 ns
   * - latch supply in power-down, standby (1 Gohm node shunts included)
     - 96, 101 nA
     - 82, 83 nA
     - 490, 513 nA

The release and clock delays moved by at most 4 ps from the latch before power-down. Every figure in the next table is on the schematic of that earlier latch, from the run named in its row, with the output folder given by ``--out``.

.. list-table::
   :header-rows: 1

   * - Run
     - ``latch_delay_ns``
     - ``reset_delay_ns``
     - ``clk_rise_ns``
     - ``clk_fall_ns``
     - ``dummy_lag_ns``
     - checks at 1
   * - ``--corner typ_1p20V_27C --out build/runs/w3/phase_latch_typ_1p20V_27C``
     - 0.277
     - 0.275
     - 0.211
     - 0.299
     - 0.048
     - 10 of 10
   * - ``--corner slow_1p08V_m40C --out build/runs/w3/phase_latch_slow_1p08V_m40C``
     - 0.442
     - 0.440
     - 0.334
     - 0.476
     - 0.083
     - 10 of 10
   * - ``--corner fast_1p32V_105C --out build/runs/w3/phase_latch_fast_1p32V_105C``
     - 0.204
     - 0.201
     - 0.156
     - 0.224
     - 0.031
     - 10 of 10
   * - ``--corner slow_1p08V_m40C --at temp=105 --out build/runs/w3/phase_latch_slow_105C``
     - 0.438
     - 0.436
     - 0.332
     - 0.470
     - 0.083
     - 10 of 10
   * - ``--corner typ_1p20V_27C --at temp=-40 --out build/runs/w3/phase_latch_typ_T-40``
     - 0.273
     - 0.270
     - 0.208
     - 0.296
     - 0.046
     - 10 of 10
   * - ``--corner typ_1p20V_27C --at temp=105 --out build/runs/w3/phase_latch_typ_T105``
     - 0.285
     - 0.283
     - 0.218
     - 0.309
     - 0.049
     - 10 of 10
   * - ``--corner typ_1p20V_27C --at vdd=1.08 --out build/runs/w3/phase_latch_typ_V1.08``
     - 0.351
     - 0.347
     - 0.267
     - 0.380
     - 0.060
     - 10 of 10
   * - ``--corner typ_1p20V_27C --at vdd=1.32 --out build/runs/w3/phase_latch_typ_V1.32``
     - 0.230
     - 0.228
     - 0.176
     - 0.248
     - 0.040
     - 10 of 10

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Budget line
     - Target
     - Simulated
     - Status
   * - latch and driver share of the loop delay, typical
     - 0.1 ns
     - 0.277 ns (``typ_1p20V_27C`` run above)
     - not met, see below
   * - loop delay at ss, 1.08 V, 105 C, of which the latch
     - 1.2 ns in all
     - 0.438 ns (``slow_105C`` run above)
     - the comparator's share is left with 0.76 ns
   * - delay term of the drift budget, loop delay within 0.18 ns of its 27 C value
     - 0.18 ns in all
     - latch alone 0.273 to 0.285 ns over -40 to 105 C and 0.230 to 0.351 ns over 1.08 to 1.32 V at typical
     - uses up to 0.074 ns of the 0.18 ns
   * - duty cycle 50% within 3%
     - 3%
     - ``clk_fall_ns`` minus ``clk_rise_ns`` is 0.088 ns at typical, which makes the high phase 0.18 ns longer than the low phase, about 0.4% of duty at 50 MHz
     - met, the whole oscillator gives 50.46% at typical (``osc --out build/runs/w3/osc_typ2``)

The 0.1 ns target cannot be reached with kit cells at these loads. The release path has five stages (input nand2_1, latch gate, copy gate and the two stages of buf_8), and the input nand2_1 alone takes 59 ps at typical. Seven variants of the gate sizes were run by hand at typical (decks ``d_v0.sp`` to ``d_v7.sp`` in ``build/runs/w3/diag``), with releases of 0.277 to 0.362 ns, and the present one was the fastest. The extra 0.18 ns lengthens each half-period, which the trim code absorbs, and its supply dependence counts in the delay term of the drift budget.
