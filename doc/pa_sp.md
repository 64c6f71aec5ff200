# Input side, damping and the small-signal bench of the PA core

The core now carries its own input side and the losses that keep it stable. RFIN reaches Q1's base (B1) through CIN, RT terminates B1 into VT, and C1 holds VT at RF. At the output, RD loads RFOUT towards VPA at low frequency, and a series RC snubber (CS and RS) loads it towards GND above a few gigahertz. The off-chip network adds a series inductor in front of RFIN and the output network of Power Amplifiers, Table 16.2, last row. The bias generator is not built yet, so VT and VB2 are pins that the bench drives.

| Ref | Between | Built from | Value at typ |
|---|---|---|---|
| CIN | RFIN (bottom plates) to B1 (top plates) | two `mim_array`, 16 units of 30 um | 43.4 pF |
| RT | B1 to VT | `rppd_array`, 4 segments of w 4 um, l 2.815 um in parallel, one dummy at each end | 49.98 ohm |
| C1 | VT (bottom plates) to GND | three `mim_array`, 16 units of 30 um | 65.0 pF |
| RD | RFOUT to VPA | `rppd_array`, 8 segments of w 1 um, l 4.595 um in series | 10.0 kohm |
| CS | RFOUT (top plate) to SN | `mim_array`, one unit of 8 um | 97.3 fF |
| RS | SN to GND | `rppd_array`, 4 segments of w 4 um, l 5.9 um in parallel | 99.96 ohm |
| LIN | board to RFIN, off chip | `pa_input` in benches/pa_network.inc | 1.678 nH, Q 40 |

Resistances are those of the kit's model at the typical corner (`rppd_array`, held to ngspice in `tests/test_rppd_array.py`), capacitances those of the unit formula of `mim_array`. C2 keeps no series damping resistor, for the reason given under the sweep below.

## Why the output needs a snubber

Design review R3 expected trouble only at low frequency. The extraction showed a second problem. Magic puts 48 fF between RFOUT and MID, about 12 fF per Q2 device, across Q2's collector and emitter. With Q2's base held at AC ground, that capacitance feeds the collector back into the emitter in phase, and the output conductance turns negative above about 4 GHz. On the extraction of the layout before this change (sha256 ab7c21da989e, with the terminal resistors of `tools/npn_series.py`, now `python -m akelay netlist series`), with CIN, RT and C1 as ideal bench elements and fixed bias (VT 0.80 V, VB2 1.4 V, typ), |S22| reached 1.037 at 17 GHz and mu fell to 0.862 near 16.6 GHz. The schematic netlist, on the same bench, stays above 1 everywhere (least value 1.00011 at 0.2 GHz, |S22| 0.966 at 17 GHz).

These runs on that extraction located the cause (the capacitor edits were made on the netlist without the terminal resistors):

| Netlist | mu_min | at |
|---|---|---|
| extraction with terminal resistors | 0.8617 | 16.5 GHz |
| extraction, no terminal resistors | 0.8542 | 17.4 GHz |
| the same, RFOUT to MID capacitors removed | 1.00008 | 0.2 GHz |
| the same, those capacitors at 0.5, 0.25 and 0.1 times | 0.922, 0.960, 0.985 | 19.1 to 19.5 GHz |
| extraction with terminal resistors, 5 ohm more in each Q2 base | 0.807 | 15.9 GHz |

So the layout alone cannot cure it: a tenth of the coupling still leaves mu below 1, and a higher base impedance makes it worse. We also extracted two trial layouts with `signoff extract`. Taking Q2's Metal2 collector side columns out (they sit 0.21 um from the emitter plate) lowered RFOUT to MID from 48.0 to 26.1 fF, and taking the widened Metal1 finger pieces out lowered it to 47.5 fF. The columns carry the collector path of `pa_core:em:collector_path`, so they stay, and the fix is deliberate loss at the output.

## Damping sweep

The sweep ran `sp` analyses from 0.2 to 28 GHz on the same extraction and bench, with the damping elements as ideal bench elements, one at a time. The loss at f0 is the shunt conductance of the damping at 2.44 GHz times the 85 ohm collector load. Selected points at typ:

| RD | RS | CS | mu_min | at | Loss at f0 |
|---|---|---|---|---|---|
| none | none | none | 0.8617 | 16.5 GHz | 0 |
| 1 kohm | none | none | 0.898 | 19.5 GHz | 8.5 % |
| none | 100 ohm | 0.05 pF | 0.954 | 13.1 GHz | 0.5 % |
| none | 100 ohm | 0.1 pF | 1.00015 | 0.2 GHz | 1.95 % |
| none | 200 ohm | 0.1 pF | 0.988 | 27.2 GHz | 3.65 % |
| none | 400 ohm | 0.1 pF | 0.940 | 24.2 GHz | 5.8 % |
| 20 kohm | 100 ohm | 0.1 pF | 1.0052 | 0.2 GHz | 2.38 % |
| 10 kohm | 100 ohm | 0.1 pF | 1.0102 | 0.2 GHz | 2.80 % |

A small RS with a small CS is what works: the snubber's conductance rises with the square of frequency up to 1/RS, while the negative conductance rises about as fast. The snubber then leaves mu set at 0.2 GHz, where RD supplies the loss that R3 asked for. We took 10 kohm rather than 20 kohm because the bias generator will not be an ideal source. With VB2 fed through 12.5 ohm (the buffer of R3) instead of directly, RD 10 kohm gives 1.0086 at 0.63 GHz at typ, and 20 kohm gives 1.0036. Without RD the same case falls to 0.9986.

C2's series damping resistor, which R3 suggested, was tried with VB2 behind 12.5 ohm, RD 10 kohm and the snubber: 0.5 ohm gave 1.0086, 2 ohm 0.955 at 15.3 GHz and 5 ohm 0.869 at 13.6 GHz. It raises Q2's base impedance at the frequencies where the coupling acts, so C2 is drawn without it.

## The bench

`benches/pa_sp.sp` holds two copies of the extracted core. XA is the core alone as a two-port, RFIN on port 1 and RFOUT on port 2 through an ideal bias tee. XB has the off-chip network, LIN in front of RFIN and the output network into 50 ohm, and is driven on port 3. Before the S-parameter runs, twelve operating points move VT until Q1 rests at 5.67 mA and VB2 until MID rests at 0.6185 V, the bias point of doc/pa_currents.md, and the deck writes its tables only when both are met within 1e-4. `benches/pa_sp_post.py` reads the tables, computes mu at each of 1391 points from 0.2 to 28 GHz (20 MHz apart) with `akelay.analysis.stability`, and prints `mu_min`, `mu_min_ghz` and `s11_db` (S33 of XB at f0). The netlist is `build/pa_core.series.spice` from `make extracted`, Magic's RC extraction with the HBT terminal resistors added, which `signoff/pa.toml` gives signoff as the project's own extraction.

Results of `signoff run signoff/pa.toml` on commit e636037 (netlist `build/pa_core.series.spice`, sha256 dab8bd64cb9e), run on 2026-12-23. Both rows are met at every corner and frequency.

| Corner | VT at rest | VB2 at rest | mu_min (at 0.2 GHz) | S11 at 2.402 GHz | 2.44 GHz | 2.48 GHz |
|---|---|---|---|---|---|---|
| typ | 0.78356 V | 1.40025 V | 1.01023 | -12.33 dB | -12.12 dB | -11.89 dB |
| ws | 0.73749 V | 1.35333 V | 1.00936 | -11.34 dB | -11.13 dB | -10.92 dB |
| bs | 0.83909 V | 1.45607 V | 1.01127 | -12.69 dB | -12.48 dB | -12.27 dB |

The least mu lies at the low end of the sweep at every corner. A probe of the ws deck from 1 MHz to 0.2 GHz, outside the row's band, found nothing lower than 1.00908 (at 34.7 MHz); typ and bs were not probed there. We read the sweep tables that this run left for 2.44 GHz (build/signoff/pa/spec/pa_sp) with the same module. There, mu' (the source-plane factor) and the pair K > 1, |Delta| < 1 agree with mu on stability at every point. The least mu' is 1.043, 1.065 and 1.025 at typ, ws and bs, near 28 GHz, and K stays above 1.74.

An earlier version of the deck took Q2's base current off Q1's current instead of adding it, and so rested Q1 0.08 % (bs) to 0.8 % (ws) high. `tests/test_pa_sp_post.py` now runs the deck on the schematic and compares its rest current with the sum of Q1's own collector ammeters. The first operating point at ws prints a singular-matrix warning at an inner node of RD and a NaN in the HBT model's temperature limiter, and ngspice's gmin stepping then finds the point; we have not traced either.

## Input match

With RT alone the input cannot reach -10 dB. Q1's input at f0 is close to a pure capacitance of about 0.83 pF, and the extraction adds 0.27 pF from CIN's bottom plates to the substrate and 93 fF at B1. On the extraction of commit 5fe46e1, without LIN, XB's input was 29.48 - j25.73 ohm at typ and 2.44 GHz, and S11 ran from -7.2 dB (ws) to -8.9 dB (bs). A shunt resistor alone cannot match a susceptance that large. So the off-chip network gets a series inductor that cancels the reactance at typ. In the signoff run above, XB's input at typ and 2.44 GHz less LIN's own impedance is 29.49 - j25.72 ohm, and `python -m akelay.analysis.network --cout-ff 313.0 --input-ohm 29.49,-25.72 --out benches/pa_network.inc` gives 1.678 nH, with the series resistance of Q 40.

Before the layout, with ideal elements on the earlier extraction, CIN 44 pF gave 0.37 dB more return loss than 22 pF, and RT of 45 ohm 0.23 dB more than 50 ohm. RT stays at the 50 ohm of the plan, and CIN is two arrays.

## Output network

The same generator sizes the output network for the core's output capacitance, 313.0 fF at typ and 2.44 GHz, taken from S22 of XA with RFIN terminated in the signoff run above (on the extraction of commit 5fe46e1 it was 312.9 fF at typ, 333.3 fF at ws and 292.6 fF at bs). The snubber adds about 100 fF of it. The design gives L1 4.7 nH, Lt 4.0 nH with Ct 0.266 pF, L3 0.604 nH with C3 0.783 pF, L2 3.77 nH, Cb 10 pF and L4 7.02 nH with C4 0.151 pF, with a network efficiency of 93.42 %, 2f0 rejection of -65.2 dB and 3f0 rejection of -60.7 dB. Lt lies at the top of the generator's grid. The core's own output resistance at f0, 2.6 kohm at typ with RD and the snubber, is not part of the design and costs about 3 % of the power into 85 ohm. The re-tune against the extracted core for PAE (`unbuilt:analysis:network_retune`) is still open.

## Currents in RT, RS and RD

`benches/pa_full_drive.sp` drives the core at +8 dBm available at 2.44 GHz through LIN, with the output network and the rest bias of the table above held fixed, for 300 periods at T/400. We ran it by hand at each corner on the netlist of the signoff run above. The currents are the voltages across each resistor over its typical value, so at ws, where rppd is 10 % higher, they read about 10 % high. The deck takes RT's current as (v(B1) - v(VT)) / 49.98, positive from B1 into VT. Its mean is negative at every corner, because Q1's DC base current flows from VT through RT into B1.

| Corner | RT DC | RT RMS | RS RMS | RD RMS | Output, RMS |
|---|---|---|---|---|---|
| typ | -1.29 mA | 6.94 mA | 3.47 mA | 0.120 mA | 0.822 V |
| ws | -2.67 mA | 8.68 mA | 5.70 mA | 0.135 mA | 0.832 V |
| bs | -0.34 mA | 4.94 mA | 3.70 mA | 0.117 mA | 0.755 V |

An earlier version of this table gave RT's DC current without its sign. We reran the deck at each corner on 2026-12-23, on `build/pa_core.series.spice` of commit 55a977b (sha256 2b3d7bc4a7cf), with B1's and VT's mean voltages measured as well. It printed -1.293, -2.666 and -0.342 mA at typ, ws and bs, with B1's mean 65, 133 and 17 mV below VT, and every RMS figure of the table again to the digits shown.

RT's segments are held to 1.25 times 8.68 mA and RS's to 1.25 times 5.70 mA as if these were DC. Both are below the 13.2 mA of four 4 um segments, whose head contacts (11 of 0.3 mA each) set the limit. RD is drawn for 0.5 mA. The bias stays fixed at its rest value in this run, so Q1's base current at full drive comes through RT from an ideal VT, as it will not once the bias generator holds Q1's current.

The metal on the input side is sized for Q1's DC base current, as every strap of the core is sized for DC. A probe run of the same deck at ws with more probes gave 16.3 mA RMS through LIN and CIN and 10.9 mA RMS (2.38 mA DC) into Q1's base. Held like RT, as if RMS were DC, the B1 strap (4.64 mA), the B1 drop to the channel and the VT strap (6.0 mA each), the TopVia1 of the B1 stack (16.8 mA) and the Metal2 links into RT's and RS's straps (9.65 and 6.32 mA) would be short. The process specification gives DC limits only (Section 2.15), so `make current` holds the mean current of these straps and prints their RMS beside it without holding it. RT's and RS's segments stay drawn for their RMS currents, which is more than their mean.

## Crossings run outside CI

The same bench on the netlist of the signoff run above, run by hand with the models of each crossing, at the passive-against-HBT crossings of design review R2, with VPA at 2.0 V:

| HBT | RES and CAP | Temperature | mu_min | Worst S11 |
|---|---|---|---|---|
| wcs | bcs | -40 C | 1.0113 | -10.78 dB at 2.48 GHz |
| wcs | bcs | 85 C | 1.0112 | -10.61 dB at 2.48 GHz |
| bcs | wcs | -40 C | 1.0094 | -12.98 dB at 2.48 GHz |
| bcs | wcs | 85 C | 1.0093 | -13.03 dB at 2.48 GHz |
| typ | typ | 0 C | 1.0103 | -11.89 dB at 2.48 GHz |

Every crossing meets both rows. The slow-cold and fast-hot-low-supply crossings of the bias rows and the mismatch samples were not run.

## Not covered yet

- The bias generator is not in the loop. R3's case with the real bias network inside is covered here only by VB2 behind 12.5 ohm in the sweep.
- pa_tran, the large-signal rows, and the strap currents that it will print.
