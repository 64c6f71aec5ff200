# PA core layout

The layout of the PA core holds the cascode of Power Amplifiers, Section 16.8, with le = 5 um devices (design review R1), the VB2 decoupling C2, the VPA decoupling CPA, the input side (CIN, RT and C1) and the output damping (RD and the RS-CS snubber). The input side and the damping are described, with the runs that sized them, in the note on the small-signal bench beside this one (doc/pa_sp.md). The bias generator is laid out as a block of its own (doc/bias_gen_layout.md) and is not placed in the core yet, so VT and VB2 are pins for now. `python -m akelay block pa_core --out build/pa_core` (or `make gds`) writes the layout and its netlist side by side, and the committed netlist `views/pa_core.spice` is held equal to the built one by the rebuilt check.

## Ports

| Pin | Metal | Net |
|---|---|---|
| RFIN | Metal5 | CIN bottom plates, lower edge of the left CIN array |
| VT | Metal2 | RT's return and C1's bottom plates, in the channel below the ring |
| VB2 | Metal2 | Q2 base and C2 bottom plate, right of the ring |
| RFOUT | TopMetal2 | Q2 collector strap |
| VPA | Metal5 | CPA bottom plate |
| GND | TopMetal1 | Q1 emitter strap, top plates of C2 and CPA, ptap ring |

MID (Q1 collector, Q2 emitter) is labelled on TopMetal1, B1 (Q1 base) on Metal2 and SN (between CS and RS) on Metal2, for probes.

## Devices

| Ref | Built from | Value |
|---|---|---|
| Q1 | `hbt_array`, 4 x npn13G2v, Nx 4, le 5 um, repeated | 9.6 um2 of emitter |
| Q2 | same as Q1 | 9.6 um2 of emitter |
| C2 | `mim_array`, 16 units of 30 um | 21.7 pF at cap typ, from the unit formula of `mim_array` (1.5 fF/um2 and 40 aF/um), which `tests/test_mim_capacitance.py` holds to ngspice at typ |
| CPA | `mim_array`, 16 units of 29 um | 20.3 pF at cap typ, as for C2 |
| CIN | two `mim_array`, 16 units of 30 um | 43.4 pF, RFIN on the bottom plates |
| RT | `rppd_array`, 4 segments of w 4 um, l 2.815 um in parallel | 49.98 ohm, B1 to VT |
| C1 | three `mim_array`, 16 units of 30 um | 65.0 pF, VT on the bottom plates |
| RD | `rppd_array`, 8 segments of w 1 um, l 4.595 um in series | 10.0 kohm, RFOUT to VPA |
| CS | `mim_array`, one unit of 8 um | 97.3 fF, RFOUT to SN |
| RS | `rppd_array`, 4 segments of w 4 um, l 5.9 um in parallel | 99.96 ohm, SN to GND |
| ring | `draw_ring`, ptap1 pieces, 2 um wide | GND |

## Floorplan

Q2's row sits directly above Q1's, so each Q1 collector feeds the Q2 emitter above it through one TopMetal1 plate (MID) that is as wide as the row. Q1's emitter strap on TopMetal1 runs out of the ring to the left, to CPA's top plates and the GND pin, and to the right, to C2's top plates. A via stack from Metal1 to TopMetal1 ties the ring to that strap. Q2's base strap leaves the ring to the right on Metal2 and steps down to C2's bottom plate on Metal5. Both MIM arrays lie 10 um outside the ring.

The input arrays lie in two rows below, on one pitch from CPA's left edge: the two CIN arrays and C1's first array in the upper row, C1's other two in the lower row. Neighbouring arrays of one capacitor are joined by a TopMetal1 piece between their top plates and a Metal5 piece between their bottom plates. A 30 um channel between the ring row and the input rows holds B1, RT and VT. B1 runs down from the Q1 base strap on Metal2, climbs to TopMetal1 to reach the CIN top plates, and feeds RT's lower strap. VT runs from RT's upper strap along the channel and down to C1's bottom plate through a Metal2 to Metal5 stack in the sheet's margin. C1's top plates reach GND through a TopMetal1 piece up to C2's top plate. Above the ring, a TopMetal2 tab from Q2's collector strap ends in a stack down to Metal2, which feeds RD and, on TopMetal1, CS's top plate. RS sits on the ring's upper side, mirrored so that its GND strap lies on the ring's Metal1, and RD's far end runs on Metal2 to a stack into CPA's bottom plate (VPA).

## The collector path of one device

The PCell's Metal2 emitter plate covers the collector fingers, so the collector current must leave on Metal1. Each finger ends at the PCell's collector bar at the top, where the generator's Via1 band lifts the current to Metal2. The generator adds three more paths that stay clear of the PCell's own shapes:

- a Metal1 extension under each finger, down to 0.18 um above the base bar, with a Via1 exit into a Metal2 bar below the plate (2.29 um tall, between the base Metal2 and the plate);
- the two outer fingers widened outward by 2.5 um on Metal1, with a Metal2 column over each beside the plate and Via1 along it;
- the bottom bar joined to both columns, which rise to the collector band above the bar.
- every finger widened on Metal1 from its bottom end to the bar, up to 0.22 um from the base fingers beside it (M1.e, the space of a line wider than 0.3 um over a run of more than 1 um), which takes the inner finger pairs from 0.64 um to 0.85 um.

Each finger is fed by its own contacts and drains at both ends. The current check splits it by the resistance of the drawing (finger Metal1 at 110 mohm per square, 9 ohm per Via1), and the inner finger pairs, 0.85 um wide, set the limit. With the 48 Via1 above the top end and 2 at each inner bottom exit, 82 % of an inner finger's current leaves at the top, so the path carries 4.15 mA per device. The bottom exits are bounded by the base bar, which leaves room for one row of Via1.

The path cannot reach the 10.66 mA per device of full drive in this PCell. An inner finger pair collects a quarter of the device current. Even if its two ends shared that equally, the two bottom Via1 (0.8 mA) would hold the device to 6.4 mA and the 0.85 um top end to 6.8 mA. The three drawings so far carried about 2.6 mA per device (top exit only, the figure of the locked list), 3.18 mA (bottom exits and side columns) and 4.15 mA (widened fingers). The last two figures are from `make current` on their own layouts. `pa_core:em:collector_path` therefore stays listed as unmet, with 4.15 mA.

## Straps

Straps, vias and Metal2 columns are sized for 1.25 times the greatest DC current of each terminal at full drive, over the corners and time steps of the schematic runs in doc/pa_currents.md. The figures below are printed by `make current` (`python -m akelay check current build/pa_core --pending signoff/pending`) on the layout of this commit, run on 2026-12-23. The check reads every width and via count from the drawn shapes and holds them to the DC limits of the process specification, Section 2.15. A strap along a row is held as if the whole current left at one end.

| Path | Level | Drawn | Sizing current | Holds |
|---|---|---|---|---|
| Q1 emitter, GND bar | TopMetal1 | 5.56 um | 55.57 mA | 83.4 mA |
| Q1 collector channel (MID side) | TopMetal1 | 3.705 um | 55.57 mA | 55.58 mA |
| MID plate | TopMetal1 | 61.64 um | 55.57 mA | 924.6 mA |
| Q2 emitter | TopMetal1 | 5.56 um | 53.29 mA | 83.4 mA |
| Q2 collector, RFOUT | TopMetal2 | 3.335 um | 53.29 mA | 53.36 mA |
| Q1 base, B1 | Metal2 | 2.32 um | 4.635 mA | 4.64 mA |
| Q1 base, B1 down to the channel | Metal2 | 3.0 um | 4.635 mA | 6.0 mA |
| Q1 base, VT along the channel | Metal2 | 3.0 um | 4.635 mA | 6.0 mA |
| Q2 base, VB2 | Metal2 | 9.35 um | 18.70 mA | 18.70 mA |

Per device of Q1 the levels of each terminal are as follows (Q2 is the same apart from its TopVia2 and its base current).

| Terminal | Level | Drawn per device | Current at the sizing current | Holds |
|---|---|---|---|---|
| Emitter | PCell contacts (long contacts counted as squares at their pitch) | 60 | 13.89 mA | 18.0 mA |
| Emitter | PCell Via1 | 52 | 13.89 mA | 20.8 mA |
| Emitter | Via2, Via3, Via4 over the plate | 209 each | 13.89 mA | 83.6 mA |
| Emitter | TopVia1 over the plate | 60 | 13.89 mA | 84.0 mA |
| Collector | PCell contacts | 128 | 0.109 mA each | 0.3 mA each |
| Collector | PCell Metal1 widened, inner finger top | 0.85 um | 2.85 mA | 0.85 mA (fails) |
| Collector | Via1 at each inner finger bottom | 2 | 0.63 mA | 0.80 mA |
| Collector | bottom bar and side columns, Metal2 | 2.29 um | 3.93 mA | 4.58 mA |
| Collector | Via1 band over the bar | 38 | 13.89 mA | 15.2 mA |
| Collector | Metal2 column to the channel | 14.36 um | 13.89 mA | 28.7 mA |
| Collector | Via2 to TopVia1 under the channel | 240, 240, 240, 48 | 13.89 mA | 67.2 mA and more |
| Base | PCell contacts | 128 | 1.16 mA | 38.4 mA |
| Base | PCell Metal1 fingers | 1.36 um | 1.16 mA | 1.36 mA |
| Base | Via1 band, Metal2 column | 17, 8.07 um | 1.16 mA | 6.8 mA |

Two levels fail and are listed in signoff/pending, so `make current` ends OPEN. The PCell's collector fingers carry 4.15 mA per device against 10.66 mA at full drive (`pa_core:em:collector_path`). Q2's base fingers carry 1.36 mA per device against 3.74 mA, a figure that grows as the simulator's step shrinks, so that level is filed under `unbuilt:check:strap_current` until `pa_tran` gives it. The generator refuses a cell where any level that it draws fails.

## Measured

`signoff run signoff/pa.toml` on commit 0a93ba8 gave a core area of 177,562 um2 (figure pa_core.area_um2) and took 18.6 s in all on this 8-core machine (2026-12-23). The input rows take most of that area.

The figures below come from the earlier layout, before the input side and the damping, in a copy of the working tree with the widened collector fingers, made on 2026-12-23 at 07:26 UTC on this 8-core machine with a load average of 0.4 to 0.5. `make setup` ran first, so the times leave out the venv.

| Figure | Value | Run |
|---|---|---|
| Core area (bounding box) | 45,038 um2 (345.0 um x 130.5 um) | `signoff run signoff/pa.toml`, figure pa_core.area_um2 |
| `make gds`, empty build/ (every PCell made by KLayout) | 15.2 s | `/usr/bin/time make gds` |
| `make gds`, PCells cached | 0.6 s | the same command, run again |
| Whole `signoff run signoff/pa.toml` | 23.1 s | `/usr/bin/time signoff run signoff/pa.toml`; drc 9 s, pex 5 s, lvs 2 s, faults 13 s |

In that copy the lock check was not applicable, because the folder of the locked specification is not beside it. The time of `make test` is given in the closing note of each change. The 60-period transient of the extracted core (design review R12) and the series resistance of every HBT terminal are in the R12 transient note beside this one.

## Extraction

Magic's extraction gives the core 36 wire resistors and 37 capacitors, but no resistance in the wires that reach an npn13G2v (signoff notes this for every npn). Every HBT terminal therefore sits on the main node of its net. `make terminals` computes the series resistance of each terminal from the drawing, and `python -m akelay netlist series` adds it to the extracted netlist. On the R12 bench it lowers the currents by 3.6 to 3.8 %. `make extracted` runs Magic's extraction (`signoff extract signoff/pa.toml pa_core -D netlist=`), adds the resistors and writes `build/pa_core.series.spice`, which `signoff/pa.toml` names as the project's own extraction, so every spec bench simulates it.
