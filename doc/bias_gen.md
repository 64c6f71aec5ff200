# Bias generator

The bias generator sets Q1's rest current from a replica and holds VB2 at Q2's base. It runs from VDD33 with sg13_hv devices, and the two followers that feed the core take their current from VPA. `akelay/blocks/bias_gen.py` builds it from the primitives, and `python -m akelay block bias_gen` writes its layout and its netlist (`views/bias_gen.spice`). The figures on this page are those of the schematic, with the extracted PA core as its load. The layout, and the same rows on its extraction, are in `doc/bias_gen_layout.md`.

| Port | Use |
| --- | --- |
| VDD33 | 3.3 V bias rail |
| VPA | PA supply; drains of the VT and VB2 followers |
| VT | return of RT, Q1's base bias through RT |
| VB2 | Q2's base |
| GND | ground and substrate |

Inner nets that the benches probe: `vb1` (replica base), `rc` (replica collector), `ng` (gate of the VB2 follower) and `vbg`.

## Circuit

**Reference.** Two npn13G2 diode stacks at 1:8 set VBG through a PTAT resistor, with an nmos-input OTA that forces equal branch currents. A second loop forces VBG across RREF (16 rppd segments of 2 by 20.39 um, 42.7 kohm at typ) and drives the gate line PG. A unit pmos on PG (w 10 um, l 2 um) carries IU = VBG / RREF, 25.9 uA at typ and 27 C. The OTA tails are fed from VDD33 through a 246 kohm resistor and never from the core, because a tail that follows the core current gave a second operating point with VBG near VDD33. The start-up branch senses the core current on a fourth core source, and a pmos injector feeds VBG while that current is missing. Once the core runs, the branch draws well under 1 uA. We kept VBG near 1.11 V rather than 1.2 V, because the npn13G2's VBE falls by only about 1 mV/K at these currents, and a VBG that rises slightly with temperature cancels most of RREF's drift.

**Replica loop.** One npn13G2v (Nx 1, le 5 um) carries 15 units of IU, 388.6 uA at typ and 27 C. An nmos follower from its collector drives its base directly, so no large capacitor sits inside the loop, and four 30 um MIM units at the collector (5.4 pF) set the dominant pole. The replica's collector sits at about 1.8 V while Q1's sits at MID, so the ratio comes from simulation: 5.657 mA in Q1 against 388.6 uA gives 14.56 on the extracted core at typ and 27 C, against 16 by emitter area (the `bias_dc` operating point, run by hand on 2026-12-23 on a copy of the netlist with an ammeter in the replica's collector). RREF and the unit count were trimmed for 5.67 mA there.

**VT buffer.** A two-stage OTA with a pmos input pair compares VT with VB1 and drives an nmos follower (320 um, l 0.45 um) whose drain is on VPA, with a 200 uA sink. So VT carries C1 and Q1's base current outside the replica loop, and it holds VB1 under any base current that the follower can source. VB1 reaches the OTA through 10.6 kohm and 0.94 pF, which keeps the OTA's kickback off the replica's base. The stage-2 device is sized for zero systematic offset, and VT sits 0.02 mV below VB1 at every corner.

**VB2 reference.** Two units of IU flow through ROFF (5 rppd segments of 1 by 9.78 um, 12.9 kohm at typ) into a second npn13G2v diode, so VB2 is one VBE plus IU x ROFF and tracks Q2's VBE. IU x ROFF is VBG times a ratio of rppd resistors, so it does not move with the resistor corner. ROFF was trimmed for 1.400 V at typ and 27 C, the value that rests MID at 0.6185 V.

**VB2 buffer.** A second copy of the OTA drives a class-AB output. The nmos follower (1280 um, l 0.45 um) has its drain on VPA, so Q2's base current comes from the PA supply, and a pmos follower (320 um) in its own nwell sinks. A diode pair carrying 25 uA between the two gates sets the idle current, about 0.24 mA (16 and 8 times the diodes). The loop is compensated by a 4.1 pF Miller capacitor with C2 as its load.

Every pmos sits on its own source or on VDD33, and no subcircuit carries `m=`. `tests/test_bias_gen.py` reads the netlist for these rules.

## Results

`.ci/run` on a clean clone of commit 09fee7b, 2026-12-23 (`signoff run signoff/pa.toml` inside `make test`, on the extraction `build/pa_core.series.spice` from `make extracted`). The same figures came from a run in the checkout before the last change of `bias_start`'s options. The rows are measured on this schematic and are met there.

The locked bias rows are all relative, so an RREF drawn 10 % long passes every one of them. `signoff sim signoff/pa.toml bias_dc --corner typ` on a copy of the project with RREF's segments at 22.43 um instead of 20.39 um gave Q1's rest current as 5.176 mA against 5.657 mA (-8.5 %) on 2026-12-23. Four spec rows of our own in `signoff/pa.toml` hold the absolute figures that the PA depends on, at every corner unless named: `iq1_rest` (Q1's rest current within 5 % of 5.67 mA, at typ only, because 5.67 mA is the design value there), `idd33_budget` (2 mA at most, the VDD33 budget that the PAE row charges), `vb2_headroom` (0.3 V at least) and `vb2_sink_full` (50 mV at most). Their limits are in the table. `.ci/run` on a clean clone of commit 3d70f3c (2026-12-23, the signoff run inside `make test`) held all four on this schematic (`ROW/schematic` passes) with the figures of the table, 5.657 mA at typ, 0.981 mA at bs, 0.414 V at ws and 0.231 mV at ws at worst.

| Figure | Limit | typ | ws | bs |
| --- | --- | --- | --- | --- |
| Q1 rest current, `iq1_ma` | 5.67 mA within 5 % at typ (`iq1_rest`) | 5.657 | 5.161 | 6.127 |
| Spread of Q1's current, -40 to 85 C, `iq_spread_pct` | 10 % (stretch) | 3.14 | 2.35 | 3.73 |
| VDD33 current, `idd33_ma` | 2 mA (`idd33_budget`) | 0.896 | 0.823 | 0.981 |
| VPA current of the two followers, `ivpa_bias_ma` | | 0.465 | 0.444 | 0.503 |
| VBG (V) | | 1.110 | 1.127 | 1.092 |
| VT (V) | | 0.7835 | 0.7340 | 0.8409 |
| VB2 (V) | | 1.4002 | 1.3485 | 1.4617 |
| VB2 shift, 2 mA sunk to 2 mA sourced, `vb2_shift_mv` | 50 mV | 0.047 | 0.130 | 0.022 |
| VB2 shift, 2 mA sunk to 15 mA sourced, `vb2_shift_full_mv` | 50 mV (`vb2_sink_full`) | 0.061 | 0.231 | 0.032 |
| Gate headroom of the VB2 follower at 15 mA, `vb2_headroom_v` | 0.3 V (`vb2_headroom`) | 0.741 | 0.414 | 1.056 |
| `vb1_overshoot_pct` | 20 % | 10.8 | 6.8 | 14.0 |
| `vb2_overshoot_pct` | 20 % | 1.5 | 0.3 | 3.8 |
| VB2 overshoot for 0 to 15 mA, `vb2_full_overshoot_pct` | | 2.1 | 0 | 5.7 |
| `iq_settled_pct` | 95 to 105 % | 99.99 | 99.99 | 99.99 |
| Time constant of VT after a 300 uA step, `tau_vt_vt_ns` | aim 20 ns | 19.7 | 30.5 | 12.8 |
| Time constant of VB2 after a 300 uA step, `tau_vb2_vb2_ns` | aim 20 ns | 9.1 | 14.3 | 5.6 |
| Slowest time constant of VT and VB2, `tau_slow_ns` | aim 20 ns | 72.8 | 86.5 | 54.5 |

The VDD33 current is 0.90 mA at typ (2.96 mW), well inside the 2 mA budget. The PAE row charges it with the 0.93 mW that the followers draw from VPA. Against the 26 mW that the PA draws from VPA at +9.5 dBm, the two cost about 3 to 4 points of PAE near 25 %, which the pending row `pa:spec:pae` has to carry once `pa_tran` runs with the bias generator in place.

The worst `vb1_overshoot_pct` comes from VT after the 30 uA step at VB1, where VT moves by 0.9 mV and rings back past its settled value. VT's own 300 uA step overshoots by 0.5 to 3.1 %. VB1's response to the VT step moves by 0.02 mV or less, under the post script's 0.1 mV floor, and is left out of the worst figures.

`tau_slow_ns` is set by the same VB1 step. VT follows a slow tail of VB1 there, which we take to be the replica's self-heating, but we have not traced it. The drive steps of `pa_tran` load VT and VB2 and leave the replica alone, so their settling is set by `tau_vt_vt_ns` (30.5 ns at ws) and `tau_vb2_vb2_ns`. The VT figure at ws misses the 20 ns aim. The Miller capacitor of the VT OTA is 5.4 pF, because 2.7 pF left VT ringing by 9 to 14 % after its own step (schematic-core runs of the same benches, 2026-12-23).

## Mismatch

The stretch row `iq_mismatch` reads 12.7 % (sigma over mean of 30 samples at typ) against 3 %, and it is out of reach with this kit. The kit's HBT mismatch gives every npn13G2v instance an area factor of sigma 10 % whatever its size (`qarea` in the kit's HBT mismatch library). The replica is one instance and Q1 is four, so their ratio alone has a sigma of about 11.2 % by hand, and Q1's own four instances give 5 % even against a perfect replica. We have not split the simulated 12.7 % by source. On the extraction of the layout the row reads 18.5 % (`doc/bias_gen_layout.md`).

## Loop stability

Loop stability is judged from the steps of `bias_step`, not from an AC loop gain, because self-heating inverts the sign of an AC loop gain below the replica's thermal pole. No AC loop gain is shown here, so there is no hand comparison below that pole.

## Crossings outside CI

Run on 2026-12-23 with the same benches and the same extraction, by hand outside signoff: slow-cold (ss, wcs, -40 C, VPA 1.9 V, VDD33 3.0 V) and fast-hot at low supply (ff, bcs, 85 C, VPA 1.9 V, VDD33 3.0 V).

| Figure | slow-cold | fast-hot |
| --- | --- | --- |
| `iq1_ma` | 5.041 | 6.342 |
| `iq_spread_pct` | 2.35 | 3.69 |
| `idd33_ma` | 0.801 | 0.994 |
| `vb2_shift_mv` | 0.044 | 0.070 |
| `vb2_shift_full_mv` | 0.184 | 0.103 |
| `vb2_headroom_v` | 0.276 | 0.595 |
| `vb1_overshoot_pct` | 10.7 | 12.9 |
| `vb2_overshoot_pct` | 0.4 | 3.1 |
| `iq_settled_pct` | 99.99 | 99.99 |

The gate headroom at slow-cold is 0.276 V, short of the 0.3 V that the buffer is designed for at ws. VB2 still holds to 0.18 mV there, because the OTA's output reaches 2.72 V, so the miss costs margin and not regulation. It is listed in `signoff/pending` under the crossings.

## Simulation hazards

The kit's HBT model with self-heating makes both the operating point and the start-up transient fragile in this circuit. The model reports a NaN in its temperature limiting function, and then gmin and source stepping fail or a transient stops with a timestep too small, in an HBT of the reference or of the replica. Small changes of the netlist or of a deck's control lines move the failure from one corner to another. The final netlist finds its operating point at every corner and in every mismatch sample of the signoff run. `bias_start` runs with Gear integration at reltol 3e-5, because with the defaults, and at 1e-4 at the slow-cold crossing, its transient stopped while VDD33 was near 1 V. Self-heating stays on.

## Open

- The layout of `bias_gen`, its rings and the ring check.
- Q2's full-drive base current from `pa_tran`, which replaces the 15 mA of `bias_load` and `bias_step`.
- `tau_vt_vt_ns` at ws (30.5 ns against the 20 ns aim) and the unexplained slow tail that sets `tau_slow_ns`.
- The start-up branch is not shown to be needed. In a study of the reference alone (2026-12-23, decks not kept in the project), the 10 ms ramp without the injector still reached the operating point at typ and ws, and at bs the transient stopped before the end.
