Comparator
==========

Tail fingers wider than the diode's
-----------------------------------

A first tail drawn as one 24 um finger (W=24u L=2u ng=1) on the gate of the 4u/2u diode carried 153 uA at 0.15 V and 171 uA at 0.25 V of drain at tt, -40 C, not 120 uA. Six 4 um fingers (ng=6) carried 112 uA at 0.25 V and 120.0 uA at the diode's own drain voltage (hand run ``build/work/w2/char/char_tt.sp``). The kit's models depend on the finger width, so every tail is now built from 4 um fingers, and the D/S tail takes 3 units (60 uA) because 2.5 units cannot be drawn that way.

First-stage load too large
--------------------------

With a 16u/0.4u second pair the first stage saw 95 fF, and its unity frequency was 14 Grad/s against the 20 Grad/s of the plan. The chain took 0.29 ns to its zero crossing at typical, in the first runs of ``comparator`` and ``comparator_stage``, whose folders later runs have overwritten. The second pair is now 12u/0.4u and the first stage takes 140 uA, which gives 80 fF and 18.9 Grad/s, and 0.27 ns to the zero crossing. The typical noise rose from 0.186 mV to 0.203 mV.

PINV slower than its budget
---------------------------

Skewing the output inverters (N 1.5u, P 0.5u, then N 1u, P 4u, from N 1u, P 2u, then N 2u, P 4u) cut their share from 0.097 to 0.074 ns at typical. With a 20 uA PINV load, a full copy of the diode, the comparator then took 0.831 ns at typical and 0.961 ns at ss, 1.08 V, 105 C. The load is now half the diode width (about 10 uA), so M12 overcomes it sooner, and the comparator takes 0.812 and 0.934 ns. The PINV (0.141 ns) and the inverters (0.075 ns) still exceed their 0.08 and 0.06 ns lines at typical. The smaller load and the low first-inverter threshold also give -1.85 mV of systematic offset.

Equation 20 for the PINV
------------------------

The last terms of equation 20 of Analysis and Design of Continuous-Time Comparator treat the PINV as an integrator whose current saturates at I_SS3. Taken with the 9 uA load as I_SS3, they give 0.90 ns at typical against 0.14 ns simulated. The PMOS of the PINV is never current-limited before ``pout`` crosses, so the sizing script uses the slewing form of equation 15 for it, with the D/S output slope of equation 19 as its input.

D/S load read from .ac
----------------------

At the trip point the D/S output read 41 fF at 1 GHz from the pair's g_m and the output voltage, because M12's gate-drain capacitance is multiplied by the PINV gain and the mirror's lag adds an imaginary part. The stage bench now reads the D/S load with ``arm`` low, so that the clamp holds ``pout``, and takes the mirror and pair currents from their own gate voltages. It reads 28 fF, and the D/S figure of the sizing script then comes within 6% of the simulated split (0.343 against 0.324 ns at typical, including the final rise of equation 21).

ngspice measures
----------------

A ``.meas`` line cannot use the result of another measure in ``at=``, because ``.param`` values are fixed when the deck is read (``Undefined parameter [tcross]``). ``deriv`` is not supported in ``.meas`` (``function 'deriv' currently not supported``), and ``v(a,b)`` is not a vector for ``when``. The comparator bench now measures in a ``.control`` section, where a result can be passed on with ``$&name``. In signoff runs the .noise spectrum plot was not named ``noise1``, so the noise bench selects it with ``setplot previous`` right after the analysis.
