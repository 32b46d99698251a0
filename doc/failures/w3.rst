Phase latch and top level
=========================

Clock tree instance with swapped pins
-------------------------------------

In the first latch bench the sg13g2_buf_8 of the clock tree was written with its input first, so its output was tied to ``clk`` and fought the latch. ``clk`` sat at 1.05 V in phase B, the ``clk`` delay measures found no edge and four state checks printed 0 (``signoff sim ... phase_latch --corner typ_1p20V_27C --out build/work/w3/phase_latch_typ``). The kit cells take their output first (``X A VDD VSS``), and the instance now follows that order.

Release delay of the first latch
--------------------------------

The first latch used nand2_1 for the cross-coupled pair and nand3_1 copies with ``en`` as their third input ahead of the buf_8 drivers. Its release delay was 0.362 ns at typical (same run, stages split in the hand run ``build/work/w3/diag/d1.sp``), against the 0.1 ns budget. The three-high NMOS stack and the slow rise of a nand2_1 with four loads were the largest terms (110 ps and 73 ps). The latch pair is now nand2_2, ``en`` reaches the b-side copy through an and2_1 (``set_gate`` is ``set_n`` and ``en``), and the copies are nand2_2. This gives 0.277 ns (``build/work/w3/phase_latch_typ_1p20V_27C``). The budget is still not met, because five stages of kit cells take more than 0.1 ns at these loads.

Kit cells defined twice
-----------------------

When a kit cell is used both in a deck and inside a listed cell, ngspice warns ``redefinition of .subckt sg13g2_buf_8, ignored``. Both definitions come from the same kit netlist, so the warning is harmless and no change was made.

Transient run twice in batch mode
---------------------------------

The first ``osc`` deck had ``.meas`` lines beside a ``.control`` block that calls ``run``. Batch ngspice then ran the 850 ns transient twice, which doubled the run time to 7 minutes, and the second pass printed ``quick_freq_mhz = failed`` (``build/work/w3/osc_typ``). The quick-look measures now live in the control block as ``meas`` commands, and the deck runs once in 3.8 minutes (``build/work/w3/osc_typ2``). The ``recovery`` and ``disable`` decks have no ``.meas`` lines.

Disable times from an older netlist
-----------------------------------

The first ``disable`` fall times were taken from an ``osc`` run whose timing_cap and bias_tree netlists changed before ``disable`` ran, so the period moved from 20.81 to 19.17 ns. The times were taken again from ``osc_typ2``. They must be taken again whenever the typical period moves by more than a few percent.
