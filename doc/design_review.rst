Design review
=============

The plan was reviewed twice before the circuits were designed, each time by reading it against the specification and the kit's model cards. Neither review simulated anything. The table keeps every fault that held for the plan: the failing case, its severity, the fix, and the run that now covers it, with what that run showed on this first transistor-level cut. A figure names its bench and corner. Every figure is on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 3 28 6 24 39

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - A 7-bit binary ladder is additive: with steps under 0.6% it spans at most 1.78:1, while the paired res and cap corners need 1.73 and mismatch 1.87. The planned weights gave a 3.05% step at 63 to 64.
     - high
     - 128-tap string growing 0.5% a tap, a 7-to-128 decoder and one tap switch in the current path.
     - ``trim_ladder`` at every corner, and ``tests/test_ladder.py`` over every adjacent step of the netlist's segments at the nom, high and low res corners and at -40, 27 and 125 C (passes). RESULT_LADDER
   * - 2
     - With M1 equal to M3 and ten times the replica current in the main branch, the VL crossing sits 60 to 103 mV high: about +34 C at 125 C after trim.
     - high
     - Each main inverter is N unit copies of its replica (N = 4 in the first cut).
     - ``comparator`` (whole circuit, real VC ramp) prints VC at each OUT edge minus its tap. RESULT_CROSSING
   * - 3
     - One replica switched between taps re-settles with 100 to 575 ns against 60 ns, so the window is 0.8% narrow at 125 C.
     - high
     - Two replicas permanently servoed, two main inverters and a set-reset latch; no tap or bias node switches at a flip.
     - ``replica_loop`` at every corner (Tian's method at each Vg). RESULT_REPLICA
   * - 4
     - On a 0.4 V/us ramp an inverter needs about 22 ns to travel 0.3 V, a fixed time that trim cannot remove (-2.8 C or worse at 125 C).
     - high
     - Each second stage compares its main output with that inverter's own Vg; fixed delay under 5 ns, change from 27 to 125 C under 1 ns.
     - ``comparator`` rows ``comparator_delay_low`` and ``comparator_delay_high``. RESULT_DELAY
   * - 5
     - 41 to 82 um2 of input gates on VC return a VDD-dependent charge at each flip: the swing moves 4.6% over 1.62 to 1.98 V.
     - high
     - Matched followers between VC and the main inverters and between each tap and its replica.
     - ``comparator`` rows ``comparator_kick_low`` and ``comparator_kick_high`` (kick change under 1 mV over the supply), and ``supply``. RESULT_KICK
   * - 6
     - A zero-tc1 mix of xhigh and generic poly leaves tc2 (-5.2 C at 125 C), and the xhigh tc1 follows its sheet at the res corners, which one trim cannot see (-7.3 C at ff_hot).
     - high
     - The conversion carries the cards' composite curve at the code's own mix, xhigh about 10% of R. Accuracy benches restore ngspice's missing xhigh coefficient and print both figures.
     - ``resistor`` compares the composite with the card formula at -40, 27 and 125 C at each res corner; ``trim_error`` restores the coefficient and prints ``error_unrestored_c``. RESULT_RESISTOR
   * - 7
     - The PMOS diode's VSG, the pair's VDS and VEB stack to about 1.75 V against 1.62 V at ss_cold, and the pair lacked its body effect.
     - high
     - The core was built twice. The second one drives cascoded PMOS sources from an error amplifier, with at least 50 mV of saturation margin everywhere.
     - ``core_op`` at ss_cold prints every device's margin (row ``core_headroom``). RESULT_HEADROOM
   * - 8
     - A switch source near 0.8 V at -40 C leaves 0.82 V of gate drive; an nfet_01v8 switch is in weak inversion.
     - high
     - One low-threshold transmission gate in the current path, under 0.15% of R at ss_cold and 1.62 V.
     - ``trim_switch`` and ``resistor`` (row ``trim_switch_share``). RESULT_SWITCH
   * - 9
     - 128 codes by whole-circuit transients take 43 minutes a corner on one thread.
     - high
     - Operating points of core, resistor and steering over the codes, confirmed by five whole-circuit transients a corner.
     - ``trim_ladder`` and the whole ``signoff run`` in CI. RESULT_CITIME

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 3 28 6 24 39

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 1
     - The core pair's offset does not scale with temperature: a 3 sigma die (0.81 mV) reads 1.45 C low at 125 C after trim, and trim_error has no mismatch samples.
     - high
     - The error-amplifier core has a 2400 um2 input pair a side.
     - Sixty mismatch copies at tt gave 0.178 mV of offset sigma (0.53 mV at 3 sigma, about 1 C at 125 C). ``trim_error`` does not inject plus and minus 3 sigma yet; the case stays open on the pending list.
   * - 2
     - The comparator overshoots each threshold by slope times delay and VC must travel back, so a half period carries twice the delay; the plan's limits allowed about 2 C, not 0.5 C.
     - high
     - The conversion and the trim law use C dV/I plus 2 td a half period, with the typical delay from the comparator bench.
     - ``tests/test_conversion.py`` and ``tests/test_trim.py`` check the law with and without delay. RESULT_TD
   * - 3
     - A start-up figure taken from the end of the same run passes a core that never starts, and it never looks at OUT.
     - high
     - ``startup`` takes the final value from a second run forced into conduction and also requires OUT to reach that run's rate.
     - ``startup`` rows ``ptat_startup`` and ``startup_out_rate``. RESULT_STARTUP
   * - 4
     - trim_error sees one accidental trim residue a corner, not the worst half step.
     - medium
     - ``trim_error`` repeats each corner with the integrator scaled so that the residue sits 0.45 step above and below, and reports the worst.
     - ``trim_error``. RESULT_RESIDUE
   * - 5
     - Comparing with Vg removes travel beyond Vg but not the travel from the rail to Vg; a gain of 40 lags 13 ns.
     - high
     - The first comparator limits the main inverter's gain to about 0.3 by gating every M5 (L side) or M6 (H side) unit with its own output, and delay is measured on the full VC ramp.
     - ``comparator`` (whole circuit). RESULT_LAG
