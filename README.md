# akelay

akelay draws layout primitives for the IHP SG13G2 process and assembles them into blocks. Each primitive is written as a file set of a GDS layout, a SPICE subcircuit and a pin list, all named after the output stem. Devices come from the kit's own SG13_dev PCells, which KLayout runs in batch mode, and akelay adds the straps, via stacks, plates and rings around them. Strap widths and via counts are sized from the current they must carry, against the DC current-density limits of the process specification (see `akelay/kit.py`).

We have three primitives and one block so far:

| name | what it draws | ports |
| --- | --- | --- |
| `hbt_array` | a row of npn13G2 or npn13G2v HBTs with emitter, collector and base straps | C, B, E, SUB (SUB has no pin, it is tied by the ring or block around the array) |
| `mim_array` | a grid of square cap_cmim units, top plates joined on TopMetal1, bottom plates on one Metal5 sheet | PLUS, MINUS |
| `guard_ring` | a closed ptap ring on Metal1 around a cell written before | the inner cell's ports, plus the ring's net |
| `pa_core` (block) | the cascode PA core, Q1 and Q2 stacked, with C2, CPA and a ptap ring | B1, VB2, RFOUT, VPA, GND |

## Getting started

A new machine needs two commands, run from the repository root:

```
make        # builds build/pa_core and runs the full sign-off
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
| `all` (default) | set-up, `gds`, then `signoff run signoff/pa.toml` |
| `gds` | `python -m akelay block pa_core --out build/pa_core`, which writes `build/pa_core.gds`, `.spice` and `.pins.json` |
| `drc`, `lvs`, `pex` | `gds`, then the one sign-off group (`--only drc` and so on) |
| `unit` | set-up, then the pytest tests alone |
| `test` | set-up, `pytest -q tests`, `gds`, the full sign-off, then `signoff/pending` |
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
| | `--current` (mA) | positive, default 50, for the whole array |
| `mim_array` | `--units` | 1 to 16 |
| | `--unit` (um) | 5 to 30 |
| `guard_ring` | `--kind` | ptap (ntap rings are not built yet) |
| | `--margin` (um) | 0.5 or more |
| | `--width` (um) | 0.3 or more |

Every length is on the 0.005 um drawing grid. Note that a small array can refuse the default 50 mA, because its emitter plates have no room for the vias that current needs, so give it a smaller `--current`.

A bad parameter, an unknown kit or a missing or unreadable `--around` file set ends the command with exit code 2 and a message that names the bad value. No file of the output set is left behind in that case.

PCells are made once per parameter set and cached as GDS files under `$AKELAY_BUILD/pcell` (default `build/pcell`). The first call of a new variant takes a few seconds.

## Tests

`tests/` holds pytest tests of akelay's own code: strap and via sizing at and just past each current limit, the refusal of bad input, and one small good cell of each primitive through the command line. The tests point `AKELAY_BUILD` at a temporary folder, so they never write into `build/`. They can be run alone with `.venv/bin/python -m pytest -q tests`, which takes well under a minute.
