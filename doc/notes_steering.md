# Charge steering on the extracted core

## The problem

The steering block copies the core's unit into a PTAT source and a matching sink. While UP is high the source charges VC and the sink empties into its dump node (DUMPN), and while UP is low the sink discharges VC and the source empties into DUMPP. Each dump node is held at its tap by a small follower amplifier, so that the output node of the source (PO) or of the sink (NO) already sits where VC is when it is switched back. The source returns to VC at the VL flip and the sink at the VH flip.

VC does not turn at the taps. The comparator answers about 100 ns after VC crosses a tap, and by then VC has run on by the slope times the lag. On the extracted core this overshoot is 25 to 78 mV, so a follower that holds its dump exactly at the tap leaves PO or NO that far from VC when it is switched in. The limit on that step (dump_source_flip and dump_sink_flip) is 20 mV. The same flips also disturb the core current (core_ripple, at most 0.1% peak to peak).

The committed steering cell is still the one below, because every change that fixed the flips also failed core_supply_sensitivity in `signoff run signoff/leytherm_core.toml`. The attempts and their figures follow.

## Committed cell, whole circuit on the extracted core

Flip bench (benches/flip.sp), code 64, each corner at its own supply. vc_edge is VC against its tap at the flip. The ripple here is read over periods 3 to 9, while the osc bench reads periods 4 to 6.

| Point | po_flip_mv | no_flip_mv | vc_edge_l_mv | vc_edge_h_mv | core_ripple_pct |
|---|---|---|---|---|---|
| tt, -40 C | 44.18 | 43.65 | -39.6 | 32.7 | 0.307 |
| tt, 125 C | 61.49 | 73.10 | -52.4 | 59.1 | 0.115 |
| ss_cold, -40 C | 45.77 | 66.16 | -39.8 | 24.7 | 0.858 |
| ss_cold, 125 C | 62.37 | 83.61 | -51.0 | 50.0 | 0.111 |
| ff_hot, -40 C | 44.19 | 44.02 | -39.5 | 33.0 | 0.317 |
| ff_hot, 125 C | 63.04 | 79.41 | -55.3 | 68.3 | 0.118 |

The followers hold their taps within 4 to 14 mV, so almost all of the error is the overshoot. At ss_cold the sink is a further 30 to 40 mV off, because its lvt NMOS dump switch is almost off with its source near 0.8 V and 1.62 V on its gate. The flip bench now reads PO and NO by their extracted names (xsteering_po, xsteering_no), since the whole-circuit benches run on the extracted core.

The waveforms at tt and ss_cold, -40 C show where the ripple comes from. At the VH flip PO falls from VC (0.84 V) onto DUMPP (0.4 V), and DUMPP and the follower's tail DTP step with it. PCAS picks this up through the cascodes' overlap and the wiring (6.1 fF from DTP, about 2 fF each from DUMPP and PO) and moves by 1 to 2 mV, and PBIAS moves by about 0.1 mV. At ss_cold the source switch to VC is also nearly off near VH, so PO rises above VC, the source cascode loses its headroom and PCAS moves by 6 mV.

## Attempts

| Attempt | Change | Flip rows, whole circuit | Ripple | Drawn core sign-off |
|---|---|---|---|---|
| 1 | follower pairs 4:1 as single devices (w=16 against w=4), pfet_01v8_lvt halves (w=3, l=0.35) on the three VH-side switches | tt only: source 20.02 and 26.90 mV (missed), sink 3.10 and 3.10 mV | flip bench 0.495% (tt, -40 C), 0.157% (tt, 125 C) | PASS, 43788 um2 |
| 2 | pairs in w=2 fingers, each its own instance, source 3:1 and sink 4:1, 3 pF of pfet_01v8_lvt gate from PCAS to VDD beside the latch | tt only: source 7.32 and 9.50 mV, sink 11.20 and 6.71 mV | osc 0.260%, 0.211% and 0.131% (tt, -40, 27 and 125 C) | PASS, 40803 um2 |
| 3 | as 2, with 2 pF of decoupling beside the unit array | met at every corner, worst 16.41 mV (sink, ff_hot, 125 C) | osc 0.085% and 0.077% (tt, -40 and 27 C), flip bench 0.064 to 0.119% at the three corners | FAIL, core_supply_sensitivity 0.518% (tt), 1.125% (ss_cold), 0.718% (ff_hot) against 0.5%, 44802 um2 |
| 4 | as 3, without the decoupling | met at every corner, worst 15.58 mV (sink, ff_hot, 125 C) | flip bench 0.175% (tt, -40 C), 0.082% (tt, 125 C) | FAIL, core_supply_sensitivity 0.571 to 1.193% against 0.5%, 40418 um2 |

Attempt 4 in detail (flip bench):

| Point | po_flip_mv | no_flip_mv | vc_edge_l_mv | vc_edge_h_mv |
|---|---|---|---|---|
| tt, -40 C | 8.03 | 6.56 | -38.6 | 35.0 |
| tt, 125 C | 11.48 | 5.43 | -53.1 | 65.7 |
| ss_cold, -40 C | 7.27 | 1.56 | -39.5 | 33.8 |
| ss_cold, 125 C | 9.19 | 4.97 | -51.6 | 55.6 |
| ff_hot, -40 C | 6.84 | 6.87 | -39.4 | 36.0 |
| ff_hot, 125 C | 11.33 | 15.58 | -55.9 | 77.8 |

What was learned:

- A wider tap side in each follower pair sets DUMPP below VL and DUMPN above VH by a weak-inversion step proportional to absolute temperature. The overshoot is a PTAT current over 1.2 pF times a lag that changes little with temperature, so the two follow each other, and neither moves with VDD.
- The kit's models are binned by width. The pairs are drawn in w=2 fingers, and in attempt 1 the netlist's single w=16 and w=4 devices gave 20 mV less offset than the drawn fingers. A netlist that is meant to predict the drawn offset must carry each finger as its own instance.
- The PMOS switch halves brought the sink's switch drop at ss_cold, -40 C from 33 mV (NMOS alone at w=1) to 8 mV (NMOS at w=0.42 with the w=3 PMOS half) on the steering bench.
- The PCAS decoupling must sit in the units' own channel. Beside the latch it brought a PCAS trunk into the latch's channel, where it picked up 2.2 to 2.4 fF from setl, reseth and qb. PCAS then stepped by 2 mV at each decision and the VH lag grew from 84 to 121 ns (tt, -40 C). Drawn beside the units, 2 pF met the ripple limit at tt. A scratch osc run with an ideal 2 pF bench capacitor on PCAS (attempt 1 circuit) read 0.092% at tt, -40 C.
- From attempt 2 on, the swing of VGH (the VH replica's output) grew from 5 to 15 mV to 27 to 54 mV peak to peak, with or without the decoupling. The rate's supply term in core_supply failed in attempts 3 and 4 at every corner. Attempt 2 passed it, but it carried the same pairs, so the cause was not isolated. The wide tap-side gates (12 um at VL, 16 um at VH) load the divider taps and couple them to the followers' tails, which step at every flip. This is the first suspect, but it was not confirmed.

## Next steps

The offset can also be set by the follower's mirror instead of the pair, which leaves each tap on one w=4 gate as in the committed cell. With the mirror diode on the follower side made three (VL) and four (VH) times its output, the steering bench (with the PMOS switch halves) puts DUMPP 47 mV (tt, -40 C) to 64 mV (ff_hot, 125 C) under VL and DUMPN 37 to 59 mV over VH. That is within a few millivolts of attempt 4, whose flips met their limits. It still needs to be drawn, signed off and run in the whole circuit, and the PCAS decoupling beside the units can then be tried again on top of it.

Both rows (dump_source_flip and dump_sink_flip, core_ripple) stay open after these attempts.
