# Leytherm

Leytherm is a die-temperature sensor hard macro for a SKY130 power-management chip. A PTAT current from a ΔVBE/R core charges and discharges a 2 pF MIM integrator between VL = VREF/3 and VH = 2·VREF/3, and each full swing is one period of OUT, so the rate (near 500 kHz at 27 °C) follows absolute temperature. The comparator is a threshold-compensated inverter Schmitt trigger: for each threshold a replica inverter, servoed to its divider tap through a long-channel feedback pair, sets the switching point of a main inverter built from copies of the replica's devices. One production trim at 27 °C picks the core's resistor through a 7-bit code, and the datasheet conversion turns a count of OUT edges and the code into temperature.

```
 VREF ─► divider ─┬─ VL ─► follower ─► replica L ─ VgL ─┐
                  └─ VH ─► follower ─► replica H ─ VgH ─┤
                                                        ▼
 VDD ─► ptat_core ─► steering ─► integrator VC ─► follower ─► main L, main H ─► latch ─► out_buffer ─► OUT
          ▲  PBIAS, PCAS ▲ UP/UPB                                                │
 TRIM[6:0] ─► trim_resistor   └──────────────────── phase ─────────────────────┘
```

This is the first transistor-level cut. Every analog block is transistors and kit devices, and the whole circuit oscillates at every corner, but several rows of the specification are still open; they are listed in `signoff/pending` with their best figures, and `doc/design_notes.md` explains why.

## Results

Figures from the `signoff run signoff/leytherm.toml` of this cut (the start-up rows from single-bench runs of the fixed startup bench) on 8 cores (all on the schematic with estimated wire loads). Rows that miss stand in `signoff/pending` with their reasons.

| Row (specification) | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| rate_typical, osc.freq_khz | 475 to 525 kHz | 485.6 | | | met |
| rate_tracks_temperature, osc.ptat_ratio | 0.7 to 1.4 | 0.971 | 0.794 | 1.056 | met |
| error_after_trim, worst of -40/27/125 C | ±4 C | -55.1 | -83.8 | -36.6 | open |
| untrimmed_spread, sigma of 30 samples | 4 C | 76.6 (29 samples read) | | | open |
| trim_step | 0.6% | | 0.49 (single-bench run) | no value | open |
| trim_range_up / trim_range_down | 25% each | | 36.0 / 26.9 (single-bench run) | no value | open |
| supply_sensitivity | 0.5% | 3.4 | 6.3 | 3.6 | open |
| ptat_startup, -40 and 125 C | 1% | 1.22, 1.21 | 1.69, 5.12 | 0.15, 0.11 | open |
| startup_out_rate (project row), -40 and 125 C | 1% | 0.10, 0.14 | 0.90, 1.29 | 0.51, 0.79 | open |
| power | 36 uW | 30.0 | | | met |
| replica_loop_stability, L and H | 45 deg | 81.9, 82.9 | 82.8, 83.3 | 82.7, 83.4 | met |
| model and counter rows | | not built | | | open |

Project rows from the plan and its reviews:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core_headroom, smallest saturation margin | 50 mV | 124.8 | 96.8 | 149.9 |
| core_supply, core current over 1.62 to 1.98 V | 0.2% | 0.028 | 0.058 | 0.079 |
| core_loop_stability, -40 and 125 C | 45 deg | 54.4, 64.1 | 50.8, 62.4 | 57.0, 65.3 |
| comparator_delay_low / high | 0 to 5 ns | 3.0 / 3.1 | 28.8 / 55.1 | 123.3 / -10.4 |
| comparator kick change over the supply, L / H | 1 mV | 0.04 / 0.07 | 0.06 / 0.15 | 0.29 / 0.02 |
| trim_switch_share | 0.15% | 0.040 | 0.134 | 0.030 |
| trim_switch_leakage (string alone, 125 C) | 0.05% | 24.0 | 24.0 | 24.0 |
| xhigh_restoration, fixed section against the card | 0.1% | 0.0067 | 0.0066 | 0.0066 |
| trim decoder, switches closed at codes 0, 64, 127 | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |


## Running it

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a `SIGNOFF PASS` from `signoff run signoff/leytherm.toml` signs the macro off; this cut ends `SIGNOFF OPEN`, with every failing item on the pending list.

| Command | What it does |
|---|---|
| `make rate` | Simulates the whole circuit at the typical corner and prints the rate (`freq_khz`) |
| `make layout` | Draws the core (`layout/leytherm_core.py`, run with `$PYTHON_EXE`, which has the klayout module) into `build/layout/leytherm_core.gds` for `signoff run signoff/leytherm_core.toml` |
| `make test` | Everything CI runs: prints `signoff/pending`, checks the generated trim resistor, runs the Python tests, then `signoff run signoff/leytherm.toml` |

`.ci/run` installs the Python packages into a private virtual environment and calls `make test`. Scratch runs of one bench at one corner use `signoff sim signoff/leytherm.toml BENCH --corner tt`.

Wall time of each bench in that run (minutes: the longest single run and the sum over its runs; eight runs share the machine, so a run alone is faster). The whole run took about 60 minutes, over the 30-minute aim, and stands in the pending list.

| Bench | Runs | Longest | Sum |
|---|---|---|---|
| comparator | 3 | 5.6 | 16.2 |
| core_loop | 6 | 0.5 | 2.4 |
| core_op | 3 | 0.5 | 1.1 |
| osc | 3 | 2.3 | 6.4 |
| power | 1 | 2.4 | 2.4 |
| replica_loop | 3 | 0.1 | 0.1 |
| resistor | 3 | 0.9 | 2.0 |
| startup | 6 | 13.2 | 52.5 |
| supply | 3 | 8.4 | 23.5 |
| trim_error | 9 | 27.5 | 152.6 |
| trim_ladder | 3 | 20.0 | 57.5 |
| trim_switch | 3 | 3.4 | 7.2 |
| untrimmed | 30 | 2.0 | 48.8 |

## Blocks

| Cell | Contents |
|---|---|
| `ptat_core` | pnp_05v5 1:8 (nine instances), error amplifier on the two emitters, cascoded PMOS sources in strong inversion, start-up branch, leakage dummies on the 1x emitter |
| `trim_resistor` | res_xhigh_po and res_generic_po fixed section and a 128-tap geometric string, 7-to-128 decoder and one transmission gate per tap; generated by `cells/gen_trim_resistor.py` |
| `steering` | Cascoded PTAT source and sink, steered to VC or to dump nodes |
| `integrator` | Eight 250 fF cap_mim_m3_1 units |
| `schmitt` | Native followers, VL and VH threshold-compensated inverters with their replica loops, second stages referenced to each Vg, set-reset latch |
| `divider` | Three res_high_po legs from VREF |
| `out_buffer` | Two inverters into the pad buffer's 50 fF |
| `leytherm_core` | schmitt and steering, the block to be drawn |
| `leytherm` | Top level; `cells/leytherm_wires.spice` holds the estimated wire loads |

## Ports

| Port | Direction | Range |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| VREF | input | 1.2 V from the tester, through its source impedance |
| TRIM0 to TRIM6 | input | static VDD logic, TRIM6 the MSB; 64 is the nominal code and 127 the highest rate |
| OUT | output | VDD logic, rate output |

## Trim and conversion

`leytherm/trim.py` takes one count of OUT rising edges, taken in a window of 160000 cycles of the 8 MHz bench clock at a known temperature, and returns the code that brings the rate closest to the nominal design rate there. It refuses a missing or garbled count and one that no code can reach. `leytherm/conversion.py` turns a count and the stored code back into temperature. It assumes that the trim put the part on the nominal rate at 27 °C, and it carries the composite temperature curve of the code's own mix of res_xhigh_po and res_generic_po from the kit's model cards, together with the comparator's typical delay (each half period carries twice the delay). ngspice drops res_xhigh_po's temperature coefficient, so `trim_error` simulates a netlist whose res_xhigh_po lengths are rescaled to the card's value at each temperature (`leytherm/resistors.py`), and prints the unrestored error beside it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, with the reason for each size beside the device |
| `benches/` | ngspice decks, the shared `harness.spice` and the command benches in Python |
| `leytherm/` | Trim procedure, conversion, resistor card formulas, ngspice helpers |
| `tests/` | pytest tests; `tests/cases/` holds the inputs written for them |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes, the design review, the datasheet and its plots (`doc/plots.py`, which needs matplotlib; CI does not run it) |

Not built yet, and listed as pending: the real-number SystemVerilog model of the oscillator, the SystemVerilog counter with its bench and flow, the drawn core, and the planted faults.
