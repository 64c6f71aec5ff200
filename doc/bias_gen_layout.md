# Bias generator layout

`python -m akelay block bias_gen --out build/bias_gen` draws the circuit of `doc/bias_gen.md` from the primitives alone and writes its netlist beside the layout. The netlist is the one the schematic benches ran, so signoff's rebuilt check holds `views/bias_gen.spice` against it. The block measures 307.1 by 224.8 um (69,036 um2, signoff's `bias_gen.area_um2`).

## Floorplan

The cells stand in four bands, lowest first.

| Band | Cells | Ring |
| --- | --- | --- |
| Capacitors | C1 (PG to VDD33), C3 (VB1's filter), C2 (replica collector), C4 and C5 (Miller capacitors of the VT and VB2 buffers) | none |
| Resistors and HBTs | RREF, the two R2, RB, R1, the VB1 filter resistor and ROFF; the bandgap diodes (one npn13G2 beside eight); the replicas of Q1 and Q2's base (one npn13G2v each) | a ptap ring around each of the three groups; the ring around the two replicas is the ring around the bias mirror |
| nmos | two rows: the bias and start-up mirrors, the OTA pairs and loads, the replica's follower; then the two followers and the class-AB chain | one ptap ring |
| pmos | the pmos of VDD33 in two rows in one NWell; beside them the OTA input pairs and the two class-AB pmos, each in its own NWell | an ntap ring on each NWell, one ptap ring around the VDD33 well and one around the four others |

Every matched pair and mirror is the common-centroid row of `mos_pair` or `mirror` with its dummies. The NWell under an ntap ring covers all that the ring holds, so each pmos sits in the well that its ring ties. The ntap rings of different nets keep 4 um between them, which holds NBL.c. Every capacitor's top plate leaves its array on a TopMetal1 tab, past the Metal5 sheet, and a via stack brings it down to Metal3.

`python -m akelay check rings build/bias_gen` finds 87 nmos, 86 pmos, 11 HBT and 89 resistor pieces in the GDS and places every one of them in a closed, tied and connected ring (five ntap rings and six ptap rings).

## Wiring

`akelay/router.py` wires the block on two levels. Each pin gets a Metal3 column to a Metal4 track of its net, one track for each group of cells, and the tracks of a net are then joined by one more track. A column lands on Metal1 and Metal2 pins through via stacks, on the capacitors' Metal5 sheets through Via4, and on the HBTs' Metal3 straps directly. The router keeps every other net at 0.25 um (0.65 um beside metal wider than 10 um), closes any narrower gap to its own net, and keeps one column above the middle of every pin shorter than 3 um for that pin's net, because the drain straps of a mirror lie below each other and a column of another net over one of them leaves it no way out. A pin that no single track can serve gets a short stub on its free side first, which the diode-connected HBTs need (collector above the emitter, base below it).

Columns and tracks are 0.3 um wide with one via. The landings that carry more than a bias current are sized from their current, 1.25 times the figures of the bias benches: the drain of the VT follower and the sink of the class-AB pmos (4.7 and 2.5 mA), and the ground return at the replica (4.3 mA). The tracks of VPA, GND, VB2 and VDD33 are 2.4, 2.2, 1.3 and 1.0 um wide. These widths are not held by `make current` yet (`unbuilt:check:strap_current`).

Two rules of the wiring come from the extraction:

- Each buffer's OTA reads its output on the middle of the follower's source strap, on a wire of its own that the rest of the net keeps its spacing from, and the port is pinned on that same spot. With one shared wire, the 200 uA that the nmos bias line sinks from VT set VT 4.4 mV above VB1 on the RC extraction, and Q1 rested at 6.259 mA instead of 5.657 mA. While the router still let the rest of VB2 touch the sense wire, the pull-down's current ran along it and VB2 moved by 14 to 16 mV from 2 mA sunk to 2 mA sourced on the RC extraction, against 2.75 mV now.
- GND is pinned on the replica's emitter strap. Q1's rest current follows the replica's emitter potential at about 4 % per mV, so the level above must join Q1's emitters to the block at this point.

## Pins

Every port is a pin shape and a label on metal in the top cell.

| Port | Metal | Where |
| --- | --- | --- |
| VDD33 | Metal4 | left end of the first VDD33 track, in the pmos band |
| VPA | Metal2 | drain strap of the VB2 follower (MN15) |
| VT | Metal2 | middle of the source strap of the VT follower (MN11), where its OTA reads it |
| VB2 | Metal2 | middle of the source strap of the VB2 follower (MN15), where its OTA reads it |
| GND | Metal3 | emitter strap of the replica of Q1 (Q3) |

VPA, VB2 and VT sit on the followers' straps because those straps already carry the full-drive currents, which the level above must take from there on wide metal. VB2 and VT are 4 um wide, so that the level above joins them where the loops hold them.

## Extraction

signoff extracts the block with capacitance only. Magic's resistance extraction puts more than 2,000 resistors above 5 kohm, up to 1.1 Mohm, between pieces of GND that the layout joins by metal and ptap rings, and `bias_start` stops on that netlist (`bias_gen:extraction:rc` in `signoff/pending`). The DC benches run on the RC netlist by hand (`-D bias_parasitics=rc`), and their figures are below.

The table holds the bias rows on the extraction that signoff simulates, beside the schematic figures of `doc/bias_gen.md`, at typ, ws and bs. The extraction's figures come from `signoff run signoff/pa.toml` in the checkout on 2026-12-24, started at 06:31 UTC on the final layout of this note (22 of 22 spec items and 5 of 5 faults passed, SIGNOFF PASS on the last line). The schematic's come from the run of `doc/bias_gen.md`.

| Figure | Limit | Schematic typ / ws / bs | Extraction typ / ws / bs |
| --- | --- | --- | --- |
| `iq1_ma` | 5.3865 to 5.9535 mA at typ (`iq1_rest`) | 5.657 / 5.161 / 6.127 | 5.657 / 5.161 / 6.127 |
| `iq_spread_pct` | 10 % (stretch) | 3.14 / 2.35 / 3.73 | 3.14 / 2.35 / 3.73 |
| `idd33_ma` | 2 mA (`idd33_budget`) | 0.896 / 0.823 / 0.981 | 0.896 / 0.823 / 0.981 |
| `vb2_shift_mv` | 50 mV (`vb2_sink`) | 0.047 / 0.130 / 0.022 | 0.047 / 0.130 / 0.022 |
| `vb2_shift_full_mv` | 50 mV (`vb2_sink_full`) | 0.061 / 0.231 / 0.032 | 0.061 / 0.231 / 0.032 |
| `vb2_headroom_v` | 0.3 V (`vb2_headroom`) | 0.741 / 0.414 / 1.056 | 0.741 / 0.414 / 1.056 |
| `vb1_overshoot_pct` | 20 % (`vb1_step`) | 10.8 / 6.8 / 14.0 | 10.4 / 6.4 / 17.4 |
| `vb2_overshoot_pct` | 20 % (`vb2_step`) | 1.5 / 0.3 / 3.8 | 3.6 / 1.9 / 5.9 |
| `iq_settled_pct` | 95 to 105 % (`bias_start`) | 99.99 / 99.99 / 99.99 | 99.99 / 99.99 / 99.99 |
| `iq_mismatch`, sigma over mean of 30 samples at typ | 3 % (stretch) | 12.7 | 18.5 |

At DC the extraction adds only capacitance, so its DC figures equal the schematic's to the last digit printed. The capacitance moves the loops: VT's overshoot after the step at VB1 rises from 14.0 to 17.4 % at bs, 2.6 points inside its row, and VB2's from 3.8 to 5.9 %. The stretch row `iq_mismatch` reads 18.5 % against 12.7 % on the schematic, with Q1's rest current from 4.24 to 8.24 mA over the 30 samples. We have not traced the difference. In an earlier run with KLU in `bias_dc`, 4 of the 30 samples failed their temperature sweep (design review K4).

`make` and `make test` run these benches with `bias_start` at a largest step of 5 us, which gave the same figures as 1 us at typ in 3 min 55 s against 9 min 22 s. `bias_step` keeps its 0.5 ns step. At 1 and 2 ns VT's overshoot read 11.4 and 12.4 % at typ against 10.3 %, so a coarser step would move a binding figure.

## On the RC extraction

Run by hand on 2026-12-24 with the decks of `signoff sim signoff/pa.toml bias_dc -D bias_parasitics=rc`, without KLU. The typ column is the final layout. The ws and bs columns and the probes (in the unit pmos on PG and in the replica's collector) ran on the layout before the sense wires were kept apart from the rest of their nets, which leaves the DC figures at typ within 0.004 mA and 2.2 mV (VB2) of the final ones.

| Figure | Schematic typ | RC typ | RC ws | RC bs |
| --- | --- | --- | --- | --- |
| `iq1_ma` | 5.657 | 5.440 | 4.984 | 5.848 |
| IREF (uA) | 25.97 | 25.73 | | |
| Replica current (uA) | 388.6 | 373.8 | | |
| VT (V) | 0.78349 | 0.78232 | 0.73276 | 0.83980 |
| VB1 (V) | 0.78351 | 0.78244 | 0.73290 | 0.83995 |
| VB2 (V) | 1.4002 | 1.3951 | 1.3457 | 1.4586 |
| VBG (V) | 1.1097 | 1.1058 | 1.1228 | 1.0891 |
| `vb2_shift_mv` | 0.047 | 2.75 | | |
| `vb2_headroom_v` | 0.741 | 0.742 | | |

Q1's rest current is 3.8 % low at typ and still inside `iq1_rest`. Most of it is the replica's current, 3.8 % low against IREF's 0.9 %. The pmos on PG sit in four rows, each with its own source strap and column to VDD33, so a drop of a few millivolts on VDD33 between the unit pmos and the replica's mirror would set that ratio. We have not measured that drop itself. One source point for every unit on PG, or a much wider VDD33, is not drawn yet (design review K9). VT sits 0.12 mV below VB1, where the first layout put it 4.4 mV above.

## Crossings outside CI

`bias_start` and `bias_step` ran on the extraction that signoff simulates at the two crossings of `doc/bias_gen.md`, from a scratch configuration that includes `signoff/pa.toml` and adds the two corners (`signoff sim CONFIG BENCH --corner C --samples 0`, 2026-12-24, on the layout before the sense wires were kept apart). Every row is met.

| Figure | Limit | slow-cold | fast-hot, low supply |
| --- | --- | --- | --- |
| `iq_settled_pct` | 95 to 105 % | 99.991 | 99.990 |
| `vb1_overshoot_pct` | 20 % | 11.2 | 11.8 |
| `vb2_overshoot_pct` | 20 % | 2.1 | 5.2 |
| `tau_slow_ns` | aim 20 ns | 74.7 | 71.0 |

## Run time

In `.ci/run` on a clean clone of commit b299a66 held to 2 cores, signoff's spec check took 2719 s against 1377 s with the schematic, and the whole run 4454 s, over the 60 minutes that CI is allowed. The bias benches on the extraction took about 50 minutes of one core: 33 runs of `bias_dc` at 36 s, and 3 each of `bias_start` at 240 s, `bias_step` at 322 s and `bias_load` at 36 s (from the run folders' file times, with two runs sharing the two cores). The default solver is several times slower than KLU on the extracted core, and KLU fails here (design review K4).

