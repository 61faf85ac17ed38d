# Leytherm datasheet

Leytherm is a die-temperature sensor hard macro for SKY130. Its output OUT toggles at a rate near 500 kHz at 27 °C that follows absolute temperature. A counter gates OUT over a window of bench clocks, and the count with the stored trim code gives the die temperature through the conversion below. Every figure on this page comes from ngspice, on the extracted layout of the drawn core (comparator and steering) with the other blocks as schematics and estimated top-level wire loads. None comes from the real-number model, which does not exist yet.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| VREF, from the tester through 100 Ω with 1 nF | | 1.2 | | V |
| Die temperature | −40 | | 125 | °C |
| Counter clock (not part of this cut) | | 8 | | MHz |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | analog supply and ground |
| VREF | input | threshold reference, loaded only by the divider (under 1 µA) |
| TRIM0 to TRIM6 | input | static trim code, TRIM6 the MSB; code 64 is nominal, 127 the highest rate |
| OUT | output | rate output, drives up to 50 fF |

## Functions

**PTAT core.** An error amplifier holds the 1x emitter E1 and the sensed tap RSENSE equal, so the resistance R(code) from the sensed tap down to the 8x emitters carries I = (kT/q)·ln 8 / R, 0.80 µA at code 64 at the typical corner. The whole string carries the current, and the tap is only sensed, so no switch sits in the current path. Cascoded PMOS units (two pfet_01v8_lvt w=6 l=20 in series with a w=10 l=1 cascode) copy it to the steering and to the comparator's bias branch. A start diode holds the core near its working point from power-up until the amplifier takes over.

**Trim resistor.** A fixed section of res_xhigh_po (about 10% of R) and res_generic_po at the RBOT end, then a 128-tap res_generic_po string whose segments grow 0.53% a tap, so R(code) = Rmin·1.0053^(127−code). A 7-to-128 decoder closes exactly one tap switch onto its group bus and one group switch onto RSENSE. The law is monotonic by construction.

**Integrator and steering.** The cascoded source charges the 1.2 pF MIM integrator while UP is high and the cascoded sink discharges it otherwise. The idle current goes to dump nodes that two-stage followers hold at VL (source) and VH (sink).

**Comparator.** For each threshold a replica inverter on its tap (VL = VREF/3, VH = 2·VREF/3) sets Vg through its long-channel feedback pair, and the main inverter, a copy of the replica, switches where its output equals Vg. The PMOS half of each threshold runs from a regulated local rail, and a second stage compares the main output with Vg. A set-reset latch gives UP. The comparator has its own bias branch.

**Conversion.** A period is T = 2·(C·ΔV + Q)/I + 2·L. L is the comparator's lag sum (134 to 144 ns) and Q the charge beyond C·ΔV that the macro draws from VC a half period (200 to 210 fC), both fitted to the drawn macro's rates at codes 32, 64 and 96 at tt, at −40, 27 and 125 °C (`macro_lag`). The conversion assumes that the trim brought the part to the nominal design rate at 27 °C at its code, and carries the composite resistor curve of that code's mix of res_xhigh_po and res_generic_po from the kit's model cards (`leytherm/conversion.py`). Counts are taken over 160000 cycles of 8 MHz (20 ms).

**Trim procedure.** One count at a known temperature with code 64 gives the code whose predicted rate is closest to the nominal design rate there (`leytherm/trim.py`). A missing or garbled count, or one that no code can reach within half a step, is refused.

## Characteristics

Source of every figure: the `signoff run signoff/leytherm.toml` of this cut, schematic netlists with estimated wire loads, unless a row names a single-bench run (`signoff sim signoff/leytherm.toml BENCH --corner C`). Nothing here comes from the model or an extracted layout.

| Parameter | Condition | Value | Specification | Source |
|---|---|---|---|---|
| Output rate | tt, 1.8 V, 27 C, code 64 | 485.6 kHz | 475 to 525 kHz | osc |
| Rate over 500 kHz x T/300.15 K | tt / ss_cold / ff_hot | 0.971 / 0.794 / 1.056 | 0.7 to 1.4 | osc |
| Error after one trim at 27 C | worst of -40, 27, 125 C and three trim residues | -55.1 C (tt), -83.8 C (ss_cold), -36.6 C (ff_hot) | ±4 C | trim_error |
| Error after trim at -40 and 27 C only | all corners | within -5.6 to +2.4 C | | trim_error |
| Untrimmed reading sigma | tt, 29 of 30 mismatch samples | 76.6 C | 4 C | untrimmed |
| Largest trim step | ss_cold, 27 C | 0.49% | 0.6% | trim_ladder, single-bench run |
| Trim range up / down from code 64 | ss_cold, 27 C | +36.0% / -26.9% | 25% each | trim_ladder, single-bench run |
| Rate change over VDD 1.62 to 1.98 V | tt / ss_cold / ff_hot, 27 C | 3.4% / 6.3% / 3.6% | 0.5% | supply |
| Start-up: PTAT current off its final value 20 us after a 10 us ramp | tt / ss_cold, -40 and 125 C | 1.22, 1.21% / 1.69, 5.12% | 1% | startup, single-bench runs |
| Power from VDD and VREF | tt, 1.8 V, 27 C | 30.0 uW | 36 uW | power |
| Replica loop phase margin | every corner, VL and VH | 81.9 to 83.4 deg | 45 deg | replica_loop |
| Core loop phase margin | every corner, -40 and 125 C | 50.8 to 65.3 deg | | core_loop |
| Core current | tt, code 64 | 0.80 uA | | core_op, single-bench run |
| Core current change over VDD | tt / ss_cold / ff_hot | 0.028% / 0.058% / 0.079% | | core_op |
| Comparator delay, VL / VH | tt / ss_cold / ff_hot | 3.0 / 3.1, 28.8 / 55.1, 123 / -10.4 ns | | comparator |
| Closed tap switch, share of R | worst, -40 to 125 C | 0.134% (ss_cold) | | resistor |
| Typical delay in the conversion | | 3.0 ns | | comparator at tt |


## Curves

![Trim law](trim_ladder.png)

![Error after trim](trim_error.png)

Both plots are drawn by `doc/plots.py`: the error curve from the sign-off run of this cut, the trim law from a single-bench trim_ladder run at ss_cold (the sign-off run gave no ladder at tt and ff_hot).

## Known limitations

- Readings at 125 C are tens of degrees low at every corner. The rate at 125 C falls about 12% short of what the conversion expects, and the comparator's delay grows to 123 ns at ff_hot, so the delay term is the main suspect.
- The comparator's threshold offset (27 mV and 45 mV sigma) and its crossings' supply dependence (15 and 23 mV) keep the untrimmed spread and the supply row far from their limits.
- The open tap switches leak a quarter of the string current at 125 C. The core cancels most of it with matched dummy junctions (0.54% of current left at ff_hot).
- Whole-circuit transients at a 10 ns maximum step scatter by a few tenths of a percent from period to period, and a 2 ns step was needed for a smooth period in a study at tt. Trim results carry that scatter, about ±1 C.
- ngspice drops res_xhigh_po's temperature coefficient; trim_error restores it in the netlist it simulates, and the other benches run without it.

