# PTAT core and Kelvin trim resistor: design notes

## Design

The core current flows from the second unit into RTOP, down the whole trim string and into the eight-pnp emitter at RBOT. The decoder closes one minimum transmission gate (nfet_01v8_lvt w=0.42 l=0.15 with pfet_01v8_lvt w=0.42 l=0.35) from the chosen tap onto RSENSE, and RSENSE only drives the amplifier's gate, so the switch carries no current. The fixed res_generic_po and res_xhigh_po section sits below tap 127, and tap 0 is RTOP itself. R(code) is the resistance from the sensed tap to RBOT.

The error amplifier is an NMOS lvt pair (XMAP on RSENSE, XMAN on E1, w=300 l=5 each) with unit-copy loads and a tail of two unit currents. The tail is copied from a full bias unit through XMNB, and XMNR (a copy of an input device on E1) holds XMNB's drain at the tail's own voltage, so the tail copies the unit without the DIBL error of a diode at another VDS. At balance the load gate DA then sits exactly where PBIAS must be, and the amplifier's gain (about 45 dB) only has to absorb what the copies do not match.

| Port | ptat_core | trim_resistor |
|---|---|---|
| VDD, VSS | supply | supply of the decoder |
| PBIAS, PCAS | unit gate and cascode bias | |
| RTOP | top of the string, fed by the second unit | top of the string (tap 0) |
| RSENSE | amplifier input, the sensed tap | closed tap switch output |
| RBOT | eight-pnp emitter | bottom of the fixed section |
| TRIM0 to TRIM6 | | static code, TRIM6 the MSB |

Start-up has three parts. SXA kicks PBIAS and PCAS down while the core is off (weak pull-up against XMS3 on NBIAS). SXB comes from a small comparator of RTOP against E1 (pair ratioed 2:1, so it trips at RTOP = E1 - 0.43 dVBE, that is 0.3 to 0.6 of the working current depending on the code) and kicks PBIAS down while the current is low. XMCL, an lvt device from VDD to PBIAS with its gate on RTOP, lifts PBIAS far above the working current.

The input pair is XMAP (gate RSENSE, drain DA, source TAIL) and XMAN (gate E1, drain PBIAS, source TAIL). In the top level these are `xleytherm.xptat.xmap` on net `xleytherm.rsense` and `xleytherm.xptat.xman` on net `xleytherm.xptat.e1`.

## Results

core_op (codes 64, 127 and 0 at the point's supply, code 64 also at 1.62, 1.80 and 1.98 V; saturation margins include the eight unit copies with their drains at 0.9 V):

| Point | sat_margin_min_mv | amp_error_uv | iptat_ua | supply_change_pct | startup_na | core_supply_ua |
|---|---|---|---|---|---|---|
| tt, -40 C, 1.8 V | 81.7 | 12.5 | 0.6548 | 0.0142 | 12.7 | 3.42 |
| tt, 27 C, 1.8 V | 87.5 | 11.0 | 0.8005 | 0.0129 | 18.7 | 4.18 |
| tt, 125 C, 1.8 V | 84.9 | 7.2 | 0.9816 | 0.0125 | 27.6 | 5.58 |
| ss, -40 C, 1.62 V | 77.7 | 14.9 | 0.5566 | 0.0173 | 5.7 | 2.89 |
| ss, 27 C, 1.62 V | 84.1 | 12.8 | 0.6800 | 0.0157 | 8.6 | 3.54 |
| ss, 125 C, 1.62 V | 1.8 (copy cascode, code 127) | 8.8 | 0.8337 | 0.0160 | 13.6 | 4.41 |
| ff, -40 C, 1.98 V | 85.8 | 12.3 | 0.7667 | 0.0116 | 29.2 | 4.02 |
| ff, 27 C, 1.98 V | 90.6 | 10.8 | 0.9377 | 0.0106 | 38.3 | 4.95 |
| ff, 125 C, 1.98 V | 86.9 | 6.4 | 1.1499 | 0.0104 | 50.3 | 8.49 |

startup_na misses its 50 nA at ff, 125 C by 0.3 nA: the weak SXA pull-up takes 36 nA there and the comparator tail 14 nA. A 1% comparator tail would bring it to about 45 nA, but the start-up runs below were made with 1.5%.

core_loop, phase margin in degrees at codes 64, 127 and 0 (unity gain 45 to 72 kHz, loop gain at 10 Hz 31 to 33 dB):

| Point | code 64 | code 127 | code 0 |
|---|---|---|---|
| tt, -40 C | 55.9 | 57.5 | 53.9 |
| tt, 125 C | 54.4 | 55.8 | 52.7 |
| ss_cold, -40 C | 43.4 | 42.1 | 43.6 |
| ss_cold, 125 C | 52.3 | 53.8 | 50.6 |
| ff_hot, -40 C | 58.2 | 59.8 | 56.4 |
| ff_hot, 125 C | 56.0 | 57.3 | 54.6 |

The ss_cold, -40 C margin misses 45 degrees. The non-dominant poles are the load mirror at DA (two unit gates, about 130 kHz at ss_cold) and the RSENSE node (the input gate behind the string, the pnp and the switch, whose resistance is highest at ss_cold). With RSENSE tied straight to the tap the margin rose by 11 degrees in a test run, so a wider PMOS half of the tap gate, or a capacitor on PBIAS, are the next steps; both were not tried.

resistor bench (restored res_xhigh_po, -40, 27 and 125 C, codes 0, 64 and 127):

| Corner | r_error_max_pct | r_error_code127_max_pct | sense_drop_max_pct | current_lost_max_pct |
|---|---|---|---|---|
| tt | 0.0172 | 0.0080 | 0.0059 | 0.1639 |
| ss_cold | 0.0159 | 0.0113 | 0.0093 | 0.1704 |
| ff_hot | 0.0172 | 0.0066 | 0.0044 | 0.1574 |

trim_switch: exactly one switch closed at codes 0, 64 and 127 at tt, ss_cold and ff_hot. osc at tt: 484.47 kHz (ptat_ratio 0.969).

## Attempts and failures

### Amplifier

1. Unit-copy loads with PCAS cascodes and a tail of four w=4 l=8 copies of a half-width bias unit: E1 minus RSENSE 22 to 59 uV (ff, 125 C, code 0), loop gain only 32 dB. The half-width bias unit ran 2.7% above half a unit (narrow-width effect) and the tail 1.6% under four times its diode (DIBL at 0.3 V against 0.59 V).
2. A four-high stack of unit halves for the bias and L=20 mirrors: 40 to 87 uV. The stack ran 1.8% low and L=20 still lost 1.6% to DIBL.
3. A full bias unit and the XMNR replica: 0.4 to 3 uV at all nine points. The load cascodes then had no room at ff, 125 C, code 127 (0 mV margin), because a cascoded load must fit under one VSG. They were removed; the residual grew to 8 to 15 uV from the loads' VSD (one VSG) against the core units' VSD.
4. The start-up comparator added later pulled its output only down to its tail node (about 0.3 V), where the kick device XMS5 still conducted at ff, 125 C: 188 uV. Two inverters now square the comparator output.

### Headroom

The PCAS diode (four pfet_01v8_lvt l=20) was widened from w=1 to w=1.5. At w=1 the unit stacks had 150 to 240 mV of margin at 125 C while the copy cascodes (drain at 0.9 V) went to -22 mV (tt, 125 C, code 127). At w=1.5 every device keeps at least 77 mV at the three corners. One point cannot be met by any PCAS: ss devices at 125 C and 1.62 V, code 127, where the unit stack needs about 0.64 V and a copy with its drain at 0.9 V keeps 1.7 mV (bench load 0.9 V; the steering source sees at most VH, 0.8 V).

### False operating points

- The cascoded bias unit cannot start itself: with PCAS at VDD the cascodes are off and NBIAS never rises (seen as zero current after a ramp from zero). XMS4 now pulls PCAS down with the kick.
- With the tail following the core, a state with several times the working current exists in which PBIAS, DA and TAIL meet, the input pair is in triode and the amplifier has no gain (ss, -40 C: 2.9 uA held for over 20 us). XMCL removes it.
- res_xhigh_po's false solution: core_op, core_startup and the resistor bench give a nodeset to every string node and to the xhigh body's inner nodes (t1, t2), and refuse a node outside 0 to VDD. One core_op run at ss_cold at 1.98 V had landed at -175 V on xtrim.xrxh0.t1 before the inner nodes had nodesets.
- A uic transient starts from the .nodeset values in ngspice, so the start-up deck carries none; its reference operating point is a separate deck.
- The resistor bench without nodesets at ss_cold read 4.5e5% of current lost (false solution), and with nodesets but default tolerances read a 0.58% drop across the closed switch. It now solves with KLU and reltol=1e-6.

### Start-up (core-only deck, codes 0, 64, 127, eight copies)

The amplifier's slew and bandwidth follow the core current, so any overshoot is followed by a deep undershoot from which a weak tail climbs back slowly, and RSENSE lags the current by about 1 to 2 us (the 1500 um2 input gate behind the string, the pnp and the switch).

| Attempt | tt 27 C | ss -40 C | ff 125 C |
|---|---|---|---|
| first kick (PBIAS only, 0.8 pF on SX) | no start: PCAS stayed at VDD | no start | no start |
| PCAS kick added | -79%, +5.7%, -0.3% | +490%, +361%, +253% (triode state) | +6.6%, -0.7%, +0.05% |
| XMCL clamp | -69%, +2.0%, -0.05% | -97%, -50%, +7.9% | +6.2%, -0.5%, +0.04% |
| comparator SXB, 0.1 pF on SXA | -39%, +2.9%, -0.3% | -90%, -35%, +9.3% | -8.1%, -0.7%, +0.05% |

Figures are settle errors at codes 0, 64 and 127 (current averaged over 28 to 30 us against the checked operating point), from scratch runs of the start-up deck. The committed cell (comparator output squared by two inverters, 1.5% comparator tail) gave on the core_startup bench:

| Point | code 0 | code 64 | code 127 |
|---|---|---|---|
| tt, -40 C | 30.6% | 88.7% | 0.60% |
| tt, 125 C | 326.8% | 4.43% | 0.54% |
| ss_cold, -40 C | 97.7% | 64.9% | 12.9% |
| ss_cold, 125 C | 55.4% | 5.23% | 0.45% |
| ff_hot, -40 C | 535.1% | 315% | 0.071% |
| ff_hot, 125 C | 5.05% | 0.68% | 0.047% |

The row stays open. The next step is a start-up that lands from below without overshoot, for example a kick whose strength is ratioed to the bias unit, so that the core never leaves the region where the amplifier has gain and current.

### Tap switch leakage

The minimum transmission gates still lose 0.157 to 0.170% of 0.8 uA at 125 C (resistor bench, all corners), against 0.05%. The kit gives a minimum nfet junction 8.3 pA and a minimum lvt pfet junction 3.9 pA of opposite sign at 125 C, independent of the corner, so 128 taps alone carry at least 0.5 nA (0.06%) with any switch that has a junction on every tap, and the RSENSE side doubles it. Recorded attempts: the first cut's w=72 switches in the current path (24%), minimum transmission gates (0.16%). A PMOS-only lvt switch would inject about 1.0 nA (0.12%) and, with its well at VDD, reaches 156 kOhm at ff, 125 C.

## Crossing runs

core_op at ff, 125 C and 1.62 V: amplifier residual 8.6 uV, supply change 0.010%, start-up branch 24 nA, the core's own devices keep 81.8 mV, but the copies' cascodes (drain at 0.9 V) fall to -118 mV at code 127 and -36 mV at code 64. ss at -40 C and 1.62 V is the ss_cold row above. The res and cap crossings (ss with res low, ff with res high) were not run, because they need corners that the locked configuration does not define.

## Offset and matching

Thirty mismatch seeds at tt, 27 C, code 64 (core, trim resistor and eight copies, operating points, with the start-up comparator before its inverters were added): amplifier input offset (E1 minus RSENSE) mean 4.7 uV, sigma 274.5 uV, just over the 0.27 mV budget; a copy against the core's unit 0.259% sigma; the core's two units against each other 0.376% sigma.
