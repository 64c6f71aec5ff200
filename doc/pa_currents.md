# Terminal currents of the PA core at full drive

The straps of Q1 and Q2 in pa_core were once sized for 50 mA, from an estimate of about 43 mA of DC current in Q1 at full drive that no run stood behind. This note gives the simulated DC and RMS current of every HBT terminal and of every strap of the core at full drive (+8 dBm available), at the typ, ws and bs corners. pa_core now sizes each strap for 1.25 times the greatest DC figure of the last table below (`FULL_DRIVE_MA` in `akelay/blocks/pa_core.py`), and `make current` holds every drawn level to that current. The schematic netlist of pa_core is the same before and after that change, which the rebuilt check of signoff holds, so the figures apply to both.

The figures come from the schematic with ideal bias and the off-chip network of the R12 note (doc/r12_transient.md), so they are testbench figures. They also depend on the simulator's time step at ws, by more than any margin we would choose, and the section on the time step below must be read before they are used.

## Testbench

`benches/pa_currents.sp` is the testbench of the R12 note at full drive, run by `tools/pa_currents.py` on the schematic netlist of pa_core. Self-heating is on (the kit default).

The script and the deck were removed after commit 55a977b, because they run only the five-port core that this note measured and refuse the present core with its input side. They can still be read there (`git show 55a977b:tools/pa_currents.py`, `git show 55a977b:benches/pa_currents.sp`). The figures below stand for the five-port core.

| Element | Value |
|---|---|
| Drive | +8 dBm available at 2.44 GHz from 50 ohm (1.58866 V open-circuit amplitude), through an ideal 100 pF DC block |
| B1 bias | 50 ohm (RT) from B1 to an ideal VB1, found by a search |
| VB2 | ideal, 1.4 V at typ, found by a search at ws and bs |
| VPA | ideal, per corner |
| Output network | `benches/pa_network_q40.inc` (Power Amplifiers, Table 16.2, last row, Q = 40 inductors) |
| Load | 50 ohm |

| Corner | Models | Temperature | VPA | VB1 | VB2 |
|---|---|---|---|---|---|
| typ | hbt_typ, res_typ, cap_typ | 27 C | 2.0 V | 0.782824 V | 1.400000 V |
| ws | hbt_wcs, res_wcs, cap_wcs | 85 C | 1.9 V | 0.736602 V | 1.353077 V |
| bs | hbt_bcs, res_bcs, cap_bcs | -40 C | 2.1 V | 0.838377 V | 1.455826 V |

### Bias

Q1's collector current at rest is 5.67 mA at every corner. This is the design value of Power Amplifiers, Section 16.8, to which design review finding R8 holds the bias generator. With VB2 at 1.4 V, MID rests at 0.618526 V at typ. The planned VB2 reference tracks Q2's VBE, so at ws and bs VB2 is set to give the same MID voltage at rest.

The script finds both values from DC sweeps of the deck with the drive off. VB1 is swept from 0.5 to 1.1 V in 2 mV steps, the crossing of 5.67 mA is interpolated linearly, and the sweep is repeated in 20 uV steps within 4 mV of it. VB2 is found the same way from the MID voltage, over 0.9 to 1.9 V. At ws and bs the two searches take turns until VB2 moves by 10 uV or less, which took three rounds at both corners. A sweep that does not bracket its target, or crosses it more than once, stops the run, and so do eight rounds without settling. The transient run checks its own operating point, which must give 5.67 mA within 0.1 % and the MID target within 0.1 mV. It gave 5.6700 mA and 0.61853 V at every corner.

### Ammeters

The script flattens the schematic netlist and writes a copy with a 0 V source between each C, B and E terminal of each npn13G2v and the net it was on. The substrate terminals, which sit on GND, have none. The deck adds 0 V sources at the B1 and RFOUT ports. Each run compares them at every stored time point of the window and stops if any pair differs by more than 1 uA. In every run of this note, the B1 port current and the sum of Q1's four base ammeters differ by at most 6e-11 A, the RFOUT port current and the sum of Q2's collector ammeters by at most 6e-10 A, and Q1's collectors and Q2's emitters cancel within 3e-10 A.

### Transient and measurement

The transient runs 300 periods with both the step and the largest step at T/400 (1.02 ps), and with reltol 1e-5, which the deck sets. The deck stores the last 11 periods only. The DC current is the mean, and the RMS current the root of the mean square, over the last 10 periods (periods 291 to 300), from the trapezoidal rule on the simulator's own time points. Straps are summed point by point before their RMS is taken. A run of 600 periods at the same bias changed no figure by more than 0.22 % (the DC base current of a Q2 device at ws).

## Results

The figures come from `python3 tools/pa_currents.py --netlist build/pa_core.spice --longer 600`, run on 2026-12-23 with ngspice-45 on the schematic netlist of the current main (sha256 ceceef0f2c40). C and B currents flow into the device and E currents out of it. All figures are in mA.

| Strap | typ DC | typ RMS | ws DC | ws RMS | bs DC | bs RMS |
|---|---|---|---|---|---|---|
| Q1 emitter, Q1's four emitters to GND | 44.0849 | 57.7459 | 44.4572 | 61.7146 | 36.2291 | 46.5599 |
| MID, Q2's emitters to Q1's collectors | 42.6310 | 53.6074 | 41.7704 | 56.6248 | 35.7884 | 41.9967 |
| Q2 collector, RFOUT | 38.8964 | 52.4967 | 32.5419 | 53.5973 | 35.3758 | 45.3025 |
| B1, Q1's bases | 1.4539 | 16.3596 | 2.6878 | 12.8843 | 0.4407 | 19.2614 |
| VB2, Q2's bases | 3.7563 | 37.7422 | 9.3206 | 50.2395 | 0.4128 | 23.3473 |

The four devices of each transistor are identical and share their nets, and their DC currents agree within 1e-10 mA. Each row below therefore holds for every device of its transistor, index 0 to 3 along the row.

| Corner | Devices | C DC | C RMS | B DC | B RMS | E DC | E RMS |
|---|---|---|---|---|---|---|---|
| typ | Q1, each of 4 | 10.6577 | 13.4018 | 0.3635 | 4.0899 | 11.0212 | 14.4365 |
| typ | Q2, each of 4 | 9.7241 | 13.1242 | 0.9391 | 9.4356 | 10.6577 | 13.4018 |
| ws | Q1, each of 4 | 10.4426 | 14.1562 | 0.6720 | 3.2211 | 11.1143 | 15.4286 |
| ws | Q2, each of 4 | 8.1355 | 13.3993 | 2.3302 | 12.5599 | 10.4426 | 14.1562 |
| bs | Q1, each of 4 | 8.9471 | 10.4992 | 0.1102 | 4.8154 | 9.0573 | 11.6400 |
| bs | Q2, each of 4 | 8.8440 | 11.3256 | 0.1032 | 5.8368 | 8.9471 | 10.4992 |

In this run the worst corner is ws, with 44.4572 mA DC in Q1's emitter strap, and the worst device terminal is the emitter of each Q1 device at ws, 11.1143 mA DC and 15.4286 mA RMS. MID and Q2's collector carry their greatest DC current at typ (42.6310 and 38.8964 mA), and both base straps at ws. The estimate of about 43 mA was 3 % below the worst-corner emitter current of this run.

## Dependence on the time step

At ws, and in Q2's collector and base at every corner, the DC currents do not settle as the step is made smaller. We repeated the command above with `--steps 800`, `--steps 1600` and `--steps 6400`, and ran ws alone with `--corners ws --steps 12800`, all on 2026-12-23. The table gives the DC current of each strap in mA.

| Strap | Corner | T/400 | T/800 | T/1600 | T/6400 | T/12800 |
|---|---|---|---|---|---|---|
| Q1 emitter | typ | 44.0849 | 44.0550 | 43.9895 | 43.7310 | not run |
| Q1 emitter | ws | 44.4572 | 43.7893 | 42.6382 | 39.2016 | 37.1416 |
| Q1 emitter | bs | 36.2291 | 36.2344 | 36.2333 | 36.2231 | not run |
| MID | typ | 42.6310 | 42.5973 | 42.5243 | 42.2219 | not run |
| MID | ws | 41.7704 | 40.9976 | 39.6777 | 35.7543 | 33.4341 |
| MID | bs | 35.7884 | 35.7960 | 35.7945 | 35.7838 | not run |
| Q2 collector | typ | 38.8964 | 37.8153 | 36.1926 | 32.6294 | not run |
| Q2 collector | ws | 32.5419 | 30.4538 | 27.1814 | 20.8108 | 18.7492 |
| Q2 collector | bs | 35.3758 | 35.2891 | 35.1363 | 34.6753 | not run |
| B1 | typ | 1.4539 | 1.4577 | 1.4653 | 1.5090 | not run |
| B1 | ws | 2.6878 | 2.7925 | 2.9612 | 3.4476 | 3.7076 |
| B1 | bs | 0.4407 | 0.4384 | 0.4388 | 0.4393 | not run |
| VB2 | typ | 3.7563 | 4.8002 | 6.3449 | 9.5962 | not run |
| VB2 | ws | 9.3206 | 10.6231 | 12.5564 | 14.9603 | 14.6909 |
| VB2 | bs | 0.4128 | 0.5070 | 0.6582 | 1.1085 | not run |

From T/400 to T/12800, Q1's emitter strap at ws falls by 16 % and Q2's collector by 42 %, with no sign of settling. VB2's base strap rises at every corner up to T/6400. At bs, Q1's emitter and MID hold within 0.03 % and B1 within 0.6 % from T/400 to T/6400, while at typ they move by 0.8 %, 1.0 % and 3.8 %. The RMS currents fall as the step shrinks at typ and ws, and move by 3 % or less at bs. The 600-period run above shows that the drift is not a slow transient that a longer run would remove.

As far as we can tell, the drift comes from the HBT model in saturation and not from the testbench. `benches/npn_step_saturation.sp` holds one npn13G2v (Nx 4, le 5 um, hbt_wcs, 85 C) with its collector on an ideal 0.2 V and its base on an ideal 0.74 V plus a 0.3 V sine at 2.44 GHz. It was run on 2026-12-23 with `ngspice -b npn_step_saturation.sp` in a folder holding the deck and the kit's `.spiceinit`, and it repeats the case at 0.6 V of collector voltage.

| Collector | Step | Mean collector current | Mean base current |
|---|---|---|---|
| 0.2 V | T/400 | 6.24135 mA | 2.45581 mA |
| 0.2 V | T/1600 | 5.38195 mA | 3.63945 mA |
| 0.2 V | T/6400 | 3.66617 mA | 5.58436 mA |
| 0.6 V | T/400 | 11.4735 mA | 1.12038 mA |
| 0.6 V | T/1600 | 11.4506 mA | 1.13552 mA |
| 0.6 V | T/6400 | 11.3624 mA | 1.20218 mA |

The single device drifts in saturation. At 0.6 V its collector current holds within 1 %, while its base current still moves by 7 %. Scratch runs that are not committed showed the same drift in the single device with self-heating off and with hbt_typ at 27 C, and in the core at ws with the output network replaced by an ideal feed inductor, so it is neither thermal nor caused by the network. In scratch runs of the core with a tighter charge tolerance, trtol or reltol, which make the truncation-error control act, ngspice stopped with "Timestep too small" in an HBT of Q1 or Q2 within the first period. We read this as a step in the model's charge or current in saturation, which the step control walks over, but we have not found it in the model, and we have not found why ws moves most.

Until the model is fixed or the cause is found, each strap should be sized from the greatest figure in these runs.

| Strap | Greatest DC | Where | Greatest RMS | Where |
|---|---|---|---|---|
| Q1 emitter | 44.4572 | ws, T/400 | 61.7146 | ws, T/400 |
| MID | 42.6310 | typ, T/400 | 56.6248 | ws, T/400 |
| Q2 collector | 38.8964 | typ, T/400 | 53.5973 | ws, T/400 |
| B1 | 3.7076 | ws, T/12800 | 19.2648 | bs, T/800 |
| VB2 | 14.9603 | ws, T/6400 | 50.2395 | ws, T/400 |

The worst corner for Q1's emitter also depends on the step. It is ws at T/400 and typ at T/800, T/1600 and T/6400, where the emitter DC current of one Q1 device is 11.0137, 10.9974 and 10.9327 mA.

## Running it

`tools/pa_currents.py` copies the kit's `.spiceinit`, the network and the ammeter copy of the netlist into a new folder under the system temporary directory and runs `ngspice -b` there with PDK=ihp-sg13g2 and OMP_NUM_THREADS=1, and the deck sets `num_threads=1`. `--netlist` selects the netlist (default `build/pa_core.spice`), `--corners` the corners, `--periods` and `--steps` the run, and `--longer N` repeats each corner with N periods at the same bias and fails if any figure changes by 1 % or more. The script fails on an ngspice error, an aborted analysis, a missing or garbled output file, or a figure missing from the log. The rest current and the MID voltage are found from the typ sweeps before any corner is run, so a single corner can be run alone.

At typ and ws the model reports "The temperature limiting function received NaN" while ngspice looks for a DC solution. Gmin stepping then finds one, and the operating point is checked as above. The script prints a note when this happens and fails if no gmin stepping completed.

## Limits

- The bias is ideal. RT returns to an ideal VB1 instead of VT with C1, and VB2 is an ideal source, so Q2's base current is taken with no buffer resistance. The bias generator will move Q1's base voltage under drive.
- The network is the chapter's and is not re-tuned for le 5 um.
- These are schematic figures. The RC-extracted netlist, which carries no resistance in series with any HBT terminal (see the R12 note), was not run here.
- The substrate currents of the HBTs were not measured.
