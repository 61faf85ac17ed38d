# VH threshold (threshold_high)

threshold_high decides when VC has risen past VH = 0.8 V. It is the threshold-compensated inverter of the reference circuit (Section IV.A of the current-integrator paper). A replica inverter M3, M4 on the tap is servoed through the feedback pair M7, M8 so that its output sits at Vg, and the main inverter M1, M2 with its drive devices M5, M6 on Vg is an exact copy of the replica, so its output crosses Vg when VC crosses the tap. The PMOS half runs from a local rail VP that a small regulator holds off VDD. A second stage compares the main output with Vg, and a gain stage and a minimum inverter give OUT at VDD logic levels. Every bias comes from the 0.25 uA in IB.

## Ports

| Port | Use |
|---|---|
| VDD, VSS | supply, ground |
| VC | integrator node, gates of M1 and M2 only |
| VTAP | VH tap, gates of M3, M4, M9 and the two bias cascodes only |
| IB | bias current in, 0.53 to 0.64 V over the corners |
| OUT | high while VC is above VH |
| VGD, VG | replica loop: replica output (drive side) and Vg with its 3.2 pF of MIM (sense side) |
| VPD, VP | rail loop: pass device drain (drive side) and the rail with its 2 pF of MIM (sense side) |

The level above joins VGD to VG and VPD to VP. The subcircuit line is `threshold_high VDD VSS VC VTAP IB OUT VGD VG VPD VP`.

## How it works

**Replica and main.** At VH the PMOS is the strong half. M3 is four pfet_01v8_lvt fingers of w=2 l=0.5 with 0.13 to 0.59 V of VSG, and the long M7 (w=32 l=20) throttles it as a current source. The regular nfet_01v8 M4 (w=1.5 l=20, 30 um2) senses the tap in moderate inversion (gm/Id 6 to 10 over the corners). M8 is a native nfet_03v3_nvt (w=10 l=0.9) with Vg on its gate. It drops under 1 mV, so it only degenerates M4 lightly, and it stays in deep triode at every corner although Vg is only 0.63 to 0.86 V. M5 and M6 are exact copies of M7 and M8. We did not try shorter drive devices here, because on a rail the study measured 0.85 to 4.1 mV of drift for half-length copies against 0.000 mV for exact copies.

**Load.** The main output and the replica output each carry an identical 1.6 MOhm res_xhigh_po to VSS. The main gain at the tap is 5.8 to 9.4 over the nine points and the output node is about 16 fF, so its small-signal time constant is near 25 ns. Both loads carry the same Vg/R at balance, so the crossing stays exact. The main output is not clamped near Vg. Far from the tap it swings up to about 0.1 V under VP and down to 0.35 V.

**Rail.** The setpoint is VTAP + VSG(M9) + I x R. M9 is one M1 finger run at M1's current density, with its drain on a diode so that it also sees M1's VSD, and R (res_xhigh_po, l=103) carries a unit copy of IB. The margin left across M5 is therefore PTAT, about 0.13, 0.18 and 0.25 V at -40, 27 and 125 C at tt, which tracks M5's saturation voltage. VP follows M1's own VSG over the corners (1.14 V at ff 125 C, 1.53 V at ss -40 C) and not VDD. A two-stage amplifier (NMOS pair, lvt mirror, pfet_01v8_lvt w=16 l=1 pass device, 1.06 pF of Miller compensation) holds VP within 0.1 mV of the setpoint at DC. At ss -40 C and 1.62 V the pass device and the setpoint source XPR are left with 0.09 V, just above their saturation voltages.

**Second stage.** An nfet_01v8_lvt pair (w=2 l=1) compares the main output with Vg. Both drains sit on diode loads, so neither input sees Miller gain and the decision does not kick Vg, and two 1:1 mirrors give a single output so. A clamp follower (XCF with diodes XCD1, XCD2) holds so just under the trip of the gain device XGN while the main output is high, which halves the stage delay. XGN drives OUT through a minimum inverter.

**Bias.** The VDD-side units XPD1 and XPDL are fed through lvt cascodes whose gates sit on VTAP, and the setpoint source XPR is w=40 l=20. Without them the setpoint moved 20 to 30 mV over 1.62 to 1.98 V at ss, and the lag moved with it.

## Results

Block bench benches/threshold_high.sp, run with `signoff sim signoff/leytherm.toml threshold_high --corner tt,ss_cold,ff_hot --at temp=-40,27,125`. The ss points are ss_cold (1.62 V, res and cap high) and the ff points ff_hot (1.98 V, res and cap low) at the stated temperature. The supply figures compare 1.62 and 1.98 V at the same corner and temperature.

| Corner | T (C) | cross_h_mv | cross_h_supply_mv | lag_h_ns | lag_h_supply_ns | charge_h_fc | current_h_ua |
|---|---|---|---|---|---|---|---|
| tt | -40 | -0.206 | 0.019 | 48.31 | 0.402 | 65.45 | 4.258 |
| tt | 27 | -0.265 | 0.022 | 47.15 | 0.268 | 68.81 | 5.091 |
| tt | 125 | -0.388 | 0.028 | 58.01 | 0.503 | 72.37 | 6.303 |
| ss_cold | -40 | -0.152 | 0.013 | 56.77 | 1.364 | 63.57 | 4.024 |
| ss_cold | 27 | -0.187 | 0.016 | 54.93 | 0.437 | 67.90 | 4.878 |
| ss_cold | 125 | -0.267 | 0.020 | 65.43 | 0.683 | 72.14 | 6.082 |
| ff_hot | -40 | -0.289 | 0.028 | 39.89 | 0.306 | 66.89 | 4.533 |
| ff_hot | 27 | -0.372 | 0.031 | 38.86 | 0.334 | 69.51 | 5.361 |
| ff_hot | 125 | -0.569 | 0.039 | 49.90 | 0.509 | 72.45 | 6.698 |

Derived from the table, against tt:

| Point | Lag share deviation dF_h | Charge change against tt | Crossing change from 27 C |
|---|---|---|---|
| ss_cold -40 C | +0.052% | -0.96 fC | +0.035 mV |
| ss_cold 125 C | -0.049% | +0.69 fC | -0.080 mV |
| ff_hot -40 C | -0.010% | +0.74 fC | +0.083 mV |
| ff_hot 125 C | +0.024% | -0.62 fC | -0.197 mV |

At tt the crossing moves +0.059 mV to -40 C and -0.123 mV to 125 C.

Offset: ten mismatch seeds (MC_MM_SWITCH=1, seeds 1 to 10, tt, 27 C, 1.8 V, DC sweep of VC) gave a crossing sigma of 1.20 mV about a mean of -1.01 mV. The main output alone crossed Vg with 1.38 mV sigma in the same seeds.

Loops (benches/threshold_high_loop.sp, Tian's method at VGD/VG and at VPD/VP, VC at 0.8 and 0.6 V, the lower margin kept):

| Corner | T (C) | Replica loop PM (deg) | Replica UGF (kHz) | Rail loop PM (deg) | Rail UGF (kHz) |
|---|---|---|---|---|---|
| tt | -40 / 27 / 125 | 82.3 / 83.2 / 84.6 | 180 / 167 / 153 | 61.4 / 57.9 / 56.3 | 488 / 532 / 575 |
| ss_cold | -40 / 27 / 125 | 80.1 / 81.3 / 83.1 | 180 / 165 / 150 | 67.6 / 61.1 / 57.9 | 357 / 417 / 471 |
| ff_hot | -40 / 27 / 125 | 86.2 / 86.0 / 87.1 | 144 / 146 / 142 | 61.2 / 57.6 / 56.9 | 560 / 617 / 659 |

The replica loop has a DC gain of only 9 to 18, because the 1.6 MOhm load sits on the replica output. With VGD joined to VG this does not move the crossing.

Power-up (benches/threshold_high_startup.sp, all nodes at zero, VDD ramped over 10 us, two copies with VC 10 mV under and 10 mV over the tap): at ss_cold the last OUT edge came at 17.5 us and Vg still drifted 0.17 mV between 20 and 30 us, and at ff_hot the last edge came at 11.4 us. Both copies were correct at 30 us at both corners. OUT toggles during the ramp before it settles, so the latch above must not trust it before the supply is up.

Waveforms at ss_cold -40 C and ff_hot 125 C show VP moving 10 to 13 mV peak to peak over a cycle and Vg 5 to 9 mV with it, because M5 leaves saturation while the main output is near VP. Main and replica see the same VP and Vg, so the DC crossing does not move, and the lag figures above include the effect.

Crossings outside the corners (same bench, scratch headers):

| Devices | T (C) | VDD (V) | Res, cap | cross_h_mv | cross_h_supply_mv | lag_h_ns | lag_h_supply_ns | charge_h_fc | current_h_ua |
|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 1.62 | typical | -0.165 | 0.014 | 52.09 | 0.875 | 62.62 | 4.140 |
| ff | 125 | 1.62 | low | -0.530 | 0.039 | 49.39 | 0.509 | 72.40 | 6.533 |
| ss | -40 | 1.62 | low | -0.166 | 0.018 | 46.58 | 0.331 | 61.73 | 4.293 |
| ss | 125 | 1.62 | low | -0.333 | 0.027 | 47.02 | 0.386 | 69.62 | 6.299 |
| ff | -40 | 1.98 | high | -0.258 | 0.023 | 47.36 | 0.319 | 68.40 | 4.295 |
| ff | 125 | 1.98 | high | -0.467 | 0.030 | 75.99 | 0.591 | 74.68 | 6.515 |

The block works at all of them. The slowest is ff devices with res and cap high at 125 C (76 ns), which still fires 18 ns before the bench's triangle turns at VH + 50 mV.

At balance M1 is saturated at every point. M5 is saturated at tt and ss and just in triode at ff (VSD 0.11 to 0.21 V against 0.15 to 0.22 V of saturation voltage).

## Limits

| Limit | Result |
|---|---|
| Offset sigma at most 2 mV (aim 1.5) | 1.20 mV, met |
| cross_h_supply_mv at most 0.3 mV | 0.039 mV worst, met |
| lag_h_supply_ns at most 1.5 ns | 1.364 ns worst (ss_cold -40 C), met |
| dF_h within 0.125% | 0.052% worst, met |
| Charge change within 1 fC | 0.96 fC worst (ss_cold -40 C), met with little margin |
| Crossing change from 27 C, aim 0.3 mV | 0.197 mV worst, met |
| current_h_ua at most 6 uA at tt, 27 C | 5.09 uA, met |
| Phase margin at least 45 degrees | 80.1 (replica) and 56.3 (rail) worst, met |
| Power-up within 20 us | last OUT edge at 17.5 us (ss_cold) and 11.4 us (ff_hot), met |

Two points of the design direction are not followed. The main gain is 6 to 9 rather than 10 to 20, and the main output is bounded by the rail rather than near Vg. Both clamps we tried near Vg made the lag worse (attempt 3), and the offset still meets its aim at this gain.

## Attempts

Attempts 1 to 6 were measured with a scratch ramp bench: same surroundings and triangle, lag from VC passing V(VTAP) to OUT at the corner's own supply. Only attempt 7 onwards used the block bench.

1. **Resistor-loaded main, five-transistor second stage, pair-and-mirror regulator.** M7/M5 lvt w=16 l=20, M1/M3 lvt w=32 l=0.5, 1.85 MOhm loads, the main output on the mirror output side of the second stage, and the pass device a mirror of the amplifier's diode. Lag 66 / 74 ns at tt -40 / 27 C, 80 / 89 ns at ss, 49 / 58 / 79 ns at ff. At tt and ss 125 C OUT did not fire before VC turned at VH + 50 mV. Nine of ten seeds gave 1.27 mV (one sweep missed the main crossing). Cause: the main output travelled 0.6 V above Vg with M1 in triode and was slow to come back, and the regulator was 30 to 100 mV off its setpoint, so VP moved 20 mV over a cycle. A 1.2 MOhm load with a PTAT margin brought the lag to 35 to 72 ns, but dF reached -0.78% at ss 125 C.
2. **Clamps on the main output.** An lvt PMOS from the main output gated by Vg gave 78 to 93 ns and no firing at -40 C at tt and ss. An lvt NMOS diode to VSS gave 30 to 52 ns and no firing at ss -40 C. Both were dropped.
3. **Accurate rail.** The regulator became a two-stage amplifier (VP within 0.1 mV of its setpoint), M7/M5 became w=32, and the setpoint a copy of M1 plus a PTAT drop. dF was +0.196% (ss 125 C) and -0.190% (ff 125 C).
4. **Second stage without Miller gain.** The small-signal capacitance at the main output was 59 fF with the five-transistor stage, most of it Miller gain on the pair's output-side drain. With both drains on diodes dF was 0.231% worst (ff -40 C) at 5.97 uA. With a narrower M1 (w=8) as well, the 125 C points came within 0.05%, but ff -40 C stayed at +0.31%. The final design has 16 fF there.
5. **Clamp on so.** Holding so under the gain device's trip cut the tt lag from 43 to 30 ns at 27 C with the same load. With a w=2 second-stage pair the block bench gave dF -0.130% (ss 125 C) and +0.114% (ff -40 C). The lag moved 2.46 to 2.65 ns over the supply at ss and 1.57 to 1.77 ns at tt 27 and 125 C. Cause: the setpoint current came from a short PMOS mirror whose drains follow VDD, so VP moved 30 mV over 1.62 to 1.98 V.
6. **Setpoint off VDD.** Cascodes on VTAP and a w=40 l=20 setpoint source brought every supply term under 1.48 ns, but dF at ff -40 C rose to +0.246%. Cause: M5 was in triode at -40 C (VSD 0.055 V at ff against 0.185 V), because the single w=8 M1 had 50 to 60 mV more VSG than the w=2 M9 at nearly the same current density. A wider M7/M5 (w=48) with more margin pushed the 125 C lag to 75 ns and dF to -0.236% (ff 125 C), because M1 then lost its margin.
7. **Final.** M1 and M3 became four w=2 fingers like M9, M9's drain went onto a diode, the Miller capacitor went from 0.5 to 1.06 pF (the rail loop had 43 degrees at tt 27 C), and the clamp diode XCD1 went from 8 to 16 times the gain device (the crossing had moved 0.35 mV from 27 to 125 C at ff). The results above are for this version.

## Bench notes

- In the ngspice control language a vector made in one plot cannot be read after the next analysis. The bench creates its constants in the const plot before the first analysis and writes them with `let const.name = ...`.
- `<` and `>` in a `let` are read as redirection. The start-up bench uses `lt` and `gt`.
- `$p1.vb` takes the dot as part of the variable name. The loop bench writes `{$p1}.vb`.
- A mismatch seed can put the main crossing outside a 1.5 mV fine window around the decision. The offset runs sweep the main output separately over 40 mV.

## Offset margin

The row comparator_offset_high asks for at most 2 mV of sigma over ten mismatch samples at tt, 27 C. The comparator_offset bench (`--samples 10`, seeds 1 to 10) gives 2.17 mV, and the second draw (`--seed 2`) gives 1.51 mV. The block bench's 1.20 mV above came from other seeds.

| Sample (seed 1) | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| cross_h_mv | 0.78 | -2.57 | 2.27 | 1.11 | -0.95 | -4.13 | -4.03 | -0.83 | -1.47 | 0.58 |

**Contributions.** We set mult=1e6 on one group at a time, which switches off only its mismatch term, and ran the same ten samples again. The table gives the RMS of the change of each sample.

| Group | Devices | RMS share (mV) |
|---|---|---|
| Strong half | XM3A to XM3D and XM1A to XM1D (pfet_01v8_lvt, four w=2 l=0.5 fingers each) | 1.43 |
| Throttle pair | XM7, XM5 (pfet_01v8_lvt w=32 l=20) | 0.97 |
| Loads | XRR, XRM (res_xhigh_po w=0.35 l=220) | 0.77 |
| Second-stage pair | XSA, XSB (nfet_01v8_lvt w=2 l=1) | 0.72 |
| Sensing pair | XM4, XM2 (nfet_01v8 w=1.5 l=20) | 0.71 |
| Second-stage diode loads | XPA, XPB (pfet_01v8_lvt w=1 l=2) | 0.69 |
| NMOS mirror | XND2, XNO2 (nfet_01v8 w=1 l=2) | 0.63 |
| PMOS mirror | XPA2, XPB2 (pfet_01v8_lvt w=1 l=2) | 0.51 |
| Rail, setpoint and bias | | 0.28 |
| Clamp, gain stage, M8 and M6 | | 0.11 or less |

The strong half matters although M7 throttles it, probably because M7 runs close to the edge of saturation, so its drain voltage still sets part of the current. The pfet_01v8_lvt devices have the kit's worst matching (A_Vt 10.9 mV um), so the small lvt loads of the second stage count as much as the larger pairs.

**Attempts.** Every attempt changed both thresholds at once. Each was checked on comparator_offset and on the comparator bench at tt, ss_cold and ff_hot at -40, 27 and 125 C.

| Attempt | VH changes | cross_h sigma, seed 1 / seed 2 (mV) | What failed |
|---|---|---|---|
| 1 | M3 and M1 eight fingers each with M9 two, XSA and XSB w=4 l=2, XPA, XPB, XPA2, XPB2, XND2 and XNO2 w=2 l=4 | 1.64 / not run | lag_h 92 to 126 ns (45 ns before at tt, 27 C), comparator_charge -3.55 fC at ss_cold, -40 C, comparator_lag_supply 3.98 ns |
| 2 | XSA and XSB w=4 l=2, XM7 and XM5 w=64 l=20 | 2.05 / 1.55 | lag_h 91 ns at tt, 125 C and 104 ns at ss_cold, 125 C (54.5 and 61.8 ns before), comparator_lag_share +1.87 % at ss_cold, 125 C |
| 3 | attempt 2 with M3 and M1 eight fingers each and M9 two | 1.83 / 1.51 | lag_h 117 ns at ss_cold, 125 C, comparator_lag_share +2.45 %, comparator_charge -3.77 fC at ss_cold, -40 C (charge_h at tt, 27 C went from 68.6 to 78.4 fC) |

Screened alone at tt, 27 C, the larger second-stage pair took lag_h from 45 to 65 ns, and the larger lvt loads and mirrors to 75 ns. The wider throttle pair cost nothing at 27 C (45.0 ns) but gave 2.13 mV, and eight fingers in M3 and M1 made the decision faster (37.9 ns) but gave 2.16 mV on the new draws. The 125 C slowdown of attempts 2 and 3 appeared only with the wider XM7 and XM5. It is likely the loss of M1's margin that attempt 6 above met, but we did not isolate it. Swapping XSA and XSB to nfet_01v8 at the same size gave 1.50 mV, but it left the tail node st at 109 mV at tt, 27 C, with less at ss_cold, so we did not pursue it.

Three attempts missed, so the cell stays as it was and the row stays open. The loads and the sensing pair are the candidates left. Both need more area on the main output or on VC, so they will cost lag or charge as well.
