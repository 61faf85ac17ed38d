Design review
=============

The plan was reviewed twice before the circuits were designed, each time by reading it against the specification and the kit's model cards. Neither review simulated anything. The first two tables keep every fault that held for the plan: the failing case, its severity, the fix, and the run that covers it, with what that run showed on the first transistor-level cut (schematics only). The first cut was then reviewed with simulations, and the third table gives those faults with the results of this cut, on the extracted core. The runs named in the first two tables still cover their faults in this cut, and the README's results table gives their figures now. A figure names its bench and corner.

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

Review of the first transistor cut
----------------------------------

The first cut was read as netlists and waveforms and run one bench at one corner at a time. Twelve faults held. The runs named here are from the clean-clone CI run of this cut (``signoff run`` of both configurations), on the extracted core for every whole-circuit row, unless a block bench is named.

.. list-table::
   :header-rows: 1
   :widths: 3 28 6 24 39

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - 10
     - Main inverter gain near 0.3: the second stage's offset reached the input three times larger (27 mV and 45 mV sigma).
     - high
     - New thresholds: M5, M6 on Vg as copies of M7, M8, the replica servoed through the long-channel feedback pair, the PMOS half on a regulated local rail, the main output's travel bounded by devices the replica carries too, main gain 6 to 13.
     - ``comparator_offset`` with 10 samples at tt, 27 C: 2.04 mV (VL) and 2.09 mV (VH) sigma against 2 mV, 1.13 and 1.51 mV with another seed. Three resizing attempts broke other comparator rows. Open.
   * - 11
     - The VL inverter lagged the ramp (123 ns at ff_hot) by a corner-dependent amount.
     - high
     - Inputs in moderate or strong inversion at the tap at every corner, no followers, and the conversion carries the typical lag.
     - ``comparator`` at nine points: the lag share 2(tauL + tauH)/P stays within -0.235 to +0.110% of the schematic's typical curve at -40 and 125 C (met). The lag itself is 45 to 78 ns on the schematic and about 190 ns in sum on the extracted core, so the conversion carries the macro's own lag and charge (``macro_lag``).
   * - 12
     - Crossings followed VDD (479.2 / 483.0 / 468.6 kHz over 1.62 / 1.8 / 1.98 V).
     - high
     - As 10 and 11, with the rails regulated from their taps.
     - ``comparator``: crossings move at most 0.003 mV (VL) and 0.041 mV (VH) over the supply, lag at most 1.12 ns (met). ``supply`` at a 1 ns step and reltol 1e-4: 0.28% (tt), 0.14% (ss_cold), 0.25% (ff_hot) at 27 C (met, after 22).
   * - 13
     - The comparator was biased from the core's PBIAS with drains that swing (25 mV of PBIAS ripple).
     - high
     - ``comparator_bias``: one copy into a diode whose drain does not swing.
     - ``osc`` core ripple: 0.016% on the schematic core, but 0.120 to 0.848% on the extracted core, where steering nodes reach PCAS through the wiring. Three attempts in the steering notes. Open.
   * - 14
     - Core loop gain 32 dB: E1 - RTOP reached 0.855 mV at 125 C.
     - high
     - Amplifier with unit-copy loads and a tail copied from a full bias unit, held by a replica of the input device.
     - ``core_op``: E1 - RSENSE at most 20.1 uV at the nine points (met). ``core_loop``: 39.5 deg at ss_cold, 125 C and 44.5 deg at ss_cold, -40 C against 45 (open), with eight unit copies on PBIAS, about twice the macro's own load, which overstates the margin; a gate capacitor on E1 that met the row on the loop bench made the whole circuit oscillate and was removed.
   * - 15
     - Tap switches in the current path lost 24% of the string current at 125 C.
     - high
     - Kelvin tap: the whole string carries the current, one pfet tap switch onto a group bus and one group switch onto RSENSE, dummy junctions removed.
     - ``resistor``: 0.041 to 0.047% lost at 125 C against 0.05% (met), closed switch 0.009% of R, resistor against the card within 0.011%. ``core_op``: 68 mV of headroom at ss_cold (met).
   * - 16
     - trim_ladder accepted a false solution at ff_hot.
     - high
     - The ladder comes from the resistor network with a nodeset on every string node, and any node outside 0 to VDD stops the bench.
     - ``trim_ladder`` gives all 128 codes at every corner: largest step 0.48%, range +30.9 to +33.0% and -25.1 to -26.1% (met, after the string went to 0.53% a tap).
   * - 17
     - The start-up figure sampled ripple and its reference was not shown settled.
     - high
     - Averages over whole OUT periods and a reference from a checked operating point.
     - ``startup`` fails at ss_cold at -40 and 125 C (core-only start-up 7.45% and 2.18%), where its four-period average from 30 us is not the current at 20 us. At ss_cold, -40 C it gives no value, because the VH setpoint starts late and the first OUT edge after 30 us comes at 34.6 us, and OUT misses the forced rate by 1.43% at ss_cold, 125 C. Open.
   * - 18
     - Rates were read while the loops still drifted.
     - medium
     - Periods 2 to 6 after the first settle, a 5 ns step, and the scatter printed.
     - ``osc`` and ``supply`` print the period spread: 0.1 to 0.55% between single periods with a 5 ns step; rates average four periods.
   * - 19
     - The comparator bench mixed offset and delay.
     - high
     - Slow ramps for the DC crossing and the real ramp for the lag, at -40, 27 and 125 C on every corner.
     - ``comparator`` and ``comparator_offset``: crossings within -0.57 to -0.01 mV of the taps (met), lag and charge rows as in 11.
   * - 20
     - CI took 60 minutes.
     - medium
     - Trim once a corner, ladder from the resistor network, transients sized to six periods, both configurations side by side.
     - The first clean-clone run of this cut took 45 minutes, because the extracted core is slower to simulate; see the README for the run after the trim sharing. Open while over 30 minutes.
   * - 21
     - The source's dump node was set by the dump switch.
     - high
     - Two-stage followers hold the source's dump at VL and the sink's at VH.
     - ``steering``: dumps within about 7 mV of their taps at nine points. ``flip``: PO and NO 42 to 84 mV from VC at the flips, because VC overshoots by slope times lag on the extracted core. Follower offsets that met the row failed the drawn core's supply row. Open.
   * - 22
     - Steering phases overlapped at the VL decision, so DUMPN charged VC, more at high VDD (0.68% over the supply).
     - high
     - UP and UPB from Q and QB through two inverters each.
     - ``latch``: break before make, 54 to 199 ps. ``supply`` as in 12.
   * - 23
     - Untrimmed sigma 5.75 C on the schematic: the sink's weak-inversion NMOS mirror gave 2.2% of sink current.
     - high
     - Sink mirror w=30 l=12, nine times the area.
     - ``untrimmed`` on the schematic cells, 30 samples: 5.12 C before (``signoff sim``), 3.56 C after (CI run).
   * - 24
     - The documents gave ss_cold, 125 C start-up as 0.947%, a four-period average from 30 us, which read as met.
     - low
     - They give the core-only start-up there.
     - ``core_startup``: 2.18% at ss_cold, 125 C. Open.
   * - 25
     - Another draw of 30 untrimmed samples read 4.5 C against 4 C.
     - medium
     - Project row ``untrimmed_spread_60``, seeds 1 to 60.
     - ``untrimmed``: 3.76 C. The comparator carries most of it.

Cases of the second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Case
     - Run and result in this cut
   * - 1
     - ``trim_error`` injects plus and minus 3 sigma (274.5 uV) of core amplifier offset on XMAN, trims each case and reports the worst: the offset alone moves a 125 C reading by about 2 C.
   * - 2
     - The conversion carries 2(C dV + Q)/I + 2L with the macro's lag and charge over temperature (``macro_lag``), and ``tests/test_conversion.py`` checks the law and the fit.
   * - 3
     - ``startup`` compares with a forced run from a checked operating point and checks OUT's rate; open at ss_cold as in 17.
   * - 4
     - ``trim_error`` derives the plus and minus 0.45 step residue cases from each trimmed rate.
   * - 5
     - The lag is measured on the real ramp and judged by its share of the period; the 5 ns delay rows stay open at 45 to 78 ns on the schematic blocks.
