# Trim ladder bench: notes

## Bench

The trim_ladder bench takes the ladder from the resistor network alone. One ngspice deck holds trim_resistor with its decoder, its TRIM inputs and VDD driven from ideal bench sources at the corner supply. A bench current source feeds RTOP with the core's working current at code 64 (ΔVBE over the card R(64) at the res corner, 0.792 uA at tt), and RBOT is held at the eight-pnp emitter estimate from `leytherm.core` (0.620 V at 27 C). The deck steps through the 128 codes with `alter` of the TRIM sources and one `op` each. Every string node and the inner nodes of the res_xhigh_po body get a `.nodeset` from `leytherm.core.hints`, the deck solves with KLU at reltol=1e-6, and any node outside 0 to VDD by more than 5 mV stops the bench without figures.

R(code) is the sensed drop (RSENSE minus RBOT) over the bench current. The predicted rate of each code is the core-current law with the design's integrator, swing, comparator lag and charge (`resistance_rate` in `leytherm.conversion`). The figures are:

| Figure | Meaning |
|---|---|
| step_max_pct | Largest rate step between adjacent codes, absolute, in percent |
| step_max_code | Lower code of that step |
| range_up_pct, range_down_pct | Highest- and lowest-rate code against code 64 |
| freq_khz_code_N | Whole-circuit rate at code N |
| confirm_error_code_N_pct | Measured rate ratio to code 64 over the predicted ratio, minus one |
| confirm_error_pct | Largest of those, absolute |
| step_transient_pct | Whole-circuit step between the two codes of the largest step |

The whole-circuit check uses `leytherm.part.Part` at codes 0, 64, 127 and the two codes of the largest step. The bench lists leytherm_core among its cells, so signoff hands it the extracted core, and `whole_circuit` then leaves out the schematic core and schmitt. Each code runs in its own ngspice session, two at a time. Code 64 starts from its own operating point. Every other code starts from the operating point of code 64 and has its TRIM inputs switched 1 us into the run, and its rate is taken over four periods after 25 us.

## Results

All at 27 C, the rows' temperature.

| Figure | tt, 1.8 V | ss_cold, 1.62 V | ff_hot, 1.98 V |
|---|---|---|---|
| step_max_pct (max 0.6) | 0.4228 | 0.4338 | 0.4119 |
| step_max_code | 0 | 0 | 0 |
| range_up_pct (min 25) | 27.498 | 28.699 | 26.353 |
| range_down_pct (min 25) | 23.121 | 23.719 | 22.530 |
| r_nominal_kohm | 67.977 | 80.069 | 58.002 |
| freq_khz_code_0 | 376.59 | 288.68 | 486.16 |
| freq_khz_code_1 | 378.40 | 290.24 | 488.64 |
| freq_khz_code_64 | 497.95 | 384.84 | 639.45 |
| freq_khz_code_127 | 648.91 | 507.45 | 822.41 |
| confirm_error_code_0_pct | -1.628 | -1.663 | -1.861 |
| confirm_error_code_1_pct | -1.569 | -1.556 | -1.765 |
| confirm_error_code_127_pct | 2.211 | 2.456 | 1.788 |
| step_transient_pct | 0.4826 | 0.5425 | 0.5093 |
| confirm_error_pct (max 0.25) | 2.211 | 2.456 | 1.861 |
| bench wall time | 8.5 min | 7.2 min | 8.2 min |

Each column is one `signoff sim signoff/leytherm.toml trim_ladder --corner CORNER -j 2` run on the extracted core, with the corner's supply and res and cap settings. trim_step and trim_range_up are met at all three corners. trim_range_down and trim_ladder_confirmation are missed at all three, as described below.

OUT was checked in the dumped waveforms (`out_code_N.txt` in each run folder) at ss_cold and ff_hot. It swings rail to rail at every code with clean edges. The rate of single periods scatters by about 0.3% at tt even at code 64, which is close to the 5 ns time step against a 2 us period, so the four-period average carries roughly 0.1% of resolution. At ss_cold the switched codes still move by about 1% from one period to the next after 25 us (code 0 from 287.2 to 290.8 kHz), so their figures there carry about 0.5% of uncertainty. Both are well below the confirmation error found.

## Failures and open rows

### Rate range below code 64

range_down misses its 25% at every corner (23.12% at tt, 23.72% at ss_cold, 22.53% at ff_hot). The network alone gives R(0)/R(64) = 1.376, which would be 27.3% down without the comparator. The comparator's lag does not scale with R, so it compresses the rate range, and with the lag sum of the extracted core (195.84 ns, 0.39 us of a 2 us period) the lowest code no longer reaches 25%. The whole circuit agrees, with code 0 at 24.37% below code 64 at tt, 24.99% at ss_cold and 23.97% at ff_hot. The R(0)/R(64) figure is the tt one. The ladder needs more resistance above code 64, for example a larger step per tap or more taps. Nothing was changed in the resistor for this bench.

### Confirmation against the whole circuit

The measured ratios differ from the predicted ones by 1.86 to 2.46% (worst at code 127 at tt and ss_cold, at code 0 at ff_hot), against 0.25%. The errors change sign across code 64 (-1.6% at code 0, +2.2% at code 127), so the measured range is wider than predicted. A straight-line fit of the four measured periods against R(code) splits each period into a part that follows R and a fixed part. The design carries 619 fC a half period (C times the swing plus the comparator's 139 fC) and a lag sum of 195.84 ns.

| Corner | Charge a half period (fC) | Fixed time a period (ns) | Lag sum (ns) | Largest fit residual |
|---|---|---|---|---|
| tt | 682 | 282 | 141 | 0.07% |
| ss_cold | 773 | 292 | 146 | 0.13% |
| ff_hot | 604 | 264 | 132 | 0.13% |

The charge figure assumes the core current is ΔVBE/R(code). The fit leaves little of the period, so the network's R(code) itself follows the whole circuit, and it is the split of the period into an R-proportional and a fixed part that is off. At tt either the core current in the whole circuit is about 10% below ΔVBE/R(code), or the comparator's lag grows with the period. The split also moves with the corner, while the conversion carries one typical curve. The conversion's lag and charge (datasheet constants) should be refitted against whole-circuit runs at several codes before this row can be met.

### Code 0 operating point

At code 0 the whole circuit's operating point lands on a point with the core nearly off (PBIAS at 1.56 V, E1 32 mV above RSENSE, dynamic and true gmin stepping both used), whatever the order of codes in the session. The transient from there started the core into a high-current state and OUT ran at 1360 kHz at tt, a confirmation error of 255%. Hints for the code's own string voltages and group buses did not help (PBIAS 1.62 V). The bench therefore reaches every code other than 64 by switching the TRIM inputs from code 64 during the run. After a switch from code 64 to code 0 at tt the rate was within 0.15% of its final 376.6 kHz from 25 us on. Note that a part powered up at code 0 is a start-up question, which the core_startup_settle row covers.

### Log garbled by ngspice notes

The first ladder deck joined stderr to stdout, and ngspice's "Starting dynamic gmin stepping" notes landed inside printed node lines (40 of the 128 points went through gmin stepping). The bench now keeps stderr apart, and it refuses a log in which the points print different node sets.

## After the fixes

The two open rows above were closed later. The string now grows 0.53% a tap, and the conversion carries a lag and charge fitted to the macro's rates at codes 32, 64 and 96 (Design notes, Error after trim and Trim range with the lag in the period). In the clean-clone CI run: largest step 0.474 / 0.483 / 0.466%, range up 32.1 / 33.2 / 31.1%, range down 25.7 / 26.2 / 25.2%, and confirmation 0.246 / 0.70 / 0.31% at tt / ss_cold / ff_hot. The confirmation stays open at ss_cold and ff_hot.
