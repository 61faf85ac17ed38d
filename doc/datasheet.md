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

**Integrator and steering.** The cascoded source charges the 1.2 pF MIM integrator while UP is high and the cascoded sink discharges it otherwise. The latch gives UP and UPB through separate buffers from its two nodes, so each switch pair breaks before it makes and VC never meets a dump node. The idle current goes to dump nodes that two-stage followers hold at VL (source) and VH (sink).

**Comparator.** For each threshold a replica inverter on its tap (VL = VREF/3, VH = 2·VREF/3) sets Vg through its long-channel feedback pair, and the main inverter, a copy of the replica, switches where its output equals Vg. The PMOS half of each threshold runs from a regulated local rail, and a second stage compares the main output with Vg. A set-reset latch gives UP. The comparator has its own bias branch.

**Conversion.** A period is T = 2·(C·ΔV + Q)/I + 2·L. L is the comparator's lag sum (130 to 148 ns) and Q the charge beyond C·ΔV that the macro draws from VC a half period (206 to 220 fC), both fitted to the drawn macro's rates at codes 8, 32, 64, 96 and 120 at tt, at −40, 27 and 125 °C, on 1 ns steps at reltol 1e-4 (`macro_lag`). Those periods bend away from the fitted line by up to 0.21% (125 °C), which the two terms cannot follow. The conversion assumes that the trim brought the part to the nominal design rate at 27 °C at its code, and carries the composite resistor curve of that code's mix of res_xhigh_po and res_generic_po from the kit's model cards (`leytherm/conversion.py`). Counts are taken over 160000 cycles of 8 MHz (20 ms).

**Trim procedure.** One count at a known temperature with code 64 gives the code whose predicted rate is closest to the nominal design rate there (`leytherm/trim.py`). A missing or garbled count, or one that no code can reach within half a step, is refused.

## Characteristics

Source of every figure: the clean-clone CI run of this cut (`signoff run` of both configurations), with the drawn core extracted, unless a row names another run.

| Parameter | Condition | Value | Specification | Source |
|---|---|---|---|---|
| Output rate | tt, 1.8 V, 27 C, code 64 | 495.1 kHz | 475 to 525 kHz | osc |
| Rate over 500 kHz x T/300.15 K | tt / ss_cold / ff_hot | 0.990 / 0.820 / 1.095 | 0.7 to 1.4 | osc |
| Error after one trim at 27 C | worst of -40, 27, 125 C, core offset ±3 sigma and ±0.45 step of residue | 4.74 C (tt, 125 C), 3.88 C (ss_cold, 125 C), -9.60 C (ff_hot, 125 C) | ±4 C | trim_error |
| Untrimmed reading sigma | tt, 27 C, code 64, mismatch samples on the schematic cells | 3.56 C over 30 samples, 3.76 C over 60 | 4 C | untrimmed |
| Largest trim step | 27 C, every corner | 0.484% | 0.6% | trim_ladder |
| Trim range up / down from code 64 | 27 C, worst corner | +31.4% / -25.3% | 25% each | trim_ladder |
| Rate change over VDD 1.62 to 1.98 V | tt / ss_cold / ff_hot, 27 C, 1 ns steps at reltol 1e-4 | 0.39% / 0.17% / 0.35% | 0.5% | supply |
| Start-up: PTAT current off its final value 20 us after a 10 us ramp | -40 and 125 C | fails at ss_cold, -40 and 125 C (core-only start-up 7.45% and 2.18%); 0.04 to 0.26% at tt and ff_hot | 1% | startup, core_startup |
| Power from VDD and VREF | tt, 1.8 V, 27 C | 30.4 uW | 36 uW | power |
| Replica loop phase margin | every corner, VL and VH | 56.96 deg or more | 45 deg | replica_loop |
| Core loop phase margin | every corner, -40 and 125 C | not measured on the macro's own PBIAS load; the core_loop bench's 39.5 to 53.3 deg are with eight unit copies on PBIAS, about twice that load, and overstate it | | core_loop |
| Core current | tt, code 64 | 0.80 uA | | core_op |
| Comparator current | tt, 27 C | 8.16 uA | | comparator |
| Comparator lag sum and charge in the conversion | tt, -40 / 27 / 125 C | 130.4 / 139.2 / 147.6 ns, 219.8 / 210.9 / 205.8 fC | | macro_lag, single-bench run |
| Current lost by the open tap switches | 125 C, worst corner | 0.047% | | resistor |
| Drawn core area | leytherm_core | 43904 um2 | | signoff/leytherm_core.toml |

## Curves

![Trim law](trim_ladder.png)

![Error after trim](trim_error.png)

Both plots are drawn by `doc/plots.py` from a sign-off run's logs. They still show the first transistor cut (schematics, the 0.5% ladder and the first comparator) and have not been redrawn for this cut.

## Known limitations

- Readings after trim miss ±4 C at 125 C at ff_hot (-9.60 C) and at tt (4.74 C), and the comparator's lag takes about 14% of the period, which dilutes the PTAT slope. The trim and the conversion carry the lag and charge fitted at tt, and the ff_hot and ss_cold dies trim to codes 8 and 120 with residues of -0.73 and +0.77 steps.
- After power-up at ss_cold, -40 C, OUT is not at its rate for about 35 us while the VH rail's setpoint comes up (the first OUT edge after 30 us comes at 34.6 us).
- The core current ripples 0.12 to 0.46% at the flips on the drawn core, and the dump nodes sit 39 to 81 mV from VC at the flips.
- ngspice drops res_xhigh_po's temperature coefficient. trim_error and macro_lag restore it in the netlist they simulate; the other benches run without it.
