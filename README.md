# Leytherm

Leytherm is a die-temperature sensor hard macro for a SKY130 power-management chip. A PTAT current from a ΔVBE/R core charges and discharges a 1.2 pF MIM integrator between VL = VREF/3 and VH = 2·VREF/3, and each full swing is one period of OUT, so the rate (near 500 kHz at 27 °C) follows absolute temperature. The comparator is a pair of threshold-compensated inverters, one for each threshold: a replica inverter on its divider tap sets Vg through its long-channel feedback pair, a main inverter built as a copy of the replica watches VC, and a second stage compares the main output with Vg. A set-reset latch turns the two decisions into the phase UP. One production trim at 27 °C picks the sensed tap of the core's resistor through a 7-bit code, and the datasheet conversion turns a count of OUT edges and the code into temperature.

```
 VREF ─► divider ─┬─ VL ─► threshold_low  ─┐ SET
                  └─ VH ─► threshold_high ─┤ RESET          ┌─► out_buffer ─► OUT
                              ▲ VC          ▼               │
 VDD ─► ptat_core ══ PBIAS, PCAS ══► comparator_bias   sr_latch ── UP/UPB ─┐
          ▲   │                                                            ▼
          │   └════ PBIAS, PCAS ═══════════════════════════════════► steering ─► VC ─► integrator
 TRIM[6:0] ─► trim_resistor (Kelvin tap: RTOP, RSENSE, RBOT)
                       leytherm_core = comparator_bias, thresholds, latch, steering (drawn)
```

The analog blocks are transistors and kit devices, the core that holds the comparator and the steering is drawn (`layout/leytherm_core.py`), and every whole-circuit row runs on its extracted netlist. Several rows of the specification are still open. They are listed in `signoff/pending` with their best figures, and `doc/design_notes.md` says why.

## Results

Figures from a clean-clone `.ci/run` (`signoff run` of both configurations, 8 cores) of commit 4bd71fa (later commits change documents only). Every whole-circuit row runs on the extracted layout of leytherm_core; the comparator rows run on the schematic threshold cells. Rows that miss stand in `signoff/pending` with their reasons.

| Row (specification) | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| rate_typical, osc.freq_khz | 475 to 525 kHz | 495.05 | | | met |
| rate_tracks_temperature, osc.ptat_ratio | 0.7 to 1.4 | 0.990 | 0.820 | 1.095 | met |
| error_after_trim, worst of -40/27/125 C, offset and residue cases | ±4 C | 4.74 | 3.88 | -9.60 | open |
| untrimmed_spread, sigma of 30 samples on the schematic cells | 4 C | 3.56 | | | met |
| trim_step | 0.6% | 0.476 | 0.484 | 0.468 | met |
| trim_range_up / trim_range_down | 25% each | 32.3 / 25.8 | 33.4 / 26.2 | 31.4 / 25.3 | met |
| supply_sensitivity | 0.5% | 0.389 | 0.170 | 0.348 | met |
| ptat_startup, -40 and 125 C | 1% | 0.261, 0.158 | fails (see the notes below) | 0.094, 0.039 | open |
| power | 36 uW | 30.42 | | | met |
| replica_loop_stability, L and H | 45 deg | 56.96 worst of all corners | | | met |
| core_supply_sensitivity (drawn core, 27 C) | 0.5% | 0.453 | 0.256 | 0.444 | met |
| model and counter rows | | not built | | | open |

Two rows need more words than the table holds:

- ptat_startup fails at ss_cold at -40 and 125 C, where the core-only start-up is 7.45% and 2.18% off. The startup bench averages the current over four whole periods from 30 us, which is not the current 20 us after the ramp. At ss_cold it gives no value at -40 C, where four periods from the first OUT edge after 30 us do not fit in the run.
- core_loop_stability is not measured on the macro's own PBIAS load. The core_loop bench's 39.5 to 53.3 deg are with eight unit copies on PBIAS, about twice that load, and overstate it. On the macro's own load the row fails at ss_cold and at tt, 27 C.

Project rows from the plan and its reviews (worst over the row's temperatures):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| untrimmed_spread_60, sigma of 60 samples on the schematic cells, 27 C | 4 C | 3.76 C | | |
| core_headroom, core_supply, core_amp_error | 50 mV, 0.2%, 50 uV | 94.8 mV, 0.007%, 18.8 uV | 68.2 mV, 0.009%, 20.1 uV | 70.8 mV, 0.006%, 18.5 uV |
| core_loop_stability, -40 / 125 C | 45 deg | not measured on the macro's own load (see above) | | |
| core_startup_settle, -40 / 125 C | 1% | 0.25 / 1.12 (open) | 7.45 / 2.18 (open) | 0.52 / 0.05 |
| trim_switch_leakage, trim_switch_share | 0.05%, 0.15% | 0.045%, 0.005% | 0.041%, 0.009% | 0.047%, 0.003% |
| comparator_offset_low / high, sigma of 10 | 2 mV | 2.04 / 2.09 (open) | | |
| comparator_crossing_low / high | ±1 mV | met, -0.57 mV worst | | |
| comparator_lag_share, -40 and 125 C | ±0.25% | met, -0.234 to +0.109% | | |
| comparator_lag_supply, crossing supply L / H | 3 ns, 0.3 mV | met, 1.12 ns, 0.003 / 0.041 mV worst | | |
| comparator_charge, comparator_current | ±2 fC, 14 uA | met, 1.16 fC worst, 8.16 uA | | |
| comparator_delay_low / high | 0 to 5 ns | 57.8 to 77.7 / 44.9 to 55.7 ns over the corners (open) | | |
| comparator_kick_low / high | 1 mV | met at every corner: 0.224 to 0.346 / 0.106 to 0.280 | | |
| phase_break_before_make, -40 / 27 / 125 C | 0 ps | 79.9 / 71.3 / 61.1 | 97.6 / 86.1 / 71.1 | 69.5 / 62.4 / 54.5 |
| core_ripple | 0.1% | 0.136 (open) | 0.463 (open) | 0.122 (open) |
| dump_source_flip / dump_sink_flip, -40 and 125 C | 20 mV | 46.7 to 67.4 / 39.1 to 80.9 over the corners (open) | | |
| trim_ladder_confirmation | 0.25% | 0.243 | 0.617 (open) | 0.882 (open) |

The drawn core, `leytherm_core` (comparator and steering), is DRC-clean in the KLayout deck and in Magic, matches its schematic in netgen LVS, and measures 43904 um2 (`leytherm_core.area_um2`). The two planted faults are caught: a replica device drawn wider (`tests/faults/replica_mismatch.patch`) fails comparator_crossing_high (-29.2 mV at ff_hot), and replica drain contacts left out of the drawing (`tests/faults/replica_drain_contact.patch`) fail LVS.

![leytherm_core](doc/leytherm_core.png)

## Running it

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Only a `SIGNOFF PASS` from `signoff run` signs a configuration off. The drawn core (`signoff/leytherm_core.toml`) ends `SIGNOFF PASS`, and the macro (`signoff/leytherm.toml`) ends `SIGNOFF OPEN`, with every failing item on the pending list.

| Command | What it does |
|---|---|
| `make rate` | Draws the core, then simulates the whole circuit at the typical corner on its extracted layout and prints the rate (`freq_khz`) |
| `make test` | Everything CI runs: sets up a private Python environment in `build/venv`, prints `signoff/pending`, checks the generated trim resistor, runs the Python tests, draws the core, then runs `signoff run` on `signoff/leytherm_core.toml` and `signoff/leytherm.toml` |
| `make layout` | Draws the core into `build/layout/leytherm_core.gds` |

`.ci/run` installs the Debian packages it needs when they are missing and calls `make test`. Scratch runs of one bench at one corner use `signoff sim signoff/leytherm.toml BENCH --corner tt`.

Wall time of each bench in the clean-clone run of commit 4bd71fa, in minutes: the longest single run and the sum over its runs, from the run folders' file times. Up to eight runs and both configurations share the machine, and supply, trim_ladder, trim_error and macro_lag each run several ngspice processes at once, so a run alone is faster. The whole `.ci/run` took 79.9 minutes on 8 cores (the macro's spec check 79.4 minutes, the drawn core's checks alongside it), over the 30-minute aim, which stays on the pending list. The supply bench, the untrimmed bench and the trim ladder's confirmation transients run at 1 ns steps and reltol 1e-4, and trim_error at 5 ns steps and reltol 1e-5. trim_ladder took 35.3 minutes, and the block benches that the scheduler left to the end finished last. trim_ladder and supply have hang guards of 90 and 60 minutes.

| Bench | Runs | Longest | Sum |
|---|---|---|---|
| comparator | 12 | 0.9 | 6.2 |
| comparator_offset | 13 | 0.1 | 0.8 |
| core_loop | 6 | 0.5 | 2.1 |
| core_op | 12 | 0.4 | 2.7 |
| core_startup | 6 | 2.1 | 10.6 |
| flip | 6 | 2.8 | 14.7 |
| kick (at each corner's own temperature) | 3 | 3.5 | 9.7 |
| latch | 9 | 0.5 | 3.7 |
| osc | 3 | 2.9 | 7.6 |
| power | 1 | 3.4 | 3.4 |
| replica_loop | 3 | 0.1 | 0.2 |
| resistor | 3 | 0.5 | 1.5 |
| startup | 6 | 11.5 | 52.4 |
| supply (27 C, three supplies side by side) | 3 | 24.7 | 63.8 |
| trim_error (three offset cases side by side) | 9 | 17.8 | 128.4 |
| trim_ladder (four confirmation transients side by side) | 3 | 35.3 | 103.1 |
| trim_switch | 3 | 0.1 | 0.2 |
| untrimmed | 60 | 7.1 | 214.2 |
| core_supply (drawn core, with DRC, LVS and extraction under half a minute) | 3 | | 5.6 for the whole check |

macro_lag, which gives the conversion its lag and charge, has no row and is run by hand: `signoff sim signoff/leytherm.toml macro_lag --corner tt --at temp=-40,27,125 -j 3` (about 15 minutes at its 1 ns steps, with each temperature's five codes in ngspice sessions side by side).

## Blocks

| Cell | Contents |
|---|---|
| `ptat_core` | pnp_05v5 1:8 (nine instances), error amplifier on the 1x emitter and the sensed tap, cascoded PMOS units in strong inversion, start diode with matched emitter charge currents |
| `trim_resistor` | res_xhigh_po and res_generic_po fixed section and a 128-tap geometric string (0.53% a tap) carrying the whole core current, a 7-to-128 decoder, one pfet_01v8_lvt tap switch a tap onto eight group buses and one group switch onto RSENSE, which only the amplifier's gate loads; generated by `cells/gen_trim_resistor.py` |
| `comparator_bias` | The comparator's own bias branch, copied once from PBIAS into a diode whose drain never swings |
| `threshold_low`, `threshold_high` | VL and VH threshold-compensated inverters, each with its replica, its PMOS half on a regulated local rail, and its second stage against Vg |
| `sr_latch` | NOR latch, UP high from the VL decision to the VH decision; UP and UPB are Q and QB through two inverters each, so every steering pair breaks before it makes |
| `steering` | Cascoded PTAT source and sink, steered to VC or to dump nodes held at VL and VH by two-stage followers |
| `integrator` | Six 200 fF cap_mim_m3_1 units |
| `divider` | Three res_high_po legs from VREF |
| `out_buffer` | Two inverters into the pad buffer's 50 fF |
| `schmitt`, `leytherm_core` | The comparator, and the comparator with the steering: the drawn cell |
| `leytherm` | Top level; `cells/leytherm_wires.spice` holds the estimated wire loads of the top-level routes |

## Ports

| Port | Direction | Range |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| VREF | input | 1.2 V from the tester, through its source impedance |
| TRIM0 to TRIM6 | input | static VDD logic, TRIM6 the MSB; 64 is the nominal code and 127 the highest rate |
| OUT | output | VDD logic, rate output |

## Trim and conversion

`leytherm/trim.py` takes one count of OUT rising edges, taken in a window of 160000 cycles of the 8 MHz bench clock at a known temperature, and returns the code that brings the rate closest to the nominal design rate there. It refuses a missing or garbled count and one that no code can reach. `leytherm/conversion.py` turns a count and the stored code back into temperature. A period is 2·(C·ΔV + Q)/I + 2·L, where L is the comparator's lag sum and Q the charge beyond C·ΔV that the macro draws from VC a half period. Both come from the macro itself (the `macro_lag` bench at tt, fitted to the rates at codes 8, 32, 64, 96 and 120, the span the trim reaches at the corners). The conversion carries the composite temperature curve of the code's own mix of res_xhigh_po and res_generic_po from the kit's model cards. ngspice drops res_xhigh_po's temperature coefficient, so `trim_error` and `macro_lag` simulate netlists whose res_xhigh_po lengths are rescaled to the card's value at each temperature (`leytherm/resistors.py`), and `trim_error` prints the unrestored error beside the restored one.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, with the reason for each size beside the device |
| `layout/` | The klayout.db script that draws leytherm_core, and its plot script |
| `benches/` | ngspice decks, the shared `harness.spice` and the command benches in Python |
| `leytherm/` | Trim procedure, conversion, resistor card formulas, the whole-circuit session and ngspice helpers |
| `tests/` | pytest tests and the planted faults; `tests/cases/` holds the inputs written for them |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | Design notes, block notes, the design review, the datasheet and its plots (`doc/plots.py`, which needs matplotlib; CI does not run it) |

Not built yet, and listed as pending: the real-number SystemVerilog model of the oscillator and the SystemVerilog counter with its bench and flow.
