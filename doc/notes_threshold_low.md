# VL threshold (threshold_low)

## Design

The cell is a threshold-compensated inverter at VL = VREF/3. The replica (M3, M4 with M7, M8 on Vg) sits on the divider tap and sets Vg, and the main (M1, M2 with M5, M6 on Vg) is an exact copy of it that watches VC, so the main output equals Vg when VC equals the tap. The native NMOS (M2, M4, w=4 l=0.9) is the strong half, throttled by the long M6 and M8 (nfet_01v8 w=4 l=20), and a regular pfet_01v8 (w=48 l=1.5, 72 um2) senses with its gm. M5 and M7 (pfet_01v8_lvt w=8 l=0.5) stay in deep triode and only degenerate the sensing device. A PMOS cascode with its gate at VSS sits on each sensing drain, which takes M1's large drain capacitance off the main output.

The PMOS half runs from a local rail. The rail is a flipped voltage follower whose follower is a half copy of the replica's PMOS half, gated by the tap and biased with one IB, so the rail settles where the replica carries twice IB, whatever VDD is. The rail node carries 2 pF of MIM as the loop's dominant pole, and a series 2 pF MIM and 270 kOhm res_xhigh_po on the pass gate keep the loop's DC gain while setting its gain near 1 MHz.

The main output's load is an NMOS follower from the rail whose gate sits one VGS above Vg. Its current falls as the sensing current rises, so the main draws a constant rail current right up to the decision, and it bounds the output about 100 mV below Vg before the crossing. The replica carries the same follower, and a matched diode on each side keeps the currents into the main output and into Vg equal. The main gain near the tap is about 13.

The second stage compares the main output with Vg through an NMOS lvt pair with PMOS diode loads, so its swing is a few VT and its delay does not depend on VDD. Its Vg input sits on a diode. A current comparison then charges one node up to an NMOS threshold, which fires a small NMOS whose drain drives the output inverter. Every bias comes from IB.

| Port | Use |
|---|---|
| VDD, VSS | supply, ground |
| VC | integrator node, gates of M1 and M2 only |
| VTAP | divider tap, gates of M3, M4 and the rail follower only |
| IB | 0.25 uA PTAT into an NMOS diode (pin at 0.51 to 0.63 V over the nine points) |
| OUT | high while VC is below VL |
| VGD, VG | replica output and Vg, joined above (MIM on VG) |
| PGD, PG | rail loop: follower drain with its R-C (drive side) and pass gate (sense side), joined above |

## Results

Block bench threshold_low (benches/threshold_low.sp) at each corner's own supply, lag averaged over the second and third firing crossings. The supply terms compare runs at 1.62 and 1.98 V at the same point. The DC sweep steps 10 uV, so a supply term of 0.0000 means the two crossings fell on the same step.

| Point | cross_l_mv | cross_l_supply_mv | lag_l_ns | lag_l_supply_ns | charge_l_fc | current_l_ua |
|---|---|---|---|---|---|---|
| tt -40 C | -0.0158 | 0.0000 | 69.43 | 1.047 | 69.68 | 2.073 |
| tt 27 C | -0.0166 | 0.0000 | 64.00 | 0.763 | 71.29 | 2.653 |
| tt 125 C | -0.0181 | 0.0005 | 60.51 | 0.483 | 76.12 | 3.430 |
| ss_cold -40 C | -0.0285 | 0.0000 | 73.37 | 1.116 | 68.25 | 2.008 |
| ss_cold 27 C | -0.0292 | 0.0000 | 67.97 | 0.848 | 70.01 | 2.571 |
| ss_cold 125 C | -0.0207 | 0.0000 | 64.03 | 0.442 | 75.16 | 3.297 |
| ff_hot -40 C | -0.0019 | 0.0000 | 67.06 | 1.000 | 70.76 | 2.141 |
| ff_hot 27 C | -0.0028 | 0.0000 | 61.52 | 0.610 | 72.20 | 2.743 |
| ff_hot 125 C | -0.0047 | 0.0000 | 57.50 | 0.577 | 76.94 | 3.672 |

The temperature terms against tt come from benches/threshold_low_share.py on the same run.

| Corner | Lag share deviation | Charge change |
|---|---|---|
| ss_cold, -40 C | -0.0028 % | -0.147 fC |
| ss_cold, 125 C | -0.0601 % | +0.318 fC |
| ff_hot, -40 C | +0.0082 % | +0.177 fC |
| ff_hot, 125 C | -0.0704 % | -0.094 fC |

The DC crossing moves at most 0.0085 mV from 27 C to either end at any corner. The current includes IB, which the bench draws from VDD.

At tt, 27 C run at the supply ends (same bench, `--at vdd=1.62,1.98`) the cell gives:

| Supply | cross_l_mv | lag_l_ns | charge_l_fc | current_l_ua |
|---|---|---|---|---|
| 1.62 V | -0.0166 | 64.38 | 71.02 | 2.625 |
| 1.98 V | -0.0166 | 63.62 | 71.43 | 2.689 |

Ten mismatch samples (threshold_low_offset, tt, 27 C, seeds 1 to 10) give 0.577 mV sigma. The same deck over seeds 1 to 30 gives 1.30 mV sigma with a worst sample of -3.85 mV, so the ten-sample figure is on the low side of what the cell does.

Loop margins by Tian's method (threshold_low_loop, the lower of VC mid-window and VC at the tap) are 73.6 to 77.6 degrees for the replica loop (unity gain 0.97 to 1.14 MHz) and 63.4 to 74.1 degrees for the rail loop (0.87 to 1.15 MHz) over the nine points. Run again at 1.62 and 1.98 V at every corner and temperature, the lowest margins are 73.6 degrees (replica loop, ff_hot, -40 C, 1.98 V) and 62.9 degrees (rail loop, ss_cold, -40 C, 1.98 V). The Bode plots at ss_cold, -40 C and ff_hot, 125 C show a single unity-gain crossing for each loop, and at the -180 degree crossing the rail loop's gain is about 40 dB down.

From all nodes at zero with a 10 us VDD ramp (threshold_low_startup), OUT is correct from 20 to 40 us on both sides of VL at ss_cold, tt and ff_hot. Vg is within 1 mV of its operating point after 16.98 us at ss_cold, 15.49 us at tt and 14.38 us at ff_hot, and at 20 us Vg and the rail are within 0.14 mV of it.

Crossings outside the corners, run once from a scratch configuration:

| Run | cross_l_mv | lag_l_ns | lag_l_supply_ns | charge_l_fc | current_l_ua |
|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, res and cap typical | -0.0248 | 73.53 | 1.067 | 68.37 | 2.008 |
| ff, 125 C, 1.62 V, res and cap low | -0.0047 | 58.08 | 0.577 | 76.71 | 3.507 |
| ss, res and cap low, 1.62 V, -40 / 27 / 125 C | -0.0296 / -0.0306 / -0.0225 | 73.61 / 67.76 / 63.08 | 1.024 / 0.739 / 0.525 | 68.52 / 70.21 / 75.45 | 2.007 / 2.570 / 3.294 |
| ff, res and cap high, 1.98 V, -40 / 27 / 125 C | -0.0002 / -0.0009 / -0.0024 | 66.63 / 61.44 / 58.75 | 1.016 / 0.797 / 0.489 | 70.36 / 71.90 / 76.56 | 2.142 / 2.744 / 3.674 |

## Drive devices

M5 and M6 are exact copies of M7 and M8. Over the nine points the DC crossing then stays between -0.029 and -0.002 mV. We also tried M6 at half length (l=10) with a 2:1 main (M1, M5 and the cascode doubled, two natives). That main crossed 1.64 to 3.97 mV below the tap and moved up to 1.33 mV with temperature at one corner (tt: -2.71, -3.57, -2.24 mV at -40, 27, 125 C), so it was dropped. In that try the main's follower load and its matching diode stayed single, so the main output got half the load current it needed. With those doubled as well (a true 2:1 main apart from M6), the main crossed 0.87 to 1.20 mV above the tap, and the crossing moved at most 0.072 mV from 27 C to either end. Its temperature terms were worse than the exact copy's, though, so it was dropped too:

| Point | cross_l_mv | lag_l_ns | lag_l_supply_ns | charge_l_fc | current_l_ua |
|---|---|---|---|---|---|
| tt -40 / 27 / 125 C | 1.054 / 1.025 / 0.962 | 73.47 / 66.43 / 60.93 | 0.947 / 0.666 / 0.850 | 138.7 / 141.5 / 151.5 | 2.47 / 3.17 / 4.08 |
| ss_cold -40 / 27 / 125 C | 1.202 / 1.171 / 1.099 | 77.48 / 70.16 / 65.71 | 0.902 / 0.844 / 0.657 | 135.1 / 139.0 / 149.2 | 2.38 / 3.05 / 3.89 |
| ff_hot -40 / 27 / 125 C | 0.964 / 0.927 / 0.866 | 70.68 / 64.30 / 57.11 | 1.041 / 0.484 / 0.718 | 141.4 / 143.2 / 153.5 | 2.56 / 3.29 / 4.35 |

Its lag share deviation reached -0.224 % at ff_hot, 125 C and +0.139 % at ss_cold, 125 C, and its charge change -1.15 fC at ss_cold, -40 C, all over their limits. The doubled main halves neither the lag nor the charge spread, because its output capacitance and its gate area on VC double with its current. M5 at half length would need l=0.25, below the lvt device's smallest length.

## Attempts

**Attempt 1, arrangement R rebuilt.** Sensing pair w=48 l=1.5 without cascodes, a mirror-and-Miller rail regulator sensing a copy branch, the same follower load, and a second stage with a PMOS mirror into a high-impedance node. At tt, 27 C it crossed 0.013 mV from the tap but lagged 139 ns, moved 9.9 ns over the supply and drew 2.2 uA. The rail loop had 15 degrees of margin with VC at the tap and rang by 45 mV after each crossing, and the second stage had to slew its output 1.1 V from VDD. A diode-loaded second stage and the cascodes brought the lag to 62 ns, but the rail loop still showed a resonance near 1.8 MHz and 18 to 49 degrees of margin.

**Attempt 2, follower rail with a slow setpoint loop.** A flipped voltage follower drove the rail and a slow loop set its reference from the copy branch. Both loops had margin, but the rail still moved 15 mV after each crossing because 0.5 pF on the pass gate kept the follower near 1.3 MHz, and every excursion kicked the slow loop, whose time constant near 1 us carried it into the next firing crossing (lag 81 ns at tt, 27 C).

**Attempt 3, the design above.** The follower itself became the setpoint (a copy of the sensing stack on the tap), with no slow loop. With 510 kOhm in the pass-gate R-C every figure met its limit (lag share deviation at most 0.073 %, lag over the supply at most 1.21 ns) but the rail loop had 36 to 46 degrees. At 270 kOhm the margin is at least 63 degrees and the figures are those above. The lag share deviation at 125 C moved from 0.003 % to -0.070 % with that change, so the rail's dynamics still reach the lag. That is the term with the least margin.

## Failures and fixes

- The rail loop rang near 3 MHz when its pass gate was the dominant pole. The sensing devices put about 1 pF of gate-source capacitance between the rail and the 290 kOhm tap, so the tap is not an AC ground there. The rail node is now the dominant pole.
- A DC sweep hands its sweep value to `time` in B-sources, so the triangle source turned VC into a triangle of the sweep variable. The bench enables the triangle only for the transient.
- The pass-gate R-C first had res_xhigh_po between the gate node and the MIM. At DC that node floated and the behavioural body settled at -6.5e14 V, with the rail at 3 V. The MIM is now on the gate side and the resistor goes to VSS.
- The first fine DC sweep after the operating point could start on a stale state and report the crossing 1 mV early. The bench sweeps down to OUT high first and takes the last crossing.

## Offset margin

The row comparator_offset_low asks for at most 2 mV of sigma over ten mismatch samples at tt, 27 C. The comparator_offset bench (`--samples 10`, seeds 1 to 10) gives 2.04 mV, and the second draw (`--seed 2`) gives 1.13 mV. We wanted 1.5 mV or less on both draws, so we first looked for the pairs that carry it.

| Sample (seed 1) | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| cross_l_mv | 2.11 | 2.41 | 2.00 | 0.86 | -2.31 | -1.70 | 0.28 | 3.30 | -1.55 | -1.51 |

**Contributions.** `mult` on a kit device scales only its mismatch term, so we set mult=1e6 on one group at a time in a scratch copy of the cell and ran the same ten samples again. The draws of the other devices do not move, so the change of each sample is that group's share of it. The table gives the RMS of those changes.

| Group | Devices | RMS share (mV) |
|---|---|---|
| Sensing pair | xm3, xm1 (pfet_01v8 w=48 l=1.5) | 0.88 |
| Second-stage pair | xs2a, xs2b (nfet_01v8_lvt w=2 l=1) | 0.83 |
| Throttle pair | xm8, xm6 (nfet_01v8 w=4 l=20) | 0.52 |
| Gain-stage NMOS mirror | xgnd, xgns (nfet_01v8 w=1 l=2) | 0.51 |
| Second-stage diode loads | xs2da, xs2db (pfet_01v8 w=2 l=2) | 0.46 |
| Gain-stage PMOS mirror | xga, xgb | 0.37 |
| Follower clamps and their diodes | xfr, xfm, xsgn, xsgm, xdgn, xdgm | 0.36 |
| Degeneration pair | xm7, xm5 | 0.18 |
| Native pair, cascodes, rail and bias | xm4, xm2, xca3, xca1, rail devices | 0.02 or less |

No single pair dominates. The second stage and the gain stage together carry about as much as the sensing pair, because the main gain at the crossing divides their offset by only about 6.

**Attempts.** Every attempt changed both thresholds at once, so the comparator figures below are for the pair of cells. Each was checked on comparator_offset (seeds 1 to 10) and on the comparator bench at tt, ss_cold and ff_hot at -40, 27 and 125 C.

| Attempt | VL changes | cross_l sigma, seed 1 / seed 2 (mV) | What failed |
|---|---|---|---|
| 1 | second-stage pair w=4 l=2, its diode loads and the PMOS mirror w=4 l=4, NMOS mirror w=2 l=4 | 1.61 / not run | lag_l 100 to 132 ns (66 ns before at tt, 27 C), comparator_lag_supply 3.98 ns at ff_hot, -40 C, comparator_charge -3.55 fC at ss_cold, -40 C |
| 2 | second-stage pair w=4 l=2, xm8 and xm6 w=8 l=20 | 1.62 / 0.95 | comparator_lag_share +1.87 % at ss_cold, 125 C, through the VH changes |
| 3 | as attempt 2 | 1.62 / 0.95 | comparator_lag_share +2.45 % and comparator_charge -3.77 fC at ss_cold, through the VH changes |

Single changes screened at tt, 27 C on the same benches show where the lag goes. The larger diode loads and mirrors alone took lag_l from 66 to 102 ns and only brought the sigma to 1.94 mV. The larger second-stage pair alone gave 1.70 mV and 76 ns. A wider throttle pair (xm8, xm6 w=8) cost no lag (62 ns) but gained little (1.96 mV). Lengthening the sensing pair to l=3 (with xm3f) doubled the charge drawn from VC (136 fC against 70 fC). Swapping the second-stage pair to nfet_01v8 at the same size left the tail node at 78 mV at tt, 27 C, and the sigma rose to 2.19 mV.

So the VL cell can reach about 1.6 mV with the larger second-stage pair and throttle pair, at about 6 to 8 ns more lag. None of the three attempts kept every comparator row together with the VH changes, so the cells stay as they were and the row stays open. A lower offset at VL needs more main gain at the crossing rather than larger devices, because most of the spread comes from behind the main stage.
