# akelay

akelay draws layout primitives for the IHP SG13G2 process and assembles them into blocks. Each primitive is written as a file set of a GDS layout, a SPICE subcircuit and a pin list, all named after the output stem. Devices come from the kit's own SG13_dev PCells, which KLayout runs in batch mode, and akelay adds the straps, via stacks, plates and rings around them. Strap widths and via counts are sized from the current they must carry, against the DC current-density limits of the process specification (see `akelay/kit.py`). A current check reads every level of each terminal's path back from the drawn shapes, from the PCell's own contacts and Metal1 up to the strap.

We have six primitives and two blocks so far:

| name | what it draws | ports |
| --- | --- | --- |
| `hbt_array` | a row of npn13G2 or npn13G2v HBTs with emitter, collector and base straps, and extra Metal1 and Metal2 exits for the npn13G2v collector fingers | C, B, E, SUB (SUB has no pin, it is tied by the ring or block around the array) |
| `mim_array` | a grid of square cap_cmim units, top plates joined on TopMetal1, bottom plates on one Metal5 sheet | PLUS, MINUS |
| `rppd_array` | a row of rppd segments (b=0) wired in series or in parallel, with shorted dummy segments at both ends and Metal1 straps (Metal2 stacked on them where Metal1 alone would be wider than 2 um) | PLUS, MINUS, SUB (SUB has no pin, as in `hbt_array`) |
| `mos_pair` | an sg13_hv nmos or pmos pair in common centroid (ABBA, with a dummy in the middle for an odd finger count), dummies at both ends with every terminal on B | D1, G1, D2, G2, S, B (B is the substrate of nmos, with no pin, or the NWell of pmos, pinned on its tap) |
| `mirror` | sg13_hv units on a common gate, source and body, one drain per entry of `--units`, the reference (D0) placed symmetric about the middle | G, D0 to Dn, S, B (B as for `mos_pair`); the block ties D0 to G for a diode reference |
| `guard_ring` | a closed ptap ring, or an ntap ring with NWell under it, on Metal1 around a cell written before | the inner cell's ports, plus the ring's net |
| `pa_core` (block) | the cascode PA core, Q1 and Q2 stacked in a ptap ring, with its input side (CIN, RT, C1), C2, CPA and the output damping (RD, and the RS-CS snubber) | RFIN, VT, VB2, RFOUT, VPA, GND |
| `bias_gen` (block) | the bias generator: bandgap and reference current, the npn13G2v replica of Q1 with the VT buffer, and the class-AB VB2 buffer (`doc/bias_gen.md`), drawn from the primitives in ptap and ntap rings and wired by a track router (`akelay/router.py`, `doc/bias_gen_layout.md`) | VDD33, VPA, VT, VB2, GND |

The nmos cells leave B without a pin, so they pass signoff's LVS only inside a ring. A ring tied to a port that the inner cell also pins makes two pieces of that net, which the block joins.

## Getting started

A new machine needs two commands, run from the repository root:

```
make        # builds build/pa_core and build/bias_gen and runs the full sign-off
make test   # runs the unit tests, then the same build and sign-off, then prints the open items
```

Both do their own set-up. The first run makes `.venv` with `python3 -m venv` and installs `requirements.txt` into it, and later runs reuse it until `requirements.txt` changes. Python 3.11 is required, and make stops with a message if `python3` is another version (`make PYTHON3=python3.11` picks a different interpreter).

The following must already be on the machine:

- KLayout, which runs the kit's PCells
- Magic, Netgen and ngspice, which sign-off calls
- the `signoff` command
- the IHP SG13G2 kit under `PDK_ROOT` (make sets `PDK_ROOT=/opt/pdk` when it is not set)

`.ci/run` installs what it can from Debian's packages (make, patch, rsync, git, python3-venv) when they are missing, checks for the rest, and ends with `make test`.

## Make targets

| target | action |
| --- | --- |
| `all` (default) | set-up, `current`, `extracted`, then `signoff run signoff/pa.toml` |
| `gds` | `python -m akelay block pa_core --out build/pa_core` and `python -m akelay block bias_gen --out build/bias_gen`, which write each block's `.gds`, `.spice` and `.pins.json`; signoff compares the two netlists with `views/` |
| `current` | `gds`, then `python -m akelay check current build/pa_core --pending signoff/pending --currents views/pa_core.currents.json` |
| `terminals` | `gds`, then the series resistance of every HBT terminal out to its port, also written to `build/pa_core.terminals.json` |
| `rings` | `gds`, then `python -m akelay check rings` on `build/bias_gen` and on `build/pa_core` (`--devices hbt,mos`, because RT, RS and RD sit outside the core's ring) |
| `extracted` | `terminals`, then Magic's extraction (`signoff extract signoff/pa.toml pa_core -D netlist=`) and `python -m akelay netlist series`, which adds a resistor in series with every HBT terminal and writes `build/pa_core.series.spice`, the netlist that the benches simulate |
| `drc`, `lvs`, `pex` | `gds` (`extracted` for `pex`), then the one sign-off group (`--only drc` and so on) |
| `unit` | set-up, then the pytest tests alone |
| `test` | set-up, `pytest -q tests`, `current`, `rings`, `extracted`, the full sign-off, then `signoff/pending`; a missing pending list fails it |
| `clean` | removes `build/` (the venv is kept) |

## Sign-off

Only `SIGNOFF PASS` on the last line of `signoff run` means the design is signed off. `signoff run` also exits 0 for `SIGNOFF OPEN`, where everything that failed is listed in `signoff/pending` with its reason. `make test` prints that list after every run, so the open items are never hidden behind a zero exit status. A row must be removed from `signoff/pending` as soon as nothing under it fails.

## Drawing one cell

The cell commands run in the venv (`. .venv/bin/activate`) from the repository root:

```
python -m akelay cell hbt_array --device npn13G2v --nx 4 --count 4 --out build/cells/q1
python -m akelay cell guard_ring --around build/cells/q1 --kind ptap
python -m akelay cell mim_array --units 16 --unit 30 --out build/cells/c16
```

Each writes `STEM.gds`, `STEM.spice` and `STEM.pins.json`, with the cell named after STEM, so STEM must start with a letter and hold only letters, digits and `_`. `guard_ring` reads the file set given by `--around` and writes `STEM_ring` unless `--out` is given. `python -m akelay cell KIND --help` lists every option.

The parameters are checked before anything is drawn:

| primitive | parameter | allowed |
| --- | --- | --- |
| `hbt_array` | `--device` | npn13G2, npn13G2v |
| | `--nx` | 1 to 4 |
| | `--count` | 1 to 16 |
| | `--le` (um) | 0.9 for npn13G2, 1.0 to 5.0 for npn13G2v |
| | `--current` (mA) | positive, for the whole array; by default the largest current that the devices' own metal carries |
| | `--emitter-metal` | Metal3 to TopMetal2 (Metal2 around the emitter plate carries the collector and the base) |
| `mim_array` | `--units` | 1 to 16 |
| | `--unit` (um) | 5 to 30 |
| `rppd_array` | `--w`, `--l` (um), `--segments`, `--mode`, `--dummies`, `--current` (mA) | w 0.5 to 4, l 0.5 or more, 1 to 16 segments, series or parallel, 1 to 4 dummies at each end, and a current that every segment can carry under the kit's rppd limits of 1.2 mA per um of width and 0.30 mA per head contact (the default is the largest such current) |
| `mos_pair` | `--device`, `--w`, `--l` (um), `--fingers` | nmos or pmos, w 0.3 to 10 per finger, l 0.45 to 5, 2 to 8 fingers per half |
| `mirror` | `--device`, `--w`, `--l` (um), `--units`, `--fingers` | as `mos_pair`; 1 to 4 drains, each a whole 1 to 8 times the first, 16 units at most; 1 to 8 fingers per unit |
| `guard_ring` | `--kind` | ptap or ntap; an ntap ring needs `--net` |
| | `--margin` (um) | 0.5 or more (ntap: 3.44 or more, NBL.c) |
| | `--width` (um) | 0.3 or more (ntap: 1 or more, NBL.a) |

Every length is on the 0.005 um drawing grid. `cell hbt_array` refuses a current that any level of the drawn path cannot carry, the PCell's own contacts and Metal1 included, and names the largest current each terminal can take. The library call `hbt_array()` refuses only where a level that akelay draws fails, so that a block such as `pa_core` can be drawn and its shortfall listed.

A bad parameter, an unknown kit or a missing or unreadable `--around` file set ends the command with exit code 2 and a one-line message that names the bad value, and so does a usage error (an unknown command or block, or a missing option). No file of the output set is left behind in that case.

PCells are made once per parameter set and kit version (a hash of the kit's PCell library) and cached as GDS files under `$AKELAY_BUILD/pcell` (default `build/pcell`). Every KLayout run works in a folder of its own there (`run.PID.N`) with a private TMPDIR, because the kit's PCell library writes temporary files under fixed names that two runs would otherwise share. The PCell script stops if Python's temporary folder inside KLayout is not that folder. Each GDS is written in the run folder and moved into the cache only when the run is complete. The folder is removed after a clean run and kept, with the request and KLayout's log, after a failed one. The first call of a new variant takes a few seconds.

## Checking a cell

```
python -m akelay check current build/pa_core --pending signoff/pending [--levels] [--currents FILE]
python -m akelay check terminals build/pa_core --json build/pa_core.terminals.json
python -m akelay check rings build/bias_gen [--substrate GND] [--devices mos,hbt,resistor]
```

`check current` reads the GDS and the current paths stored in the pin file. It holds the mean current of every level (contacts and vias per level, metal widths across each path) to the DC limits of the process specification, Section 2.15, and prints the largest DC current per device that each drawn path carries. A strap's narrowest width is found exactly from the vertex coordinates of its merged shapes, 45-degree edges included. The specification gives no RMS limit, so the RMS current at full drive (`current_paths.rms`, per terminal, or per path where an item names its own figure) is printed beside the mean and not held, and `not given` stands where the pin file has none. `--levels` prints every level.

The pin file's currents are the generator's own. `pa_core` writes them as 1.25 times the greatest DC currents of the schematic runs in `doc/pa_currents.md` (`MARGIN` and `FULL_DRIVE_MA` in `akelay/blocks/pa_core.py`), with the larger of C and E on both, and records that margin as `current_paths.margin`. With `--currents FILE` the check takes the full-drive currents from a file written by `tools/pa_tran_currents.py` instead. Each level is then held at the pin file's margin times pa_tran's held DC current of its own terminal, and pa_tran's RMS current is printed beside it and not held. The output names the file and its generator line, and prints pa_tran's figure of every terminal beside the pin file's. A pin file without a margin, or a currents file that is missing, garbled or lacks a terminal or RMS key that an item names, stops the check with exit code 2.

An item that fails is OPEN if a row `CELL:em:ITEM` of the pending list covers it, and FAIL otherwise. A block may also file single levels under a wider row of the pending list, which each of them names in the pin file (`listed_as`). `pa_core` files Q2's base contacts and fingers so under `unbuilt:check:strap_current`. Such a filing opens the item only when every failing level of the item is filed and its row is on the list, so a failing level of Q1's base in the same item still fails the check. Rows are matched as signoff matches them (`*` in CELL and ITEM, and a row without ITEM covers the whole cell). A row of the cell that names no item fails, and so does a row under which every item holds. The command exits 1 on FAIL. It exits 2 when it cannot run, for example on a missing file or pending list, a garbled path, an axis other than x or y, or a current, share, box or weight that is not a finite positive number. `check terminals` adds up, for each HBT terminal, the via resistance over the via count and the sheet resistance over the squares of every level that akelay draws, out to the port, with each strap's squares integrated over its drawn width.

`check rings` reads the GDS alone and finds the rings that must exist from the devices drawn in it, so a ring dropped from a generator cannot drop its own requirement. A MOS is gate poly over diffusion, and it is a pmos when its channel lies in NWell. An HBT is the emitter windows inside one TRANS marker, and a resistor is one PolyRes shape. Each device of the groups that `--devices` names (all three by default) needs a closed ptap ring on the substrate net (`--substrate`, GND by default) around it, and a pmos also needs a closed ntap ring on the NWell that holds its channel. Devices of the other groups are counted and not held. A ring is closed when both its tap diffusion and the Metal1 over it go all the way round, tied when every point of it lies within 0.4 um of a contact under that Metal1, and connected when its metal reaches a label of the top cell through the vias. Loops of tap diffusion without any contact, such as the frame that the kit's npn PCells draw around each device, are counted and not taken for rings. The command prints a line for every ring and for every device that no closed ring holds. It exits 1 when a device is not held or a ring that holds one fails, and 2 on a missing or unreadable GDS, a GDS without the named cell, a layout without devices, or an unknown device group. The planted fault `bias_ring_dropped` of `signoff/pa.toml` leaves the ring around the bias mirror (the replicas Q3 and Q4) out of the generator, and signoff runs this command on the faulted build, which must print `no ptap ring`.

## Benches and tools

`benches/pa_sp.sp` is a sign-off bench. It runs on the extracted core at every corner and carrier, and its post script `benches/pa_sp_post.py` prints `mu_min` (0.2 to 28 GHz), its frequency and `s11_db` (`doc/pa_sp.md`). `python -m akelay.analysis.network --cout-ff C [--input-ohm R,X] --out benches/pa_network.inc` sizes the off-chip network (Power Amplifiers, Eq. 16.5 and 16.9, Table 16.2, last row) for the core's output capacitance, and the series input inductor for its input impedance. `python -m akelay.analysis.conduction --angle A [--swing S] [--backoff-db DB] [--harmonic N]` prints the DC current, the fundamental, the efficiency and the harmonics of a clipped cosine collector current (Power Amplifiers, Eq. 16.3 and 16.4), and `--sweep` prints Figure 16.2b and plots it into `build/conduction_angle.png`. `python -m akelay netlist series EXTRACTED TERMINALS --out OUT` writes a copy of an extracted pa_core with a resistor in series with every HBT terminal, and `make extracted` runs it. The devices of Q1 and of Q2 in the netlist and the entries of the terminal file must pair one to one, numbered from 0 along each transistor, and the devices of a transistor must share their nets. Any other netlist or file is refused, which catches a netlist and a terminal file from different builds.

The bias benches `benches/bias_dc.sp`, `bias_load.sp`, `bias_start.sp` and `bias_step.sp` are sign-off benches too. They run the extraction of `bias_gen` (Magic's, with capacitance only, see `bias_gen:extraction:rc` in `signoff/pending`) with the extracted core as its load at every corner. `bias_load` sweeps the load from zero to 2 mA sunk and from zero to 15 mA sourced, because the operating point at 2 mA sunk does not converge from scratch on the extraction. Their post script `benches/bias_post.py` (`dc`, `load --full-ma X`, `start`, `step`) reads the decks' wrdata tables and prints `iq_spread_pct`, `vb2_shift_mv`, `vb2_shift_full_mv`, `vb2_headroom_v`, `iq_settled_pct`, `vb1_overshoot_pct`, `vb2_overshoot_pct`, `vb2_full_overshoot_pct`, `tau_slow_ns` and each case's own figures (`doc/bias_gen.md`). Overshoot is the first swing past the settled value after the largest deviation from it, over that deviation (`akelay/analysis/response.py`), and a response that moves less than 0.1 mV is left out of the worst figures and named on stderr.

`pa_tran` and `pa_settle` are sign-off benches that signoff runs as commands (`benches/pa_tran.py` and `benches/pa_tran.py settle`) once for each corner, carrier and mismatch sample, on the extracted core with ideal bias sources at VT and VB2 (`doc/pa_tran.md`). `pa_tran` first runs `benches/pa_tran_sweep.sp`, a drive staircase at T/100, and interpolates the drives that give +9.45 and +10 dBm of output. It then runs `benches/pa_tran.sp` once for every drive level (-20 and -15 dBm, the two drives found, 0 dBm and +8 dBm available) at T/200 and at T/400, half as many at once as the run may use cores and at most four. A level counts only when VT, VB1 and VB2 move by 0.1 mV or less and the mean VPA current by 0.5 % or less between two 10-period windows three times 9 ns apart. A level that does not settle gives no figure, so the rows that read it fail as not measured, and a failed simulation, a garbled table or ammeters that disagree with the bench's sources end the command with exit 1. It prints every figure of the specification held by the time-step rule, with both steps, f* and the correction. A mismatch sample runs the +9.45 dBm level and rated drive at T/200 only and carries the step difference of the typical corner and 2.44 GHz from `benches/pa_tran_steps.json`, which `python benches/pa_tran.py record FILE` writes from a typical run's `pa_tran.json`, and the rows `carried_pout` and `carried_pae` hold how far that file has drifted from the design. `pa_settle` switches full drive on from rest and prints the slowest time constant of VB1, the VPA current and the base currents (`tau_slow_ns`), which the row `settle_tau` holds to the 9 ns that the windows are set for. `python tools/pa_datasheet.py` writes `doc/pa_core.md` from a signoff run folder (`--run`, default `build/signoff/pa`).

`benches/pa_tran.py` writes `pa_tran.json` in each run folder of a corner and carrier, with the held DC and RMS current of every device terminal, of each transistor's terminals and of RT at full drive (`currents_full`). `python tools/pa_tran_currents.py FOLDER` reads every run folder under FOLDER, leaves out the mismatch samples (`_sample_N`), and writes the greatest DC current (by magnitude, with its sign) and the greatest RMS current of each name, with the corner and carrier of each, into `views/pa_core.currents.json`, which `make current` reads. FOLDER is `build/signoff/pa.sim.pa_tran/spec/pa_tran` after `signoff sim signoff/pa.toml pa_tran`, and `build/signoff/pa/spec/pa_tran` after a full run. The script fails, and writes nothing, when FOLDER holds no run folder, when a run's `pa_tran.json` is missing, garbled or has no `currents_full`, and when the runs do not name the same terminals.

The rest run outside CI and write their figures to the notes in `doc/`, which name each run.

| script | does |
| --- | --- |
| `benches/pa_full_drive.sp` | RMS currents of RT, RS and RD at full drive, run by hand on the extracted core (`doc/pa_sp.md`) |
| `benches/conduction.sp`, `benches/conduction_post.py` | the conduction-angle study (`doc/conduction_angle.md`): an ideal clipped transconductor into a tank at 2.44 GHz with the same peak current at every angle; `conduction_post.py --angle A ...` runs it once per angle under `build/conduction/`, measures the last 10 periods and prints the figures beside Eq. 16.3 and 16.4 at the measured angle and swing, and the output power against a 360 degree run; `--max-pp X` fails an efficiency more than X points from Eq. 16.4, and `--table FILE` reads one table written before |
| `tools/hbt_time_step.py` | the npn13G2v time-step study (`doc/hbt_time_step.md`): one device at constant bias (`benches/npn_step_constant.sp`) and the core at each corner, drive and step (`benches/pa_time_step.sp`), with the time-step rule applied; one run folder per ngspice run under `build/hbt_time_step/` |

`tools/pa_currents.py` and `tools/r12_timing.py` ran only the five-port core and were removed after commit 55a977b. Their figures stand in `doc/pa_currents.md` and `doc/r12_transient.md`.

## Tests

`tests/` holds pytest tests of akelay's own code: strap and via sizing and every level of the current check at and just past each limit, hand calculations of the finger split and the terminal resistance, the refusal of bad input, one small good cell of each primitive through the command line, the netlist reader and the series copy, the PCell runner's private folders, the time-step rule and the spectrum code (the latter also against ngspice's `fourier`, and the conduction angle against its `meas`), the conduction-angle equations (against the chapter's printed figures and a sampled pulse) and their bench (ngspice runs at 180, 240 and 360 degrees, a hand-made table, and broken tables and runs), the parsing of the time-step study, the step measurements (against formulas and an ngspice RLC and RC), the bias post script (at and just past each limit, and on ngspice's own tables), the measurements of pa_tran (a synthetic waveform and a PAE worked by hand, drifts just past the settling limits, a Pout curve that peaks at 9.4 dBm, the interpolation of the drive levels in both orders, ngspice's own Fourier table, the ammeters against the sources and broken tables) and of the datasheet generator, the collector of pa_tran's currents (on hand-made run folders, and on broken ones) and the current check at those currents (one terminal just past and just under what a drawn level holds, and broken currents files), the structure of the bias generator's netlist, the ring check (gaps of one grid step, contacts that stop, a cut link to the label, devices just inside and outside, the bias generator and its planted fault) and the track router (spacing at and just under the rule, a fenced pin). Inputs that are data (garbled cell and pin files, pending lists, S tables, netlist and deck fragments) are kept as files in `tests/cases/`, and the tests read them there. The tests point `AKELAY_BUILD` at a temporary folder, so they never write into `build/`. The tests copy the PCells that `make gds` has made (`make test` runs `gds` first), so that each variant is not made again. They can be run alone with `.venv/bin/python -m pytest -q tests`, which took 337 s for 1499 tests (two of them expected failures, listed misses) in `.ci/run` on a clean clone held to 2 cores of an 8-core machine (2026-12-24, commit b299a66), where the whole `.ci/run` took 4454 s. That is over the 60 minutes that CI is allowed, because the bias benches now run on the extraction of `bias_gen` (`doc/bias_gen_layout.md`, Run time).
