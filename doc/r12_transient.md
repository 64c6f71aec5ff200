# Transient time of the extracted PA core (R12)

The PA core is the npn13G2v cascode, with Q1 and Q2 each built from four instances of Nx 4 and le 5 um, C2 on VB2 and CPA on VPA. It has no input network and no bias generator yet, so the testbench supplies both. Design review finding R12 asks for the time per period of the first extracted `pa_tran` run, because the drive steps of R6 must be sized so that `make test` ends within 60 minutes on 2 cores. `pa_tran` does not exist yet, so we timed one transient of the same kind with `benches/r12_tran.sp` on the RC-extracted core and, for comparison, on the schematic netlist.

## Testbench

The deck runs pa_core at the typical corner (hbt_typ, cap_typ, res_typ, 27 C) with self-heating on, which is the kit's default (selft = 1). It makes one transient of 60 periods at 2.44 GHz, with the time step and the largest step both at T/50 (8.2 ps), on one thread. No `.options` line is needed.

| Element | Value |
|---|---|
| VPA | 2.0 V, ideal |
| VB2 | 1.4 V, ideal |
| Drive | 0 dBm available at 2.44 GHz from 50 ohm, through an ideal 100 pF DC block |
| B1 bias | 50 ohm (RT) from B1 to an ideal VB1 of 0.80 V, as in Power Amplifiers, Section 16.8 |
| Output network | `benches/pa_network_q40.inc`, the network of Power Amplifiers, Table 16.2, last row, with the Q = 40 series resistance at 2.44 GHz in every inductor |
| Load | 50 ohm |

With VB1 at 0.80 V the core draws 9.954 mA from VPA at rest on both netlists. This is the operating point that `benches/r12_tran.sp` computes before its transient, printed on 2026-12-23 by `python3 tools/r12_timing.py` on the extracted netlist df2f713c618d and by the same command with `--netlist build/pa_core.spice` on the schematic netlist ceceef0f2c40. The chapter's 5.67 mA was for le 2.5 um devices. The network values are the chapter's, designed for 69.7 fF of collector capacitance, and they are not re-tuned for le 5 um. The output power below is therefore a testbench figure and not a design figure.

We checked the include against Table 16.2 with `benches/network_ac.sp`, an AC run of the network alone (1 A into the collector in parallel with 69.7 fF, VPA grounded, 50 ohm load). Rejection there is the output voltage at 2f0 and 3f0 against that at f0 for the same collector current. The deck was run on 2026-12-23 with `ngspice -b network_ac.sp` in a folder holding the deck, `benches/pa_network_q40.inc` and the kit's `.spiceinit`. The collector sees 84.96 + j0.11 ohm at 2.44 GHz, the network efficiency is 93.24 %, and the 2f0 and 3f0 rejections are -65.94 dB and -62.14 dB. The table gives 93.2 %, -66.3 dB and -62.2 dB.

## Running the measurement

The script `tools/r12_timing.py` and the deck `benches/r12_tran.sp` were removed after commit 55a977b, because they run only the five-port core that this note measured. They can still be read there (`git show 55a977b:tools/r12_timing.py`, `git show 55a977b:benches/r12_tran.sp`). The figures of this note stand for the five-port core.

`tools/r12_timing.py` copies the deck, the network, the netlist (as `pa_core.spice`) and the kit's `.spiceinit` from `$PDK_ROOT` into a new folder under the system temporary directory. It runs `ngspice -b` there with PDK=ihp-sg13g2 and OMP_NUM_THREADS=1, and the deck sets `num_threads=1`. The wall time of the transient is taken between two `shell date` lines around the `tran` command, so loading the models and measuring are left out. The script also prints the `rusage` figures of the transient and counts the elements of pa_core, with any subcircuit defined in the same file expanded. An element whose letter the count does not know (K or B, for example) stops the script with the line that holds it. Outside the timed part, the deck computes the operating point with no drive and prints the VPA current, and after the transient it runs ngspice's `fourier` command over the last period as a second calculation of the fundamental. These two steps were added after the timing runs of the tables below were made. `--netlist`, `--periods` and `--steps` select the netlist, the number of periods and the steps per period. `--series FILE` runs the bench twice, on the netlist as given and on a copy with a resistor in series with every C, B and E terminal of each npn13G2v, written from a JSON file of terminal resistances by the code that `python -m akelay netlist series` now runs. It then prints the change in Pout, in the mean VPA current and in the rest current, and marks a change larger than 0.2 dB or 2 %. No waveform file is written.

The netlists were:

- extracted: `build/extracted/pa_core.spice` from `signoff extract signoff/pa.toml pa_core`, sha256 f5526cebd166
- schematic: `build/pa_core.spice` from `python -m akelay block pa_core`, sha256 ceceef0f2c40

Every run was made on 2026-12-23 (UTC, machine clock) with ngspice-45 on a machine with `nproc` = 8. Beside the timing runs of the tables below, other jobs of the project ran on other cores of the same machine: pytest, KLayout PCell runs, and signoff DRC and LVS runs, with a one-minute load average of 1.2 to 1.7. Beside the two runs that printed the rest current and the `fourier` figures, one ngspice transient of `tools/pa_currents.py` and KLayout PCell runs of other jobs were active, with a load average of 0.9 to 1.0.

## Results

The extracted figures come from `python3 tools/r12_timing.py`, and the schematic figures from `python3 tools/r12_timing.py --netlist build/pa_core.spice`. The command was repeated five times on the extracted netlist and three times on the schematic netlist. Element counts, timepoints and outputs were identical between repeats, and only the time varied.

| Elements of pa_core | Extracted | Schematic |
|---|---|---|
| npn13G2v calls (X) | 8 | 8 |
| cap_cmim calls (X) | 32 | 32 |
| Resistors (R) | 36 | 0 |
| Capacitors (C) | 37 | 0 |
| Calls of subcircuits defined in the netlist | 0 | 4 |
| Nodes, ports included | 30 | 6 |
| Circuit equations in ngspice | 156 | 132 |

| Transient, 60 periods, step T/50 | Extracted | Schematic |
|---|---|---|
| Wall seconds, median (range) | 1.07 (1.00 to 1.39) | 1.29 (1.00 to 1.39) |
| Wall seconds per period, median (range) | 0.018 (0.017 to 0.023) | 0.021 (0.017 to 0.023) |
| CPU seconds (`rusage trantime`) | wall time within 0.01 s | wall time within 0.01 s |
| Accepted and rejected timepoints | 3821 and 984 | 4430 and 1347 |
| Newton iterations | 17806 | 22130 |

The difference in time between the two netlists is inside the spread of the repeats.

The output power is the fundamental of v(out) over a 10-period window, from integrals of v(out) times the cosine and the sine of the carrier (`meas tran ... integ`). These are 60-period figures with the start-up transient still in them, and they are not settled figures in the sense of R6.

| At 0 dBm available, 60-period run | Extracted | Schematic |
|---|---|---|
| Pout, periods 51 to 60 | 11.295 dBm | 11.333 dBm |
| Pout, periods 41 to 50 | 11.295 dBm | 11.332 dBm |
| Mean VPA current, periods 51 to 60 | 27.15 mA | 27.44 mA |
| Mean VPA current, periods 41 to 50 | 27.21 mA | 27.49 mA |

As a second calculation, ngspice's `fourier` command over the last period (period 60) gives 11.292 dBm on the extracted netlist df2f713c618d and 11.324 dBm on the schematic netlist. These come from the two runs of 2026-12-23 named under Testbench, whose integral figures for periods 51 to 60 are 11.291 dBm and 11.333 dBm.

## Repeat on the committed layout

The tables above were made on an extraction of an earlier drawing of the core (sha256 f5526cebd166). After them, the TopMetal2 limit in `akelay/kit.py` was set to the process specification's 16 mA/um, which narrowed Q2's collector strap from 3.335 um to 3.125 um. We extracted the new layout with `signoff extract signoff/pa.toml pa_core` (sha256 df2f713c618d) and ran `python3 tools/r12_timing.py` three times on 2026-12-23.

| Extracted netlist df2f713c618d | Value |
|---|---|
| npn13G2v and cap_cmim calls | 8 and 32 |
| Resistors and capacitors | 36 and 37 |
| Nodes, ports included | 30 |
| Circuit equations | 156 |
| Wall seconds, median (range) | 1.16 (0.93 to 1.18) |
| Wall seconds per period, median | 0.019 |
| Pout, periods 51 to 60 (not settled) | 11.291 dBm |
| Mean VPA current, periods 51 to 60 | 27.16 mA |

The element counts are unchanged and the output moved by 0.004 dB.

## Step and length

The following single runs on the extracted netlist change one setting of the command above.

| Run | Command | Wall seconds | Seconds per period | Pout, last 10 periods | Mean VPA current |
|---|---|---|---|---|---|
| 60 periods, T/100 | `python3 tools/r12_timing.py --steps 100` | 1.34 | 0.022 | 11.255 dBm | 26.95 mA |
| 60 periods, T/200 | `python3 tools/r12_timing.py --steps 200` | 2.55 | 0.043 | 11.233 dBm | 26.57 mA |
| 300 periods, T/50 | `python3 tools/r12_timing.py --periods 300` | 5.74 | 0.019 | 11.294 dBm | 27.07 mA |

At T/50 about a fifth of the timepoints are rejected. Halving the step moves Pout by -0.04 dB and the supply current by -0.7 %, and a quarter step moves them by -0.06 dB and -2.1 %.

## Terminal resistance from the drawing

Magic extracts no resistance in the wires to an npn13G2v, so in the extracted netlist every terminal of Q1 and Q2 sits on its port net (pending row `pa_core:extraction:npn_wires`). We computed the series resistance of each terminal from the drawn layout with `make terminals`, which runs `python -m akelay check terminals build/pa_core --json build/pa_core.terminals.json`. For every device it adds the via resistance of the process specification over the via count of each level that akelay draws (Via1 band, the Via2 to TopVia2 stacks) and the sheet resistance times the squares of each Metal2 column and strap, read from the drawn widths. A strap shared by the four devices of a row is split at the device centres, and each piece is counted once for every device whose current it carries, so that with equal currents each device sees its own DC drop. The PCell's own contacts, Metal1 and emitter Via1 are taken to belong to the device model and are left out. Q1's emitter and base leave their straps at the left end (the GND pin and the B1 net, a pin until the input side was drawn) and Q2's base at the right end (VB2 pin). RFOUT covers Q2's whole collector strap, and its current is taken to leave at the left end. Each Q1 collector and the Q2 emitter above it share the MID plate between them. The emitter stack of one device was worked by hand in `tests/test_hbt_current.py` (209 of each of Via2 to Via4 and 60 TopVia1 over the 9.36 um by 5.56 um plate, 0.1659 ohm), and the check gives the same figure.

Devices are numbered from the left end of each row.

| Device | C (ohm) | B (ohm) | E (ohm) |
|---|---|---|---|
| Q1 device 1 | 0.412 | 2.409 | 0.326 |
| Q1 device 2 | 0.411 | 4.203 | 0.479 |
| Q1 device 3 | 0.411 | 5.398 | 0.581 |
| Q1 device 4 | 0.412 | 5.996 | 0.632 |
| Q2 device 1 | 0.666 | 1.887 | 0.179 |
| Q2 device 2 | 0.822 | 1.739 | 0.179 |
| Q2 device 3 | 0.926 | 1.442 | 0.179 |
| Q2 device 4 | 0.978 | 0.997 | 0.179 |

`python3 tools/r12_timing.py --series build/pa_core.terminals.json` then ran the bench of this note on the extracted netlist of the layout before the fingers were widened (sha256 0254a6f40950), without and with these resistors, on 2026-12-23 with a load average of 1.0. The terminal file had sha256 bdeae9b421d8.

| At the typical corner | Without | With the terminal resistors | Change |
|---|---|---|---|
| Rest current from VPA, no drive | 9.954 mA | 9.574 mA | -3.8 % |
| Pout at 0 dBm available, periods 51 to 60 | 11.198 dBm | 11.222 dBm | +0.024 dB |
| Mean VPA current, periods 51 to 60 | 26.72 mA | 25.75 mA | -3.6 % |
| Resistors, nodes, circuit equations | 36, 30, 156 | 60, 54, 180 | |
| Wall seconds per period | 0.0096 | 0.0096 | |

The output power hardly moves, but both currents change by more than 2 %, mostly through the emitter resistance of Q1 (0.33 to 0.63 ohm, about 1 mV at the rest current of one device). The spec benches must therefore carry these resistors until extraction does. No spec bench exists yet, so the rule is written into the pending row `pa_core:extraction:npn_wires`, and `pa_tran` and `pa_sp` must be run on a netlist that `python -m akelay netlist series` has written from the extraction and the terminal file (`make extracted`).

## After the collector fingers were widened

The collector fingers of every device were then widened on Metal1 (doc/pa_core_layout.md). We extracted that layout with `signoff extract signoff/pa.toml pa_core` (sha256 ab7c21da989e) and ran `python3 tools/r12_timing.py --series build/pa_core.terminals.json` four times on 2026-12-23, with a load average of 0.3 to 0.4. Every figure but the time was the same in each run, and the table gives the last run (07:26 UTC). The terminal file was unchanged (sha256 bdeae9b421d8), because the PCell's own Metal1 is left out of it.

| At the typical corner | Without | With the terminal resistors |
|---|---|---|
| Resistors, capacitors, nodes, circuit equations | 36, 37, 30, 156 | 60, 37, 54, 180 |
| Wall seconds per period | 0.016 | 0.012 |
| Rest current from VPA, no drive | 9.954 mA | 9.574 mA (-3.8 %) |
| Pout at 0 dBm available, periods 51 to 60 | 11.149 dBm | 11.181 dBm (+0.031 dB) |
| Mean VPA current, periods 51 to 60 | 26.64 mA | 25.70 mA (-3.5 %) |

Against the run on 0254a6f40950, Pout without the resistors fell by 0.05 dB and the mean VPA current by 0.3 %. The element counts are the same, so the change lies in the extracted capacitance values.

## What this means for R12

- The review assumed 11.7 s per 60-period extracted transient. On the present core we measure about 1.1 s, so the 260 transients of 60 periods that R12 counts take under 5 minutes of CPU time.
- The cost per period holds over a long run (0.019 s per period over 300 periods), so a held drive step costs in proportion to its length.
- The step of `pa_tran` should be fixed before the drive steps are sized, because T/50 against T/200 changes the output by 0.06 dB and the time by a factor of 2.4. At full drive the DC currents of the HBT model do not settle as the step is made smaller (doc/pa_currents.md), and the step must be chosen with that in view.
- With ideal bias, the two 10-period windows agree within 0.001 dB, and so do the 60-period and the 300-period runs. The drift that R6 describes comes from the bias generator, which is not in the core yet, so these runs say nothing about it.

## Limits

- The core does not yet contain CIN, RT, C1, RD or the bias generator, nor their wiring. The time must be measured again on the finished core, and that run is the one R12 asks for.
- In this extraction every HBT terminal sits on the main node of its net (mid, B1, RFOUT, VB2 and GND). The 36 wire resistors join those nodes to the nodes where the MIM and coupling capacitors land, so no strap resistance is in series with an HBT. An extraction that splits the device terminals will add nodes and time. The terminal resistance computed from the drawing stands in for it (section above), and adds 24 nodes and 24 equations at no measurable cost in time.
- Other jobs were running, and the time of one run spread by about 40 % between repeats. The medians are the figures to use.
