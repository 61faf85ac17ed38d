# Drawn core: layout notes

## How the core is drawn

`layout/leytherm_core.py` reads the netlists of leytherm_core and its cells, flattens them, and draws every kit device from rectangles with klayout.db into one flat top cell, `leytherm_core`. `make layout` writes `build/layout/leytherm_core.gds`, and `signoff/leytherm_core.toml` checks it. The floorplan at the end of the script only names devices and their order, so the nets of every strip and gate come from the netlist and cannot drift from it. The script also checks that each transistor's fingers add up to its width and that each MIM and resistor is drawn exactly once.

A transistor group is one or more diffusions of fingers inside its own tap ring. Each source/drain strip is 0.29 um wide with licons, li and met1, and a via up to a vertical met2 stub. The gates of one net join on a poly bar below the diffusion, and those of a second net on a bar above it, each contacted beyond the end of the diffusion. NMOS rings are p+ taps tied to VSS. PMOS rings are n+ taps in a well of their own, tied to the well's net, which gives four wells: VDD, the VH rail (RH), the setpoint node of M9 (vpref) and the VL rail (vp of threshold_low). The native devices (nfet_03v3_nvt) sit in rings of their own under HVI, with LVTN and LVID over the gates. A group may hold several sub-rows. An outer sub-row is shifted until its stubs clear every stub below it by 0.5 um, and no group is taller than 30 um, so every diffusion stays within 15 um of its ring.

Rows face each other in pairs across a routing channel. Each net gets one met1 trunk in a channel, and every pin drops a met2 stub onto it. The tracks are stacked so that a stub from the upper row never meets a stub from the lower row at the same place, and the upper row is shifted by up to 3.9 um where that gives fewer tracks or breaks a cycle. A net that appears in several channels gets a met3 spine placed among the stubs. All MIMs sit in the bottom and top rows, so no spine has to cross a MIM. Ports are labelled in the top cell on their spine (met3) or, for PBIAS, on its only trunk (met1). VGL and VGH are labelled too.

A MIM has its capm under a met4 plate with a via3 array, a met3 bottom plate 0.14 um larger, and two tabs on the channel side. The top plate comes down on met4 to a met3 island of its own, 1.2 um clear of the bottom plate (capm.2b). Each res_xhigh_po is an even number of equal straight segments, 0.35 um wide with 2.16 um heads and 0.19 x 2.0 um licons, joined head to head in met1 under one URPM region. LVS merges the segments back into one resistor.

![leytherm_core](leytherm_core.png)

## Matching structures

| Devices | Drawn as |
|---|---|
| threshold_high M1/M3 | one row: M1 (2 fingers), M3 (4 fingers), M1 (2 fingers), all w = 2, so the centroids coincide |
| threshold_high M5/M7 | one diffusion, fingers M5 M7 M7 M5 at w = 16, VP sources shared |
| threshold_high M2/M4 | M2, M4 M4, M2 at w = 0.75, L = 20 |
| threshold_high M6/M8 (native) | one diffusion M6 M8 M8 M6 at w = 5 |
| threshold_low M5/M7 | one diffusion M5 M7 M7 M5 at w = 4 |
| threshold_low M1/M3 | M1 (4 fingers), M3 (8 fingers), M1 (4 fingers) at w = 6 |
| threshold_low M2/M4 (native) | M2, M4 M4, M2 at w = 2 |
| threshold_low M6/M8 | one diffusion M6 M8 M8 M6 at w = 2, L = 20 |
| steering units at PBIAS | B and N stacks in one diffusion sharing VDD, S stack beside it, dummies at both ends of the array |
| steering fifth units | the same arrangement at w = 1.2 |
| steering sink pair XMNB/XMNS | cross-coupled quad under the sink cascodes: B S over S B at w = 15, L = 12, each line sharing its VSS strip, with a tap bar between the lines |
| comparator bias copies at PBC | XMLB XMLA XMPA XMPB in one diffusion sharing VDD, XMHA XMHB beside it, dummies at the ends of each |
| comparator bias half unit, NBC diode and copy | each with a dummy at both ends |
| threshold_high and threshold_low IB mirrors | the unit copies in one diffusion sharing VSS, dummies at both ends |

A series stack (two L = 20 halves of a unit) can share a strip with its neighbour only at the supply, so the units stand side by side rather than finger by finger. A dummy has its gate, source and drain on the net of the strip it ends on, because netgen drops only a fully shorted device. Each threshold's main inverter, load resistor and second stage share one channel, which keeps the high-impedance main outputs short (extracted wiring: 34 fF on threshold_high's mo, 26 fF on threshold_low's outm).

## Results

| Check | Result of `signoff run signoff/leytherm_core.toml -j 2` |
|---|---|
| DRC (KLayout deck and Magic full rules) | `PASS  drc          1 of 1 items passed`, no violation |
| LVS (Magic and netgen) | `PASS  lvs          1 of 1 items passed`, 166 devices and 9 ports match |
| Extraction | `PASS  pex          1 of 1 items passed`, 3903 fF of wiring |
| Row on the extracted layout | `PASS  spec         2 of 2 items passed`, 0.327% worst (ss_cold) |
| Layout fault (replica drain contacts left out) | `PASS  faults       1 of 1 items passed`, caught by lvs |
| Verdict | `SIGNOFF PASS leytherm_core` |
| Area, leytherm_core.area_um2 | 37737 um2 (39719 um2 after the later placement changes, clean-clone CI run of this cut) |

core_supply_sensitivity (core_supply.freq_change_pct, at most 0.5%), 27 C, rate over six periods after two settled:

| Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic | 0.031% (386.2 kHz at 1.8 V) | 0.039% (346.0 kHz) | 0.038% (432.9 kHz) |
| extracted | 0.130% (339.2 kHz) | 0.327% (304.4 kHz) | 0.028% (378.7 kHz) |

The extracted rate is about 12% under the schematic's, because the wiring slows both comparators: VC now swings from 0.36 to 0.84 V against 0.38 to 0.82 V. At ss_cold the extracted rate also moves with the supply (305.4 kHz at 1.62 V, 304.4 kHz at 1.8 and 1.98 V), which the schematic does not show.

## The core_supply bench

`benches/core_supply.sp` biases the core from a bench PMOS diode (0.8 uA) and a PCAS diode stack (0.15 uA), as in the steering bench. The currents are ideal and stay fixed over the supply. The diodes sit on the core's VDD, not on the fixed 1.8 V bench supply, because every PMOS copy in the core takes its VSG from VDD. A diode on a fixed supply would move each copy by the whole supply step. VL and VH come from three 470 kOhm bench resistors on VREF, VC carries eight 250 fF MIMs as in the integrator cell, and UP drives the output buffer's two inverters into 50 fF, as in the macro. The deck runs VDD at 1.62, 1.8 and 1.98 V for 32 us each, checks that UP rises 3 and 9 were found, and prints freq_change_pct.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS: 3 nfet and 1 pfet more in the layout | dummies with their gate on the mirror's gate net were not dropped | dummy gate tied to its own strip |
| via.2 on a trunk | same-net stubs from both rows landed 0.1 um apart, each with its via | the second stub joins the first via in met2 |
| capm.2b_a and Magic capm.11 at the row start | a MIM's bottom plate sat 0.3 um from the spines | rows start 2 um in, later spines kept off MIM rows |
| cyclic stub order in a channel (threshold_low) | three nets each needed a track above another | upper row shifted until the order resolves |
| Magic LU.3 on XPDL/XPR | a 31 um stack left the middle of its 20 um fingers 15.5 um from the ring | stacks kept under 30 um, the tall diffusion next to the ring |
| via.1a_b and via.2 at spines | a spine's via stack overlapped a stub via of its own net | spines keep 0.5 um from every stub |
| core_supply: UP rise 7 not found | the period is 2.6 us at tt, longer than assumed | longer run, edges 3 and 9 |
| core_supply_sensitivity 0.839% at ss_cold (0.523% at tt) | the enlarged sink mirror (w = 30, L = 12) was first placed in a row of its own, two bands from its cascodes, and its gate and drain wiring crossed the comparator's channels | the quad sits under its cascodes in the sink group: 0.453% (tt), 0.256% (ss_cold), 0.444% (ff_hot) |
| Magic LU.2 in the sink group | the quad's outer line sat over 15 um from a tap | a tap bar between the quad's lines |

Attempts on core_supply_sensitivity with the extracted layout:

| Attempt | Layout | Read | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | first shared rows, 44759 um2, mo 63 fF | rises 3 to 6 | 0.306% | 0.648% (missed) | 0.134% |
| 2 | each threshold's path in one channel, 43417 um2 | rises 3 to 6 | 0.071% | 0.371% | not run |
| 3 | as 2 | rises 3 to 9 | 0.041% | 0.367% | 0.041% |
| 4 | small PMOS groups moved to shorter rows, 37737 um2 | rises 3 to 9 | 0.130% | 0.327% | 0.028% |

In attempt 1 the periods of one run differed by up to 0.5% from each other, and mo carried 63 fF because its pins lay in four channels. Reading six periods instead of three, and putting each threshold's signal path in one channel, brought ss_cold under the limit.

## Open

- threshold_low is drawn from its current draft netlist. Its groups are built in `low_items`, so new sizes only change that function and, if a group grows, the row it sits in.
- The extracted UP overshoots to 1.73 V at VDD 1.62 V (1.65 V on the schematic at ss_cold).
- The models configuration still simulates the schematic of the core. Giving it the layout key would carry the slower extracted comparators into the whole-circuit rows.
