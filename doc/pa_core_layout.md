# PA core, first layout

The first layout of the PA core holds the cascode of Power Amplifiers, Section 16.8, with le = 5 um devices (design review R1), the VB2 decoupling C2 and the VPA decoupling CPA. The input network, the damping element and the bias generator are not drawn yet, so B1 and VB2 are pins for now. `python -m akelay block pa_core --out build/pa_core` (or `make gds`) writes the layout and its netlist side by side, and the committed netlist `views/pa_core.spice` is held equal to the built one by the rebuilt check.

## Ports

| Pin | Metal | Net |
|---|---|---|
| B1 | Metal2 | Q1 base, left of the ring |
| VB2 | Metal2 | Q2 base and C2 bottom plate, right of the ring |
| RFOUT | TopMetal2 | Q2 collector strap |
| VPA | Metal5 | CPA bottom plate |
| GND | TopMetal1 | Q1 emitter strap, top plates of C2 and CPA, ptap ring |

MID (Q1 collector, Q2 emitter) is labelled on TopMetal1 for probes.

## Devices

| Ref | Built from | Value |
|---|---|---|
| Q1 | `hbt_array`, 4 x npn13G2v, Nx 4, le 5 um, repeated | 9.6 um2 of emitter |
| Q2 | same as Q1 | 9.6 um2 of emitter |
| C2 | `mim_array`, 16 units of 30 um | 21.7 pF (19.5 pF at cap bcs) |
| CPA | `mim_array`, 16 units of 29 um | 20.3 pF |
| ring | `draw_ring`, ptap1 pieces, 2 um wide | GND |

## Floorplan

Q2's row sits directly above Q1's, so each Q1 collector feeds the Q2 emitter above it through one TopMetal1 plate (MID) that is as wide as the row. Q1's emitter strap on TopMetal1 runs out of the ring to the left, to CPA's top plates and the GND pin, and to the right, to C2's top plates. A via stack from Metal1 to TopMetal1 ties the ring to that strap. Q2's base strap leaves the ring to the right on Metal2 and steps down to C2's bottom plate on Metal5. Both MIM arrays lie 10 um outside the ring.

## Straps

Design review R7 puts Q1's DC current at full drive near 43 mA with le 5 um, so Q1's emitter, MID and Q2's collector are sized for 50 mA until `pa_tran` prints its own currents. The base straps are sized for 5 mA. Each strap is sized as if its whole current left at one end of the row, and each via level for the current of one device (12.5 mA, and 1.25 mA in the base). The limits are the DC figures of the process specification, Section 2.15.

| Strap | Metal | Width (um) | Needed (um) | Vias per device (needed) |
|---|---|---|---|---|
| Q1 and Q2 emitter | TopMetal1 | 5.56 | 3.335 | Via2 to Via4 209 (32), TopVia1 60 (9) |
| Q1 collector, MID side | TopMetal1 | 3.335 | 3.335 | Via1 38 (32), Via2 to Via4 133 (32), TopVia1 30 (9) |
| MID plate | TopMetal1 | 56.64 | 3.335 | |
| Q2 collector, RFOUT | TopMetal2 | 3.125 | 3.125 | Via1 38 (32), Via2 to Via4 114 (32), TopVia1 30 (9), TopVia2 4 (2) |
| Q1 and Q2 base | Metal2 | 2.5 | 2.5 | Via1 17 (4) |
| GND out of the ring | TopMetal1 | 5.56 | 3.335 | |

The generator refuses to draw a strap or a via array below these figures. The widths and counts come from `python -m akelay block pa_core`, and they change only with the generator.

## Measured

| Figure | Value | Run |
|---|---|---|
| Core area (bounding box) | 45,038 um2 (345.0 um x 130.5 um) | `signoff run signoff/pa.toml`, figure pa_core.area_um2 |
| Wall time of `make gds` from an empty build/ | 20.3 s | `rm -rf build; time make gds`, 2026-12-23, nproc 8, PCells made afresh by KLayout |
| Wall time of the whole `signoff run signoff/pa.toml` | 36.3 s | `time signoff run signoff/pa.toml` right after, 2026-12-23, nproc 8 (faults took 23 s of it) |

These were single runs on a machine with 8 cores, so the time on a 2-core CI machine will be longer. The 60-period transient of the extracted core (design review R12) is recorded in the R12 transient note beside this one.

## Extraction

Magic's extraction gives the core 36 wire resistors and 37 capacitors, but no resistance in the wires that reach an npn13G2v (signoff notes this for every npn). Every HBT terminal therefore sits on the main node of its net, and the strap resistance between the devices is missing from the extracted netlist. The emitter degeneration of the straps and the current sharing between the four devices of each transistor are not seen by any bench until this changes.
