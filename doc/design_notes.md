# Design notes

Failures met while building Leytherm, each with its cause and the fix or the state it was left in. The first part covers the first transistor-level cut. The second covers the new comparator, the Kelvin-tap core and the drawn core, whose block notes hold the full figures: doc/notes_threshold_low.md, doc/notes_threshold_high.md, doc/notes_core.md and doc/notes_layout.md.

# First cut

## Whole-circuit operating point does not converge

The first osc run at tt started from an operating point. ngspice reported that dynamic gmin stepping, true gmin stepping and source stepping had all failed, and fell back to a transient operating point. The core came out of it nearly off, VC crept up at about 2 mV/us and OUT did not toggle within 16 us. The cause is the multiple solutions of the self-biased core together with the latch and res_xhigh_po's behavioural body, which on its own also settled once on a false solution of about 3.5e9 V.

Every whole-circuit bench now starts from all nodes at zero (`uic`) with VDD ramped over 1 us, as a real part powers up. Block benches that need an operating point (core_op, trim_switch) give nodesets that follow the corner's supply.

## Netlist expansion time in plain ngspice

A whole-circuit run in plain ngspice spent 48 s in "Subckt and Param expansion" before simulating. A test with 200 and 800 bare nfet_01v8 instances took 1.1 s and 13.8 s, so without a start-up file the cost grows with the square of the number of kit devices, and the 1262 MOS devices of the trim decoder dominate it. With `set ngbehavior=hsa` and `set ng_nomodcheck`, as in the start-up file that signoff writes for every run, the 800-device test takes 2.6 s. Scratch runs outside signoff must use the same start-up file.

Benches that simulate the whole circuit several times (trim_error, trim_ladder) still keep one ngspice process in pipe mode and change the code, the integrator and the temperature with `alter` and `option temp`, so each netlist is expanded once a corner.

## Native follower size without a model

The steering's dump follower was first drawn as nfet_03v3_nvt w=4 l=1. The kit has no bin for that size (its bins stop at L = 0.908 um below W = 10 um), and ngspice stopped. It is now w=4 l=0.9.

## Steering sink in triode

The first steering netlist gave a sink current 9% below the source at tt and 11% at ss_cold. The sink device's drain sat at 0.1 V, inside the 4 kT/q that a weakly inverted device needs, because the NCAS diode was too strong for a regular-threshold cascode. The cascode is now nfet_01v8_lvt and the bias diode is cascoded the same way (wide-swing), so the bias device sees the sink's VDS. Source and sink now agree within 0.4% at all three corners.

## Core operating point on a false solution

ptat_core with the trim resistor, solved as an operating point, settled with res_xhigh_po's node at about 3.5e9 V. The behavioural body of res_xhigh_po has no guard against the trivial solution. core_op and trim_switch give nodesets for the emitter, RTOP and RBOT nodes that follow the corner's supply, and the self-biased core's "off" solution at ss_cold (its NMOS gate node floating high) is avoided the same way. Start-up from zero with a VDD ramp needs no nodeset and starts every time.

## First core: supply, matching and headroom

The first core (NMOS pair w=200 l=8 on the pnps, pfet_01v8_lvt w=20 l=2 mirror with a self-cascode on the 1x side) gave 0.800 uA at code 64 at tt and started at every corner, but:

- its current moved 3.7% (tt), 7.1% (ss_cold) and 2.0% (ff_hot) over VDD 1.62 to 1.98 V against a 0.2% budget. Cascoding both the mirror and the NMOS pair brought an ideal test copy to 0.17%, but the NMOS pair cannot be cascoded at ss_cold, where only 0.177 V lies between PBIAS and RTOP;
- a 24-seed mismatch run gave 4.6% sigma of core current. The lvt unit runs in weak inversion, where 1.77 mV of VSG sigma (lvt pfets mismatch at about 10.9 mV um here) is 5% of current, and its copies then drift as 1/T, which one trim cannot remove;
- MP1 carried 10% less than MP2 at ss_cold (VSD 0.21 V against 0.66 V), 3% at tt.

The core was redesigned as the plan allows for the headroom rule: an error amplifier (NMOS lvt pair, 2400 um2 a side, resistor tail) holds the 1x emitter and RTOP equal and drives cascoded PMOS sources. The unit became two pfet_01v8_lvt w=6 l=20 in series with a w=10 l=1 cascode at PCAS, in strong inversion. Regular pfet_01v8 needed 1.33 to 1.41 V of VSG at ss_cold, which leaves no room under the cascode at 1.62 V. core_op gives a supply change of 0.028% (tt), 0.058% (ss_cold) and 0.079% (ff_hot), and the smallest saturation margin is 97 mV at ss_cold. Sixty mismatch copies at tt gave 0.178 mV of amplifier offset sigma (target about 0.15 mV) and 0.35% sigma between a copy and the core's unit (budget 0.3%). A 3200 um2 pair would reach 0.15 mV but takes the ss_cold phase margin down to 44 degrees.

## Error-amplifier core: design failures

- The units were in triode (margin -420 mV) with PCAS from a w=1 l=4 diode. PCAS now comes from four w=1 l=20 devices in series, which run at a quarter of the units' current density.
- An operating point with both input devices and the tail in triode and PBIAS near 0.1 V exists. Benches give nodesets near the real point, and ramps from zero settle on the right state.
- With an NMOS tail copied from the core, the amplifier's slew followed the core current, and settling after the start-up overshoot missed by 20 to 90%. A res_high_po tail, whose current does not depend on the core, brought it to 0.5 to 9%. Start-up still misses the 1% row at ss_cold and at tt, -40 C.
- Released too early, start-up leaves the core stuck near 0.2 to 0.4 uA at 125 C, where leakage is comparable to the core current. A 0.8 pF capacitor on the start-up sense node keeps the release late.

## Trim switch junction leakage at 125 C

At ff_hot the 128 tap transmission gates (nfet_01v8_lvt w=72 and pfet_01v8_lvt w=8, sized for 0.135% of R at ss_cold) leak 10.6 to 18.7% of the core current into the substrate through their junction sidewalls, which moves the core current about 3% (12 C at 125 C). No single size meets both the 0.15% resistance share and the 0.05% leakage rule.

The core now carries always-off dummy switches on the 1x emitter, one nfet and one pfet with the width and finger count of all 128 gates, so both pnps lose about the same current and dVBE stays kT/q ln 8. A single device with the summed ad and pd first leaked 48% too much (284 nA against 192 nA), because it lost the model's split between gate-edge and field-edge sidewall. Scaling w and nf by 128 gives 198 nA against 192 nA. At ff_hot and code 64 the core current is now 0.54% above a copy with the switch junctions removed (about 2 C), against 8.7% without the dummies. Sharing the RBOT-side diffusion of neighbouring switches in layout would halve the leakage that remains.

## Comparator main output lag

With M5 and M6 on Vg as in the reference circuit, the main inverter's gain near the threshold is about 60 and its output lagged the VC crossing by 91 to 165 ns on the real ramp: the long triode M6 and M8 degenerate the input devices down to about 3 uS. Self-gating one of the four units gave a gain of 0.4 to 1.5 and let VGL drift 4 to 8 mV along the ramp through the M5/M6 gate capacitance (15 to 25 mV of crossing shift). Every unit now has M5 (L side) or M6 (H side) on its own output, which drops the gain to about 0.3 and keeps the DC threshold exact, because every unit still matches the replica at the crossing.

## Comparator second stage

A single OTA comparing the main output with Vg took 64 ns, since it integrated over a whole output swing. A common-source stage after it, biased at its balance point, brought the typical L delay to 5 to 8 ns. On the block bench the crossing error still ran from -53 mV (ff_hot) to +12 mV (ss_cold) and the delay from -32 to +90 ns over the corners and supply.

## Comparator offset

Eight mismatch seeds gave the first comparator a threshold sigma of 27 mV at VL and 45 mV at VH for the whole chain up to the latch (12 mV for the main inverter alone), against 1.7 mV. The native followers put the inverter inputs at 0.56 to 0.93 V (VL) and 0.91 to 1.29 V (VH), so every device in the stack is strongly on and the inputs are heavily degenerated. The current is then set by the Vg-gated devices, whose mismatch reaches the input about three times larger, and the main stage's gain of 0.4 divides the second stage's offset into it. The Vg-gated M6 also couples the ramp into VGL (5 mV over 250 ns), which fired the VL edge about 30 ns early at tt.

A second pass replaced the first stage with a replica and main pair on a shared PTAT tail with diode loads, followed by a resistor-loaded pair, a gain-limited amplifier (400 kOhm from its output to its mirror node) and a common-source stage. It reached 18.9 mV and 8.2 mV of sigma (ten seeds), 33 to 42 ns of delay at every corner and about 1 mV of crossing change over the supply. It was not adopted: it is no longer a threshold-compensated inverter, which is the comparator this macro is specified to use.

A third pass kept the threshold-compensated inverter (M5 and M6 on Vg as in the reference circuit, one VC follower per threshold, an identical W1 L1 diode load on replica and main units to bound the main output's swing, the second pass's stage chain behind it). Ten seeds gave 9.8 mV (VL) and 7.7 mV (VH) of sigma, of which the follower pairs alone contribute 2.8 and 3.5 mV, with 22 to 43 ns of delay, about 3 mV of crossing shift over the supply and 20 uA of current, which would take the macro past the 36 uW power row. The VH replica cannot be put near a rail because the native follower moves vhf from 0.91 to 1.29 V over the corners. It was not adopted either.

The first cut stays in the design: in the whole circuit at tt and 1.8 V it crosses within 1.2 mV of each tap with about 3 ns of delay and keeps the macro inside its power row, but its crossings move 15 mV (VL) and 23 mV (VH) over 1.62 to 1.98 V, and its offset sigma is far over budget. These three passes are the recorded attempts behind the comparator rows that stay open. The followers' own mismatch and their level shift are where the next design has to start.

## Unit current source and the comparator

The comparator's bias units were first the core's old unit (pfet_01v8_lvt w=20 l=2). After the core moved to the stacked strong-inversion unit, those devices saw a PBIAS meant for a W/L 66 times smaller. Every PBIAS device in the comparator is now the stacked unit. The stacked unit needs about 0.4 V across it, so the VL-side tails of the second pass left saturation at 1.62 V and its supply figures got worse.

## Follower bias from the wrong side

The native source followers were first loaded by PMOS copies of PBIAS, which pulled their outputs to VDD, since a source follower needs a sink. Each follower now sinks an NMOS copy fed from an NMOS diode.

## Tian probe with alterparam

In replica_loop, `alterparam` between the two AC runs of Tian's method left the injection magnitudes unchanged, so the combination gave exactly -1. `alter @source[acmag]` works; the combination was checked on a test loop with a known gain of 18.2.

## Timestep and the simulated rate

The rate of the whole circuit depends on the simulator's step more than expected. From the operating point at tt, consecutive periods with a 10 ns maximum step were 2.197, 2.202, 2.190, 2.197 and 2.208 us, while a 2 ns step gave 2.2000 to 2.2010 us, smooth and slowly settling. A 5 ns step still scattered by about 0.3%, and tightening reltol or trtol at 20 ns shifted the mean by up to 1%. The benches use a 10 ns step and four periods, which keeps CI time in reach but leaves a few tenths of a percent of scatter in every rate; trim_ladder's transient confirmation shows it (1.6% at ss_cold against 0.25%).

Runs that start from zero with `uic` also took over 12 us to settle: the error-amplifier core overshoots at start-up and its loop crosses unity at only 44 kHz. The rate benches therefore start from the operating point with VC at 0.6 V, and only the startup bench starts from zero.

## Trim ladder operating points

The 128 operating points of core, resistor and steering each need gmin stepping, about 4.5 s each alone and over 9 s with eight runs sharing the machine, so the first sweep under sign-off hit its 20-minute limit at tt and ss_cold. The limit is now 50 minutes. A DC sweep of the code was no faster, and with raised iteration limits it carried over onto a false solution of 7 uA. Codes that land on the core's false high-current point (codes 124 and 127 at tt in one run) are solved again with a neighbour's node voltages as nodesets; at ff_hot code 126 still stays on it, so that corner gives no value yet.

## Start-up bench vectors

The startup deck measured its reference run with vectors that lived in the first run's plot, so every run ended with "no such variable". The first run's results are now kept in the constants plot before the second run.

# Second cut: new comparator, Kelvin-tap core, drawn core

## Comparator thresholds

The comparator study's arrangement R (VL) and D (VH) were rebuilt on their own block benches, each with the PMOS half on a regulated local rail. Three attempts on VL and seven on VH are recorded in the block notes. The recurring failures were rail loops that rang after each crossing (a pass gate as the dominant pole, 15 to 46 degrees of margin), a slow setpoint loop kicked by every crossing into the next one, a setpoint current from a short mirror whose drains followed VDD (30 mV of rail over the supply), and device margins lost at one temperature end when a width was changed for the other. The rail node is now the dominant pole in both cells, the setpoint is a copy of the sensing stack on the tap, and both thresholds meet every comparator row on the schematic at the nine points.

## Comparator bench speed

The first comparator bench found the DC crossing with DC sweeps of VC, which took minutes a point and, with a triangle source, handed the sweep variable to the B-sources' time. The crossings now come from slow ramps (comparator_offset, about 3 s a run), ten times faster, and the triangle is enabled for the transient only.

## Probes on the phase net

The flip and startup benches first probed v(up), a node that does not exist at the bench level, and every measure on it failed. They now probe the macro's net, v(xleytherm.up).

## Rate with the new comparator

With the new comparator the schematic macro ran at 384 kHz at tt on the 2 pF integrator, and the extracted core at 353 kHz. The comparator draws about 139 fC from VC a half period (comparator bench at tt) and, once drawn, lags about 195 ns in sum, so about 40% of the period is not the integration. osc at tt on the extracted core with five and four 250 fF units gave 485.9 and 552.0 kHz, and the integrator is now six 200 fF units (1.2 pF): 497.95 kHz.

## Lag of the drawn comparator

The extracted core lags about twice as long as the schematic (lag_l_ns 102 and lag_h_ns 94 at tt, 27 C in the macro, against 64 and 46 on the schematic block benches). The wiring on the high-impedance main outputs (34 fF on threshold_high's, 26 fF on threshold_low's) is the largest term. The conversion therefore carries the macro's own lag, measured by the macro_lag bench on the extracted core with res_xhigh_po restored, and not the schematic comparator bench's. The comparator rows themselves still run on the schematic blocks, because the thresholds are not drawn as separate cells.

## Whole-circuit oscillation with a capacitor on E1

A 10 pF gate capacitor on E1 raised the core loop's margin on the core_loop bench to 46.6 degrees at every point, but the whole circuit at tt, 27 C then oscillated at about 600 kHz with a growing swing on the string and PCAS. core_loop breaks only the PBIAS loop and showed no second crossing. The capacitor was removed (ss_cold, 125 C stays at 43.6 degrees, open), and a whole-circuit osc run is now part of proving any change to the core.

## trim_error on the schematic core

trim_error first built its deck with the schematic leytherm_core and schmitt after signoff's netlist, so it simulated the schematic core although the macro was listed with its layout, and trimmed to code 39 with 3.9 steps of residue (the schematic runs at 565 kHz where the extracted runs at 498 kHz). The whole-circuit deck now takes leytherm_core from signoff's netlist when it is there, and the bench lists the drawn core. The extracted netlist names its res_xhigh_po devices by the fixed-width wrapper (res_xhigh_po_0p35), which the restoration refused; it now rescales those as well.

## CI time

The first cut's CI took 53 minutes, and the extracted core makes each whole-circuit transient about 1.7 times slower (155 s against 90 s at tt for 22 us at a 2 ns step). The rate benches now step at 5 ns (0.2% off the 2 ns rate, 2.1 times faster), run only as long as six periods need, trim_error runs its three offset cases side by side and trims once a case, and the flip bench reads six flips instead of ten.

A hosted CI run of the cut with the nine-times sink mirror ended in SIGNOFF FAIL on the macro's spec check after 76 minutes, where the local clean-clone run of the same code had ended OPEN; the part of that log that could be read shows only the verdicts. In the local run trim_ladder's ff_hot run took 42.2 of its 45 minutes and supply's ss_cold run 28 of its default 30, so a time-out on a slightly slower machine is the likely cause, though it was not seen. Both benches now have hang guards of twice their longest local run (90 and 60 minutes). In the next clean-clone run supply's ss_cold run took 29.5 minutes.

## VH setpoint slow after power-up

The startup bench at ss_cold, -40 C on the extracted core gave OUT 265% off the forced run's rate after the ramp: until about 34 us the VH threshold reset the latch at VC near 0.55 V, so the macro ran a short cycle between 0.37 and 0.55 V. The VH rail's setpoint (VPREF) stayed near 0.65 V while the gate node of its mirror (PDL, two pfet_01v8_lvt w=40 l=20, about 13 pF of gate) was pulled up with VDD during the ramp and then discharged by one IB copy, about 0.1 uA, which takes some 20 us. On the schematic the same point gave 11.1%.

Smaller mirror devices at the same W/L fix the start-up but take the rail setpoint's headroom at 1.62 V. With w=10 l=5 the startup bench gave 0.26% (schematic, ss_cold, -40 C), but core_supply_sensitivity on the drawn core rose to 0.82% at ss_cold (limit 0.5%, 0.39% before). With w=20 l=10 start-up gave 0.37% and core_supply_sensitivity 1.17% at ss_cold, where the rate at 1.62 V ran 1.2% above the rate at 1.8 V. A third attempt kept the mirror and added a start-up pull-down on PDL (an nfet gated by a node that a weak pfet on VPREF pulls up against an IB copy). It passed DRC, LVS and core_supply_sensitivity (0.44% at ss_cold), but the detector only pulled up during the ramp, before IB arrived, and lost to the IB copy afterwards, so the startup bench still gave 258% at ss_cold, -40 C. The cell keeps w=40 l=20 without the pull-down, and the startup_out_rate row stays open at ss_cold. A detector whose trip tracks VDD minus the setpoint at every corner is the next step.

## Error after trim

Three attempts on the conversion's comparator terms, each trim_error at tt, 125 C on the extracted core with res_xhigh_po restored:

1. The macro's crossing-to-edge lag sum (about 194 ns) with the schematic comparator's charge (139 fC): +10.2 C for the nominal die, 14.9 C worst. The measured ratio of the 125 C and 27 C rates was 0.94% above the conversion's.
2. The same lag with the charge that the macro's rate at code 64 implies at each temperature (160 to 161 fC): 0.005 C for the nominal die, -5.25 C worst (core offset +3 sigma with -0.45 step of residue).
3. Lag and charge fitted to the macro's rates at codes 32, 64 and 96 (134 to 144 ns and 200 to 210 fC, residual under 0.085%): -4.24 C worst at tt, 125 C in a single-bench run. The fit also brought trim_ladder's confirmation at tt from 2.21% to 0.25%.

In the clean-clone CI run the row reads -11.89 C at ff_hot, 125 C for the nominal die, 4.21 C at ss_cold, 125 C and -4.51 C at tt, 125 C. At ff_hot the die runs 43% fast and trims to code 7, and at ss_cold to code 119, far from the codes at which the typical terms were fitted, and the lag takes a different share of the period at each corner. The core offset (274.5 uV sigma) alone moves a 125 C reading by about 2 C at 3 sigma, more than the issue's 1.45 C for a pure PTAT rate, because the lag dilutes the PTAT slope.

## Trim range with the lag in the period

With a 0.5% step R(0)/R(64) is 1.376, which would lower the rate 27.3% without a comparator, but the lag does not scale with R and code 0 reached only 23.1 to 24.4% below code 64 (trim_ladder at tt). The string now grows 0.53% a tap (R(0)/R(64) = 1.403): 25.2 to 26.2% down and 31.1 to 33.2% up, with a largest step of 0.48% (CI run). core_op keeps 68 mV of headroom at ss_cold with the smaller R at code 127.

## Operating points on the restored netlist

With res_xhigh_po restored at -40 C, trim_error's read at tt stopped on ngspice's "out of range for ^" from an extracted xhigh resistor's body during dynamic gmin stepping, although true gmin stepping then reached the right point (410.5 kHz, against 410.0 kHz from macro_lag). The whole-circuit session now accepts that one note, and a core left off still gives no OUT edges and stops the run.

## Start-up reference at tt, -40 C

In the CI run the startup bench's reference operating point at tt, -40 C sat 2.2 mV off amplifier balance (string 59.07 mV), over the bench's own 1 mV check, so ptat_startup and startup_out_rate get no value there. The harness's core nodesets are 27 C values, and a nodeset that follows the temperature is the first thing to try. Not yet worked on. In the clean-clone CI run of commit 18f1d46, with the non-overlapping steering phases and no change to the nodesets, the same point passed its check (string 59.18 mV) and the bench read 0.038% and 0.107% there.

## Flip probes on the extracted core

The flip bench's probes xcore.xsteering.po and xcore.xsteering.no did not exist in the extracted netlist, which names those nets xsteering_po and xsteering_no, so the bench stopped with "no such vector". It now probes the extracted names and runs only on the drawn core.

## Supply: the steering phases overlapped at the VL decision

The first supply deck integrated trapezoidally at the default reltol with a 5 ns step and read 0.35% (tt), 0.10% (ss_cold) and 0.19% (ff_hot). That integration reads the rate about 0.3% low, by a different amount at each supply. The supply bench now runs each supply in its own ngspice at a 1 ns step and reltol 1e-4, where gear and trapezoidal integration agree within 0.005% (tt, 27 C, after the fix below), and reads eight periods from the fourth edge. On the macro as it then stood it gave 0.6816% (tt), 0.3451% (ss_cold) and 0.6882% (ff_hot) at 27 C, against 0.5%.

The core current, the taps and the ramp slope did not move with VDD. VC did: at tt it stepped up by 5.7 mV at 1.62 V and 8.4 mV at 1.98 V within 1 ns of each VL decision, and by under 1 mV at VH. The latch drove UP from QB and UPB from Q through one inverter each, so at the VL decision UP rose about 0.7 ns before UPB fell. For that time both sink switches were on, and the sink's dump node, which its follower holds near VH, shared charge with VC through NO (DUMPN fell from 0.80 V to 0.54 V at 1.62 V and to 0.43 V at 1.98 V). More VDD gives the switches more overdrive, so more charge reached VC and the period shortened. At the VH decision VC and DUMPN sit close together, and the same overlap moved VC by under 1 mV.

UP and UPB now come from Q and QB through two inverters each. Q and QB of the NOR latch are never high together, so each steering pair breaks before it makes: the falling phase crosses mid-rail 54 to 199 ps before the rising one (latch bench, nine points and both supply ends, against -80 and -99 ps for the old drivers at tt, 27 C). In a copy of the old extraction with the two inverters added by hand, VC's step at the VL decision became -1.0 to -1.4 mV over the supply (tt, 27 C). The supply bench on the redrawn core gives 0.2814% (tt), 0.1369% (ss_cold) and 0.2545% (ff_hot). What is left is mostly the comparator's lag, which falls with VDD (about 2 ns at VL and 1.3 ns at VH over the range at tt).

Without the extra charge the macro runs about 0.6% slower at tt (496.6 kHz at 1.8 V on the supply bench), and the conversion's lag and charge were fitted again with macro_lag (137.2 ns and 205.3 fC at 27 C, residual under 0.12%).

## Lag and charge of the conversion on converged numerics

After the latch change, macro_lag at its 5 ns step fitted 137.2 ns and 205.3 fC at 27 C, where the earlier fit had 141.9 ns and 201.4 fC. Removing the overlap should add about 4.6 fC a half period and leave the lag within a fraction of a nanosecond, and fits of the same 5 ns rates over other code sets gave lags from 137 to 142 ns, so the split between lag and charge was set by integration error. With those constants trim_ladder_confirmation read 0.33% at tt against 0.25%. macro_lag and the trim ladder's confirmation transients now run at a 1 ns step and reltol 1e-4, as the supply bench does. The fit gives 143.3, 146.3 and 149.1 ns and 205.9, 200.9 and 199.0 fC at -40, 27 and 125 C (residual under 0.092%), and the confirmation at tt reads 0.180%.

## Untrimmed samples stopped on a res_xhigh_po error

With the redrawn core two of the 30 untrimmed samples stopped before the transient: the first plain Newton step of the operating point took an extracted res_xhigh_po body out of its range ("out of range for ^"), and ngspice reported it as an error before gmin stepping found the point. The untrimmed deck now goes straight to gmin stepping (`noopiter`). Two samples that had run before gave the same rate to ten digits that way.

## Untrimmed spread on the schematic

The untrimmed bench first ran the extracted core, which signoff hands to every whole-circuit deck, although the row names the schematic. It is now a command bench that lists the leaf cells and leaves leytherm_core out, so it builds the macro from the schematic core and schmitt. It starts from the operating point with VC at 0.6 V and the latch set to UP low, because a balanced latch can sit still in a noiseless transient. It reads eight periods from the second OUT edge at a 1 ns step and reltol 1e-4, and scales each rate by the nominal schematic rate before the datasheet conversion at code 64, whose slope at 27 C is 0.240%/K. So 4 C of reading sigma allows 0.96% of rate sigma.

To find the shares, a probe deck ran 30 mismatch samples of the schematic macro at tt, 27 C (res_xhigh_po not restored). It read the rate over eight periods after 12 us, the core current, the source and sink currents on the ramps, the ramp slopes, the taps and VC's extremes, and split the period's log into its terms:

| Term | Sigma of the period's log |
|---|---|
| Whole rate | 1.19% (563.8 kHz mean) |
| Core current | 0.41% |
| Source copy against the core | 0.15% |
| Sink copy against the core | 1.10% (sink current 2.2% sigma) |
| Integrator and wiring capacitance | 0.10% |
| Divider taps | 0.11% |
| Swing beyond the taps (comparator offsets, lag and charge) | 0.68% (2.3 and 2.2 mV sigma of overshoot at VH and VL) |

The terms add to the whole within 0.01%. The swing term is mostly the comparator's offsets: the comparator_offset rows' 2.04 and 2.09 mV sigma (10 samples, last CI run) give 2.9 mV on a 450 mV swing, 0.65%, against 3.2 mV (0.70%) of overshoot sigma in the probe. That leaves about 1.2 mV, some 0.27% of rate, for the lag and the charge drawn from VC. The two come from different samples, so this split is an estimate. The same probe read the rate from the second OUT edge within 0.009% of the rate after 12 us in every sample, which is why the bench now reads from the second edge.

The sink was the cause. Its NMOS mirror (XMNB, XMNS, nfet_01v8 w=10 l=4 at 0.8 uA) runs near weak inversion, where its threshold mismatch reaches the current almost undivided. Both devices are now w=30 l=12, the same W/L and so the same headroom at VL, with nine times the area. On an operating-point bench of the steering cell (30 seeds, tt, 27 C) the sink against the source went from 1.43% to 0.62% sigma. The steering bench at the nine corner and temperature points gives a systematic sink-to-source error of +0.01 to -0.09% (-0.13 to -0.23% before), with -0.62% at ss_cold, 27 C and -0.66% at tt, 1.62 V, as before the change. Its waveforms at ss_cold, -40 C and ff_hot, 125 C show NS flat over the whole window.

The quad was first placed in a row of its own, two bands away from its cascodes. The drawn core's core_supply_sensitivity then read 0.839% at ss_cold and 0.523% at tt (schematic 0.119% at ss_cold). Moved under its cascodes in the sink group, with a tap bar between its lines for Magic's LU.2, it reads 0.453% (tt), 0.256% (ss_cold) and 0.444% (ff_hot), and the core is 43904 um2 (40974 um2 before the change).

The untrimmed bench itself (`signoff sim` at tt, 30 samples) read 5.12 C (rate sigma 1.21%) on the macro before the change and 3.57 C (0.85%) after it; in that second run the first 12 samples still read after 12 us. What remains is mostly the comparator's swing beyond the taps and the core amplifier's offset.

The drawn core changed with the quad, and its comparator with it: macro_lag at tt now gives crossing lags of 107.6 ns (VL) and 89.9 ns (VH) at 27 C, against 102.5 and 96.1 ns before, and the rate at code 64 fell from 496.96 to 494.54 kHz. The conversion's lag and charge were fitted again: 128.6, 138.9 and 148.5 ns and 221.5, 210.8 and 204.0 fC at -40, 27 and 125 C (residual under 0.087%).


In the clean-clone CI run of this change, error_after_trim at ss_cold, 125 C read 5.51 C (the core offset -3 sigma case with 0.72 steps of residue; nominal die 2.47 C), where it read -3.01 C before, so the row no longer holds at ss_cold. The crossing lags moved by under 7 ns, while the fitted lag at -40 C moved by 15 ns and the charge by 16 fC. That suggests the fit's split of lag and charge moved most of the curve, but it was not tested, and the fit has not been reworked.

## Trim error on unsteady rates

macro_lag over codes 8, 32, 64, 96 and 120 at tt gives 130.43, 139.20 and 147.62 ns and 219.84, 210.88 and 205.76 fC at -40, 27 and 125 C, within 2 ns and 2 fC of the 32-to-96 fit. The periods bend away from any line in 1/I by up to 0.13%, 0.10% and 0.21%, which two constants cannot follow. The conversion now carries the wider fit, because the trim takes dies to codes 5 to 122 at the corners (trim_error below). With the last CI run's trim ladder rates, the confirmation at tt would read 0.243% with these constants, against 0.252% with the old ones. The trim ladder was not run again for this.

trim_error's numerics were also off. Its rates came from 5 ns steps at the default reltol. At code 64, 27 C they read 0.21% (tt) and 0.34% (ff_hot) above converged runs of the same restored netlist (macro_lag at 1 ns; 5 ns at reltol 1e-5), and trims from code 64 missed their targets by up to 1.12 steps (-1.12 steps for the ff_hot die, 0.72 for one ss_cold case). The commit that made this change gave 0.28% and 0.51%, which compared against the unrestored netlist. At reltol 1e-4 the ff_hot rate still wandered by 0.3% from one 4-period window to the next. That run gave -5.88 C at ff_hot, 27 C, a point that had held. At reltol 1e-5 five windows agree within 0.001%, and agree with 1 ns and 2 ns runs within 0.01%.

trim_error at 5 ns and reltol 1e-5, with the wider fit (signoff sim, nine points), reads -2.37, 1.00 and 4.74 C at tt, -3.48, 1.65 and 3.88 C at ss_cold, and 2.53, -1.96 and -9.60 C at ff_hot, at -40, 27 and 125 C. ss_cold, 125 C holds again. Both changes went in together, and old constants with the new numerics were not run, so the share of each is not known. The ff_hot die still trims to code 8 with a residue of -0.73 steps. The trim knows only the typical lag and charge; why its prediction misses at ff_hot was not tested. The clean-clone CI run of this change gives the same nine figures, and trim_ladder_confirmation reads 0.243% at tt.

## Untrimmed spread over 60 samples

The specification's untrimmed row reads one draw of 30 samples (seeds 1 to 30), and a sigma over 30 samples carries about 13% of standard error. A draw of 30 from other seeds read 4.5 C against the limit of 4 C, so the project row untrimmed_spread_60 reads the same bench over seeds 1 to 60. On this circuit it gives 3.76 C (rate sigma 0.90%), from 3.56 C on seeds 1 to 30 and 3.96 C on seeds 31 to 60 (`signoff sim` of the untrimmed bench at tt, 60 samples). The row holds, with little room.

To find where the spread lives, we switched off the mismatch of one group of cells at a time with mult=1e6 on their devices, which scales only the mismatch term and leaves every other draw alone, and ran the untrimmed deck again on the same seeds (scratch runs at tt, not committed). The table gives the RMS change of each sample's rate.

| Mismatch switched off | Samples | RMS change of rate | Rate sigma of those samples, before and after |
|---|---|---|---|
| Comparator: threshold_low, threshold_high, comparator_bias, sr_latch | 30 (seeds 1 to 30) | 0.76% | 0.85% and 0.50% |
| ptat_core and trim_resistor: transistors, pnps and res_xhigh_po | 23 | 0.33% | 0.82% and 0.79% |
| steering, integrator and divider | 30 (seeds 1 to 30) | 0.36% | 0.85% and 0.81% |

The comparator carries most of the spread, as its open offset rows suggest, and the core and the steering each move a sample by less than half as much. With the comparator's mismatch off the mean rate also falls by 0.35%. Over 23 to 30 samples each share is known to about 15%.

We first tried the core, because it is not drawn. An operating-point probe of the core alone (core_op's deck at code 64, a unit copy without mismatch on PBIAS, 30 samples) gives 0.79% of copy current sigma. Switching groups off there gives shares of 0.40% for the two branch units, 0.39% for the amplifier pair, 0.35% for the resistor, 0.29% for the amplifier loads and 0.15% for the pnps. Most of the resistor's share is the res_generic_po string, which has a mismatch term (12% um) in the kit's combined models that signoff loads. The whole macro moves its rate by 0.92% for 1% of core current (the fixed section's res_xhigh_po shortened by 1% of the nominal R took the nominal schematic rate from 562.31 to 567.42 kHz). Without the res_generic_po string the probe's groups predict about 0.65% of rate from the core, against the 0.33% that the macro shows with the same devices switched off. We did not find why the two differ.

Two core changes were run on the probe and not adopted:

- Both branches and both amplifier loads at four units' area, as four w=12 nf=2 l=20 in series with each finger at the unit's width: 0.66% of copy current sigma over 5 samples. core_amp_error read 73.5 uV at tt, 125 C against 50 uV, and the mean copy current of those samples was 2.1% higher, probably because a stack of four no longer matches the two-device copies and the bias unit. That was not isolated.
- The fixed section's res_xhigh_po at w=4 instead of w=1: the resistor's share went from 0.35% to 0.30% (17 samples), because the res_generic_po string carries most of it.

With the core at about a third of the macro's spread, neither could take the row down by more than a few percent, so the circuit stays as it was. A real gain needs a comparator with less offset. The three resizing attempts in VL threshold (threshold_low) and VH threshold (threshold_high), Offset margin, each failed a lag or charge row.
