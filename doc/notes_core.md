# PTAT core and Kelvin trim resistor: design notes

## Design

The core current flows from the second unit into RTOP, down the whole trim string and into the eight-pnp emitter at RBOT. The fixed res_generic_po and res_xhigh_po section sits below tap 127, and tap 0 is RTOP itself. R(code) is the resistance from the sensed tap to RBOT. The decoder closes one tap switch from the chosen tap onto its group bus (G0 to G7, sixteen taps each) and one group switch from that bus onto RSENSE. RSENSE only drives the amplifier's gate, so neither switch carries current. An unselected bus is held at VSS by a minimum nfet, because a floating bus charges towards VDD through its junctions and then passes that leakage into the string through its off switches.

Both switches are two-finger pfet_01v8_lvt (tap switch w=6, group switch w=8, l=0.35) with the tap or the bus on the middle diffusion. The middle diffusion's field edge is only its two short ends, so a tap junction leaks about 2.2 pA at 125 C whatever the width, and the outer diffusions are shared with the neighbours in the row. There is no NMOS half: an nfet junction leaks 7.7 pA a tap out of the string at 125 C, and the PMOS alone conducts at every corner because the sensed tap always sits at E1, at least 0.4 V.

The error amplifier is an NMOS lvt pair (XMAP on RSENSE, XMAN on E1, w=300 l=5 each) with unit-copy loads and a tail of two unit currents. The tail is copied from a full bias unit through XMNB, and XMNR (a copy of an input device on E1) holds XMNB's drain near the tail's own voltage. At balance the load gate DA then sits where PBIAS must be, and the amplifier's gain (about 45 dB) only has to absorb what the copies do not match. The NBIAS devices are short (w=8 l=4), so NBIAS follows the bias unit within a microsecond at start-up.

| Port | ptat_core | trim_resistor |
|---|---|---|
| VDD, VSS | supply | supply of the decoder |
| PBIAS, PCAS | unit gate and cascode bias | |
| RTOP | top of the string, fed by the second unit | top of the string (tap 0) |
| RSENSE | amplifier input, the sensed tap | output of the group switches |
| RBOT | eight-pnp emitter | bottom of the fixed section |
| TRIM0 to TRIM6 | | static code, TRIM6 the MSB |

Start-up holds the core on a start diode until it runs, and then hands it to the amplifier. SXA rises with the supply ramp (gate capacitor XMSC and a sixteen-device pull-up gated by NBIAS) and two inverters square it into SXK. While SXK is high, XMSW closes XMSPD (a PMOS diode with the W/L of two units) onto PBIAS and XMSI1 and XMSI2 sink about 1 to 2 uA through it, so PBIAS settles near the working point instead of being pulled to the rail. XMS4 holds PCAS low so the cascodes conduct, and XMSE and XMSF send equal currents into E1 and RBOT. Equal currents keep the two emitters in their 1:8 ratio, so the heavily loaded E1 is charged as fast as RBOT and the amplifier is near balance when it takes over. A copy of 2.3% of the unit (XMSD1 to XMSD6) into XMSDN, mirrored four times by XMS3, pulls SXA down once it outweighs the pull-up, at a quarter to four fifths of the working current. XMCL, an lvt device from VDD to PBIAS with its gate on RTOP, lifts PBIAS far above the working current.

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

core_loop, phase margin in degrees at codes 64, 127 and 0 (unity gain 45 to 72 kHz, loop gain at 10 Hz 31 to 33 dB). The bench loads PBIAS with eight unit copies, about twice the macro's own load of about four units, so these margins are higher than the macro's:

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

Those waveforms showed a relaxation cycle rather than a slow settle: the kick drove the core to 2.5 to 4 uA, the amplifier pulled it back to near zero, its tail (a copy of the core current) then had no current left to climb with, and the comparator, whose tail also came from NBIAS, fired late and started the cycle again.

Later attempts, on the group-bus trim resistor (scratch runs at ss, -40 C and ff, -40 C, codes 0, 64 and 127):

1. PBIAS kick released by a fast detector (a 2.3% unit copy on PBIAS into a small NMOS diode, mirrored onto SXA), comparator removed. The kick still took the core to 3 uA before the detector answered, and the cycle repeated every 7 us at ss, -40 C.
2. No PBIAS kick. SXK instead injected current into E1 and boosted the amplifier tail, so that the amplifier itself pulled PBIAS down. With a strong boost the core overshot to 2.8 uA and the input pair went into triode; with a weak one the loop rang with the boosted gain until the slow detector let go (codes 0 and 64 still 16% and 1% off at ff, -40 C). The heavily loaded E1 also rose several microseconds after RBOT and RSENSE, so when the start-up let go the amplifier saw too much current and switched the core off.
3. Start diode with matched E1 and RBOT charge currents, as described above. The core rises to the diode's current without overshoot, and the amplifier takes over near balance. This is the committed design; its figures are in the table above.

The row stays open at ss_cold (-40 and 125 C) and tt, 125 C. What is left is the slow tail after hand-over: the amplifier's slew and bandwidth still follow the core current, so a code whose working current is far from the diode's (code 0 at ss, -40 C, 0.40 uA against about 0.6 uA) dips and climbs back over 10 us. A diode ratio chosen per code, or an amplifier tail with a floor of its own, are the next steps.

### Loop stability

The first amplifier's margin was 42.1 degrees at ss_cold, -40 C. The PMOS-only bus switches raised that point to 48.7 but took ss_cold, 125 C down from 50.6 to 43.6 degrees, where the sensed tap sits near 0.55 V and the switches see 1 V of body bias. Wider switches (w=10 and w=16) gave 2 degrees back. A lighter E1 (XMNR at a fifth of its area) made it worse, 39.7 degrees, which is how the sign of the E1 term showed up. About 10 pF on E1 (a pfet_01v8 w=60 l=20 gate, XMCE) brought every point to 46.6 degrees or more on the core_loop bench, but the whole circuit then oscillated: osc at tt, 27 C on the schematic showed the string voltage growing from 74.9 mV at 5 us into a 600 kHz swing between 47 and 107 mV by 20 us, with PCAS moving 140 mV, while core_loop at the same point gave 55.8 degrees and no second unity-gain crossing below 10 MHz. The same run without XMCE settles (core ripple 0.016%), so XMCE was removed and the ss_cold margin stays open at 43.6 degrees. The core_loop bench breaks only the PBIAS loop, so the oscillation runs through another path (PCAS or the tail copy on NBIAS), which the bench does not see.

### Kit trap

nfet_01v8 at w=0.42 l=20 stops an ss, -40 C transient at its first time point ("timestep too small" on the 1x pnp), in two different start-up circuits. The same device at l=16 runs, so the start-up sink is two l=16 devices.

### Tap switch leakage

Minimum transmission gates lost 0.157 to 0.170% of 0.8 uA at 125 C (resistor bench, all corners) against 0.05%. Each tap carried an nfet junction (7.7 pA out at 125 C) and a pfet junction (2.7 pA in), and RSENSE carried 128 more of each. By the per-junction figures, a flat PMOS-only string with two-finger switches would still lose about 0.07%, because RSENSE then has 129 shared diffusions on it. The committed group buses leave 128 tap junctions on the string, and only the selected bus's 17 diffusions and 8 group-switch diffusions on RSENSE: 0.0413 to 0.0468% (ss_cold to ff_hot).

Note that ngspice puts gmin (1e-12 S) across every junction. A PMOS tap junction at VDD minus 0.45 V reads 2.7 pA, of which 1.35 pA is gmin (the same device with ad=pd=0 reads 1.36 pA), so about half of the figure above is the simulator's. The bench keeps the default gmin, and the figure is reported as measured.

Tap and group switches at w=10 and w=16 raised the ss_cold, 125 C phase margin by only 2 degrees, so the narrower switches were kept for their smaller junction area.

## Crossing runs

core_op at ff, 125 C and 1.62 V: amplifier residual 8.6 uV, supply change 0.010%, start-up branch 24 nA, the core's own devices keep 81.8 mV, but the copies' cascodes (drain at 0.9 V) fall to -118 mV at code 127 and -36 mV at code 64. ss at -40 C and 1.62 V is the ss_cold row above. The res and cap crossings (ss with res low, ff with res high) were not run, because they need corners that the locked configuration does not define.

## Offset and matching

Thirty mismatch seeds at tt, 27 C, code 64 (core, trim resistor and eight copies, operating points, with the start-up comparator before its inverters were added): amplifier input offset (E1 minus RSENSE) mean 4.7 uV, sigma 274.5 uV, just over the 0.27 mV budget; a copy against the core's unit 0.259% sigma; the core's two units against each other 0.376% sigma.
