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
     - ``trim_ladder`` at every corner, and ``tests/test_ladder.py`` over every adjacent step of the netlist's segments at the nom, high and low res corners and at -40, 27 and 125 C (passes). At ss_cold a single-bench run gave a largest step of 0.49% and +36.0% and -26.9% of range. In the sign-off run ff_hot gave no value because code 126 stayed on the core's false high-current operating point, so the rows stay open.
   * - 2
     - With M1 equal to M3 and ten times the replica current in the main branch, the VL crossing sits 60 to 103 mV high: about +34 C at 125 C after trim.
     - high
     - Each main inverter is N unit copies of its replica (N = 4 in the first cut).
     - ``comparator`` (whole circuit, real VC ramp) prints VC at each OUT edge minus its tap. At tt, 1.8 V, VC at the OUT edge sits 1.2 mV beyond each tap. Over 1.62 to 1.98 V the crossings move 15 mV (VL) and 23 mV (VH), and the threshold offset sigma is 27 mV and 45 mV against 1.7 mV (eight seeds, block bench). Open.
   * - 3
     - One replica switched between taps re-settles with 100 to 575 ns against 60 ns, so the window is 0.8% narrow at 125 C.
     - high
     - Two replicas permanently servoed, two main inverters and a set-reset latch; no tap or bias node switches at a flip.
     - ``replica_loop`` at every corner (Tian's method at each Vg). 81.9 to 83.4 degrees of phase margin on both loops at every corner. Met. The flip bench at ss_cold and ff_hot over 20 periods was not run.
   * - 4
     - On a 0.4 V/us ramp an inverter needs about 22 ns to travel 0.3 V, a fixed time that trim cannot remove (-2.8 C or worse at 125 C).
     - high
     - Each second stage compares its main output with that inverter's own Vg; fixed delay under 5 ns, change from 27 to 125 C under 1 ns.
     - ``comparator`` rows ``comparator_delay_low`` and ``comparator_delay_high``. 3.0 ns (VL) and 3.1 ns (VH) at tt, but 28.8 and 55.1 ns at ss_cold and 123 and -10.4 ns at ff_hot. Open, after three comparator passes.
   * - 5
     - 41 to 82 um2 of input gates on VC return a VDD-dependent charge at each flip: the swing moves 4.6% over 1.62 to 1.98 V.
     - high
     - Matched followers between VC and the main inverters and between each tap and its replica.
     - ``comparator`` rows ``comparator_kick_low`` and ``comparator_kick_high`` (kick change under 1 mV over the supply), and ``supply``. The kick changes by at most 0.29 mV over the supply at every corner (met), but the crossings themselves move 15 to 23 mV, and ``supply`` gives 3.4 to 6.3%. Open.
   * - 6
     - A zero-tc1 mix of xhigh and generic poly leaves tc2 (-5.2 C at 125 C), and the xhigh tc1 follows its sheet at the res corners, which one trim cannot see (-7.3 C at ff_hot).
     - high
     - The conversion carries the cards' composite curve at the code's own mix, xhigh about 10% of R. Accuracy benches restore ngspice's missing xhigh coefficient and print both figures.
     - ``resistor`` compares the composite with the card formula at -40, 27 and 125 C at each res corner; ``trim_error`` restores the coefficient and prints ``error_unrestored_c``. With the coefficient restored the fixed section agrees with the card within 0.007% at every corner (met). The whole resistor reads 3.2% off at 125 C because of tap switch leakage. trim_error prints the unrestored error beside the restored one, for example 6.4 C against 0.7 C at ss_cold, -40 C.
   * - 7
     - The PMOS diode's VSG, the pair's VDS and VEB stack to about 1.75 V against 1.62 V at ss_cold, and the pair lacked its body effect.
     - high
     - The core was built twice. The second one drives cascoded PMOS sources from an error amplifier, with at least 50 mV of saturation margin everywhere.
     - ``core_op`` at ss_cold prints every device's margin (row ``core_headroom``). The smallest margin is 96.8 mV at ss_cold (124.8 mV at tt, 149.9 mV at ff_hot). Met.
   * - 8
     - A switch source near 0.8 V at -40 C leaves 0.82 V of gate drive; an nfet_01v8 switch is in weak inversion.
     - high
     - One low-threshold transmission gate in the current path, under 0.15% of R at ss_cold and 1.62 V.
     - ``trim_switch`` and ``resistor`` (row ``trim_switch_share``). The closed switch is 0.134% of R at ss_cold (met). The open switches leak 24% of the test current at 125 C, far over 0.05%; dummy junctions on the 1x emitter cancel most of it in the core (0.54% of current left at ff_hot).
   * - 9
     - 128 codes by whole-circuit transients take 43 minutes a corner on one thread.
     - high
     - Operating points of core, resistor and steering over the codes, confirmed by five whole-circuit transients a corner.
     - ``trim_ladder`` and the whole ``signoff run`` in CI. The operating-point sweep takes about 10 minutes a corner alone and the whole sign-off run about 60 minutes on 8 cores, over the 30-minute aim. Open.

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
     - ``tests/test_conversion.py`` and ``tests/test_trim.py`` check the law with and without delay. The typical delay, 3.0 ns at tt, is in the conversion. Its corner spread (up to 123 ns at ff_hot) is far beyond what 0.5 C allows, which is the main cause of the -37 to -84 C readings at 125 C.
   * - 3
     - A start-up figure taken from the end of the same run passes a core that never starts, and it never looks at OUT.
     - high
     - ``startup`` takes the final value from a second run forced into conduction and also requires OUT to reach that run's rate.
     - ``startup`` rows ``ptat_startup`` and ``startup_out_rate``. The current is 1.22% and 1.21% (tt, -40 and 125 C) and 1.69% and 5.12% (ss_cold) off the forced run 20 us after the ramp, and OUT misses the forced run's rate by 1.29% at ss_cold, 125 C (single-bench runs), so both rows stay open. The core bench gave 2.4 to 4.1% at ss_cold and tt, -40 C.
   * - 4
     - trim_error sees one accidental trim residue a corner, not the worst half step.
     - medium
     - ``trim_error`` repeats each corner with the integrator scaled so that the residue sits 0.45 step above and below, and reports the worst.
     - ``trim_error``. Each corner is trimmed three times; for example at tt, 125 C the codes were 68, 67 and 68 with readings of -51.8, -55.1 and -51.8 C. The figure is the worst of the three.
   * - 5
     - Comparing with Vg removes travel beyond Vg but not the travel from the rail to Vg; a gain of 40 lags 13 ns.
     - high
     - The first comparator limits the main inverter's gain to about 0.3 by gating every M5 (L side) or M6 (H side) unit with its own output, and delay is measured on the full VC ramp.
     - ``comparator`` (whole circuit). With the main gain limited, the delay is 3 ns at tt but grows to 123 ns at ff_hot on the full ramp. Open.
