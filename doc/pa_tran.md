# Large-signal bench of the PA core (pa_tran)

`pa_tran` measures the PA core's large-signal rows on the extracted core (`build/pa_core.series.spice`, Magic's RC extraction with the terminal resistors of every HBT) at typ, ws and bs and at 2.402, 2.44 and 2.48 GHz, with self-heating on. signoff runs it as the command `benches/pa_tran.py` once for each corner, carrier and mismatch sample. The testbench is the one of doc/pa_sp.md and the time-step study: a 50 ohm source drives RFIN through the series input inductor, and the output network of `benches/pa_network.inc` loads RFOUT into 50 ohm. The bias generator is not in the core yet, so VT and VB2 are ideal sources. Before each transient a fixed number of operating points sets them so that Q1 rests at 5.67 mA and MID at 0.6185 V, as in `pa_sp`, and a run whose search misses either by more than 1e-4 fails.

## Drive levels

| Level | Available power | Used for |
|---|---|---|
| low1, low2 | -20 and -15 dBm | gain, H2 and H3 at low drive |
| p95 | the drive for +9.45 dBm of output | PAE at +9.5 dBm |
| p10 | the drive for +10 dBm of output | PAE at +10 dBm, PAE at +9.5 dBm |
| rated | 0 dBm | Pout, H2 and H3 |
| full | +8 dBm | peak vCE of Q1 and vCB of Q2, Q1's DC current, terminal currents |

The drives of p95 and p10 come from a sweep (`benches/pa_tran_sweep.sp`), one transient at T/100 with the drive raised from -18 to +1 dBm in 1 dB steps of 6 periods, the output of each step taken over its last 3 periods. The drive for each target is interpolated linearly in dB between the two steps around it. p95 aims 0.05 dB below +9.5 dBm so that +9.5 dBm lies between p95 and p10 at both time steps. Where no step reaches a target, its level is not run and its figure is not printed, so `pae_pct` has no value when the core cannot reach +9.5 dBm (design review R10). Where the sweep reaches +9.5 dBm but none of the levels is expected to (the sweep's output read at each level's drive), a level at the sweep's greatest output is run as well, so that +9.5 dBm lies between two levels.

Every level is its own transient from the rest point, run at T/200 and at T/400 (the rule of doc/hbt_time_step.md), and the levels run in parallel. PAE at +9.5 dBm and at +10 dBm is interpolated, at each step, linearly in output dBm between the two levels in order of drive where the output first reaches the target. PAE is (Pout - Pavail) over the DC power of VPA and VDD33. VDD33 is charged the bias generator's budget of 2 mA at the corner's VDD33 (3.3, 3.0 and 3.6 V), because the generator is not in the core yet. H2 and H3 are taken at the load, worst over the levels up to rated drive. The peak vCE of Q1 and vCB of Q2 are read between each device's own nodes, inside its terminal resistors, and the greatest over the devices is printed with the device that gives it. `ic_full_pct` is Q1's DC collector current at full drive over ICMAX times the drawn emitter area, with ICMAX at 20 mA for 4.8 um2 as design review R7 gives it (40 mA for Q1's 9.6 um2). We did not read it from the process specification.

Each figure is printed with both steps, f* = 2 f(T/200) - f(T/400), the correction and the held figure. The levels use the KLU solver, which takes a half to a third of the time of the default solver. Against the default, every figure agreed to 1e-6 at typ (low drive and +9.5 dBm at T/200, rated and full drive at T/400) and at ws, 2.48 GHz and bs, 2.402 GHz (full drive at T/400), in runs by hand on the extraction 974b74caca82 on 2026-12-24.

## Settling

A level runs a warm-up of 25 to 70 periods (25 for low1, low2 and p95, 35 for p10, 60 for rated and 70 for full), then two 10-period windows whose starts lie 66 periods apart, three times 9 ns at 2.44 GHz (65 at 2.402 GHz, 67 at 2.48 GHz). It counts only when the means of VT, VB1 (the net B1) and VB2 move by 0.1 mV or less and the mean VPA current by 0.5 % or less between the windows (second review, case 1). Otherwise no figure that reads the level is printed (Pout reads rated drive, PAE every level, H2 and H3 every level up to rated drive, and the full-drive figures full drive), so those rows fail as not measured, and the command names the level on stderr. A failed simulation or a garbled table ends the command with exit 1. The spectrum of the last window gives every figure. VT and VB2 are ideal sources here, so they cannot move until the bias generator is in the core. VB1 moves with Q1's base current through RT.

The 9 ns come from `pa_settle` (`benches/pa_tran.py settle`), which switches full drive on from rest at t = 0 and runs 100 periods at T/200. Three 10-period windows of period means, from period 20 and 30 periods apart, give a time constant for VB1, for the VPA current and for the base currents of Q1 and Q2. A waveform whose last two windows differ by less than five times the ripple of its last 20 periods is left out. The slowest is printed as `tau_slow_ns`, and our own row `settle_tau` holds it to 9 ns. As a hand check, the thermal time constant of one npn13G2v of Nx 4 and le 5 um in the kit's card is rth x cth = 775 K/W x 8.8 pF = 6.82 ns, and the slowest figure at typ is Q2's base current at 6.76 ns. At bs the same current changes little against its ripple, and its figure moves from run to run of the same layout, because Magic names and orders the extracted nets differently each time: it was left out in a run of the checkout and read 7.20 and 7.46 ns on the clean clones of c4ba876 and fb4ed52. The budget, first 7 ns, is therefore 9 ns.

Run: the clean-clone `.ci/run` of 7faa47a on 2026-12-24 (the signoff run of `make test`, extraction 93b558f46ef4), which also gave every figure of the next section.

| Corner | VB1 (ns) | VPA current (ns) | Q1 base current (ns) | Q2 base current (ns) | tau_slow_ns |
|---|---|---|---|---|---|
| typ | 5.43 | left out | 5.43 | 6.76 | 6.76 |
| ws | 4.67 | 4.59 | 4.67 | left out | 4.67 |
| bs | left out | 5.95 | left out | 7.37 | 7.37 |

The warm-ups were set from a first run with shorter ones, in which rated drive at ws moved VB1 by 0.135 to 0.144 mV and p10 at ws and 2.48 GHz by 0.115 mV between the windows. In the run above, which settled at every level, the largest moves were 0.073 mV of VB1 (full drive, ws, 2.48 GHz) and 0.26 % of VPA current (low2, bs, 2.48 GHz).

As a check of the rest of design review R6, the +9.5 dBm level at typ and T/200 gives 9.4707 dBm and 11.946 mA over periods 50 to 60 of its run and 9.4719 dBm and 11.949 mA settled, and the low levels differ by 0.002 dB or less. With ideal bias the transient of a 60-period run is small. The bias loop of the generator will add its own.

## Figures

Run: the clean-clone `.ci/run` of 7faa47a named above, held figures. `doc/pa_core.md` gives the figures of every level.

| Corner | Carrier (GHz) | Pout (dBm) | PAE at +9.5 dBm (%) | H2 (dBc) | H3 (dBc) | vCB of Q2 (V) | vCE of Q1 (V) | PAE at +10 dBm (%) | Q1 DC at full drive (% of ICMAX) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 2.402 | 11.58 | 28.78 | -49.39 | -51.08 | 3.366 | 1.046 | 30.73 | 101.92 |
| typ | 2.440 | 11.40 | 28.87 | -65.25 | -62.87 | 3.347 | 1.040 | 30.73 | 101.65 |
| typ | 2.480 | 11.23 | 28.87 | -46.44 | -51.14 | 3.396 | 1.037 | 30.61 | 101.32 |
| ws | 2.402 | 11.17 | 30.60 | -50.35 | -48.70 | 3.567 | 1.112 | 32.28 | 101.49 |
| ws | 2.440 | 11.03 | 30.57 | -66.53 | -60.37 | 3.738 | 1.090 | 32.04 | 101.59 |
| ws | 2.480 | 10.93 | 30.41 | -47.63 | -48.91 | 3.983 | 1.066 | 31.27 | 101.68 |
| bs | 2.402 | 11.09 | 26.45 | -50.56 | -57.12 | 3.298 | 1.032 | 27.69 | 85.59 |
| bs | 2.440 | 10.92 | 26.55 | -66.40 | -67.94 | 3.273 | 1.030 | 27.67 | 85.36 |
| bs | 2.480 | 10.71 | 26.54 | -47.10 | -55.10 | 3.237 | 1.026 | 27.48 | 85.12 |

Every binding row is met: Pout at least 10.71 dBm against 9.5, PAE at least 26.45 % against 25, H2 and H3 at most -46.44 and -48.70 dBc against -40, vCB of Q2 at most 3.98 V against 5 V and vCE of Q1 at most 1.11 V against 1.5 V. The worst harmonics come at rated drive. At 2.44 GHz they lie 20 dB inside the limit, but the traps of the output network are narrow, so at 2.402 and 2.48 GHz they rise to -46 to -51 dBc. The stretch rows miss: Q1 draws 101.3 to 101.9 % of ICMAX times its area at full drive at typ and ws, and PAE at +10 dBm is 26.5 to 27.7 % at bs against 30 %.

The eight mismatch samples at typ and 2.44 GHz run p95 and rated at T/200 alone. Each carries the difference f(T/200) - f(T/400) of the typical run at 2.44 GHz, committed in `benches/pa_tran_steps.json` (`python benches/pa_tran.py record FILE`). Their PAE at +9.5 dBm is interpolated between p95 and rated, which reads low because PAE peaks between them. In the same run they gave Pout 11.306 to 11.480 dBm and PAE 28.46 to 28.84 %. Our own rows `carried_pout` (0.01 dB) and `carried_pae` (0.1 %) hold how far the committed difference lands from the typical run's own T/400 figure, so the file must be recorded again when the design moves. Both read 0 in this run.

Each level also holds its terminal ammeters to the bench's sources over the same window: the DC currents of Q2's collectors add up to what VPA delivers (RD and the snubber carry no DC), Q1's bases to what VT delivers and Q2's bases to what VB2 delivers, within 0.5 % or 1 uA. At typ, 2.44 GHz and full drive at T/200 these were 37.90980 mA against 37.90981 mA, 1.258718 against 1.258711 mA and 2.744299 against 2.744298 mA. The peaks agree with the time-step study, whose bench is the same with 80 periods from rest: vCE of Q1 1.02965 V and vCB of Q2 3.33885 V at typ, full drive and T/200, against 1.0296 and 3.3387 V there. Each level also runs ngspice's `fourier` on the load voltage, and the command compares its last period with our own harmonics of the same period. A fundamental more than 0.5 % apart, or an H2 or H3 above -80 dBc more than 1.5 dB apart, fails the run. No run failed on it.

## Currents at full drive

The full-drive level gives the DC and RMS current into every device terminal, from the drop across its terminal resistor, their sums over each transistor and RT's current (what VT delivers, because C1 on the ideal VT carries none), each held by the rule as a max figure. `tools/pa_tran_currents.py` takes the greatest of the nine runs into `views/pa_core.currents.json`, and `make current` holds the drawn paths to 1.25 times these DC currents. From the clean-clone run of 7faa47a, which wrote the committed file, the worst held DC currents are 42.83 mA in Q1's emitters (ws, 2.48 GHz), 40.77 mA in Q1's collectors (typ, 2.402 GHz), 39.18 mA in Q2's collectors, 7.52 mA in Q2's bases (ws, 2.402 GHz) and 2.33 mA in Q1's bases. The check then fails only on the PCell's collector fingers of Q1 (pending row `pa_core:em:collector_path`) and on the base fingers of Q2, which are filed under `unbuilt:check:strap_current`. The current is not split evenly between devices. Q1's device 0 takes 14 % more base current than the mean of its transistor and 4 % more emitter current, and the check still shares each terminal's current equally.

Q2's base current at full drive, 7.52 mA held at worst, is below the 15 mA that `bias_load` sizes the VB2 buffer for. The buffer keeps 15 mA, because doc/hbt_time_step.md shows this current growing as the step shrinks (12 mA at ws and T/3200).

## Crossings outside CI

The command was run by hand with the models and conditions of three crossings, on the extraction 974b74caca82 on 2026-12-24, with settling windows of 7 ns: slow-cold and 0 C at 2.44 GHz at 00:02 UTC with the default solver, and the rest at 00:33 UTC with KLU. Every level settled. Held figures:

| Crossing | Carrier (GHz) | Pout (dBm) | PAE at +9.5 dBm (%) | H2 (dBc) | H3 (dBc) | vCB of Q2 (V) | vCE of Q1 (V) |
|---|---|---|---|---|---|---|---|
| slow-cold (ss, wcs, -40 C, VPA 1.9 V, VDD33 3.0 V) | 2.402 | 10.36 | 28.64 | -48.98 | -53.92 | 2.830 | 0.984 |
| slow-cold | 2.44 | 10.18 | 28.21 | -64.84 | -65.10 | 2.786 | 0.980 |
| slow-cold | 2.48 | 9.95 | 27.19 | -45.48 | -53.70 | 2.729 | 0.974 |
| 0 C (typ models, VPA 2.0 V, VDD33 3.3 V) | 2.402 | 11.34 | 28.52 | -49.38 | -52.83 | 3.292 | 1.038 |
| 0 C | 2.44 | 11.16 | 28.59 | -65.17 | -64.44 | 3.247 | 1.034 |
| 0 C | 2.48 | 10.95 | 28.56 | -46.13 | -52.31 | 3.207 | 1.025 |
| fast-hot (ff, bcs, 85 C, VPA 1.9 V, VDD33 3.0 V) | 2.44 | 11.16 | 30.60 | -64.56 | -60.84 | 3.582 | 1.112 |

Every crossing meets every binding row. The least margin is at slow-cold and 2.48 GHz, where the core compresses early: the sweep's output peaks at 10.01 dBm near -2 dBm of drive, and Pout at rated drive is 9.95 dBm, 0.45 dB above the row. At fast-hot Q1 draws 109.9 % of ICMAX times its area at full drive. The fast-hot crossing was run at 2.44 GHz only.

## The fault q1_one_instance

`tests/faults/q1_one_instance.patch` draws Q1 as one device in the block generator. The fault's build remakes the layout, copies the new schematic view over the committed one (the extraction holds the layout to it) and extracts again. Run by hand at typ and 2.44 GHz, the faulted core gives 6.58 dBm at rated drive, and its sweep reaches neither +9.45 nor +10 dBm, so `pout` fails and no PAE is printed.

## Run time

One `pa_tran` run at typ and 2.44 GHz, held to one core by hand on 2026-12-24 (windows of 7 ns, 612 periods at each step), took 180 s of CPU with KLU and 315 s with the default solver. With KLU its transients took 0.089 s per period at T/200 and 0.175 s at T/400. The sweep, the operating points and the reading of 124 MB of tables took the other 18 s. With windows of 9 ns a corner's run holds 696 periods at each step, and the 66 periods between the windows of each level are 396 of them. The slowest time constant therefore costs about 57 % of the bench's time.

`.ci/run` on clean clones, held to 2 cores of this 8-core machine with `taskset` and an empty HOME:

| Commit | Windows | Whole run | pytest | drc | spec | faults |
|---|---|---|---|---|---|---|
| fb4ed52 | 3 x 8 ns | 2553 s | 182 s | 181 s | 1318 s | 932 s |
| 7faa47a | 3 x 9 ns | 2652 s | 172 s | 188 s | 1377 s | 976 s |

The spec check holds the nine `pa_tran` runs, the eight mismatch samples and `pa_settle` beside `pa_sp` and the bias benches. The fault check re-runs `pout` on the core with one Q1 device at the nine corners and carriers. The whole run takes 44 minutes, within the 60 minutes that CI allows on 2 cores.

## Not covered

- The bias generator is not in the core, so VT and VB2 cannot move and the settling test watches only VB1 and the VPA current in practice.
- ICMAX is the design review's figure, not read from the process specification.
- PAE at +9.5 dBm in the mismatch samples is interpolated between p95 and rated, not between p95 and p10.
- The fast-hot crossing ran at 2.44 GHz only, and no crossing ran the mismatch samples.
