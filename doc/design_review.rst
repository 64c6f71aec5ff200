Design review of the PA core
============================

The PA core is the 2.44 GHz npn13G2v cascode of Power Amplifiers, Section 16.8,
built in IHP SG13G2 with an on-chip bias generator in place of the ideal bias
sources. The design review read the plan in three parts: ordinary operation,
limits and mode changes, and budgets. Its cases were worked on the schematic
with the kit's models and self-heating on. The numbers of the first two tables
are quoted from the review; its decks are not in this project, and we have not
rerun them. Every fix has gone into the plan, and no limit of the
specification was eased.

The last column names what covers each finding in this project. Most of it is
not built yet. Where a binding row of the specification will carry the check,
that row is listed as pending (for example ``pa:spec:pout``). Stretch rows are
printed by signoff and gate nothing, so they are not listed.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - At bs (-40 C, hbt bcs, VPA 2.1 V) the cascode with le 2.5 um gives
       7.96 to 8.13 dBm at rated drive and reaches +9.5 dBm at no drive. The
       knee rises to about 1 V, and hbt typ at -40 C also gives 8.0 dBm, so
       the cause is temperature and not the model corner. ``pae`` then has no
       value, and ``q1_one_instance`` cannot turn a passing ``pout`` into a
       failing one.
     - Keep four instances of Nx 4 and take le = 5 um (11.0 to 11.4 dBm at
       -40 C on the schematic). The network, replica ratio, S11 and straps are
       redone for it.
     - Met. ``pa_core`` draws Q1 and Q2 with le = 5 um, and ``pa_tran``
       gives 10.71 to 11.09 dBm at bs and rated drive at the three carriers
       on the extracted core, and PAE 26.45 % at worst at +9.5 dBm
       (``doc/pa_tran.md``). Run by hand at 2.44 GHz, the slow-cold crossing
       gives 10.18 dBm and the 0 C crossing 11.16 dBm. The other carriers
       at the crossings were not run (``unbuilt:corners:crossings``).
   * - R2
     - blocker
     - CIN = 5 pF (-j13 ohm) and C1 = 20 pF (-j3.3 ohm) sit in series with RT.
       S11 is -9.70 dB at ws, -9.24 dB with cap bcs and hbt wcs at -40 C and
       -8.96 dB at 85 C, before any pad or routing capacitance.
     - CIN of 20 pF or more. RT returns to VT with 60 to 80 pF, or VT is
       driven by its own follower. The extracted RFIN capacitance is budgeted
       and the target is -11 dB.
     - Met. CIN is 43.4 pF, RT 50 ohm into VT and C1 65 pF. With le = 5 um
       devices and the extracted capacitance at RFIN and B1, RT alone gives
       -7.2 to -8.9 dB, so the off-chip network has a 1.68 nH series input
       inductor. ``pa_sp`` ``s11_db`` is -10.92 dB at worst (ws, 2.48 GHz),
       0.08 dB short of the -11 dB aim, and -10.61 dB at worst over the
       passive-against-HBT crossings, run outside CI (``doc/pa_sp.md``).
   * - R3
     - blocker
     - With ideal bias, mu exceeds 1 by only 1.8e-5 at 0.2 GHz. With VB2
       behind 12.5 ohm and C2 = 20 pF, mu is 0.99995 at 0.355 GHz (typ) and
       0.99989 at 0.56 GHz (bs), and stays below 1 up to 0.89 GHz. A 2 ohm
       buffer or C2 = 200 pF does not clear bs, and the uncompensated replica
       loop takes mu to 0.99934.
     - Deliberate low-frequency loss in the core (a few kilohm from RFOUT to
       VPA, or an RC at B1 that is resistive at 0.2 GHz and negligible at f0),
       a series damping resistor on C2, and a target ``mu_min`` of 1.001 or
       more.
     - In part. RD (10 kohm from RFOUT to VPA) is drawn, and ``pa_sp``
       ``mu_min`` is 1.0094 at worst (ws, at 0.2 GHz) with ideal bench
       sources at VT and VB2, and 1.0086 with VB2 behind 12.5 ohm in the
       sweep. C2 has no series resistor, because the sweep showed that one
       lowers mu at high frequency (``doc/pa_sp.md``). ``pa_tran`` prints
       Q2's base current at full drive (7.52 mA held at worst, ws,
       2.402 GHz). Not built yet: the run with the bias generator inside
       (pending row ``unbuilt:block:pa_core``).
   * - R4
     - blocker
     - The VB1 replica loop (replica collector, follower, C1 on VB1) has about
       60 dB of DC gain and two low poles. It crosses over at 0.25 to 0.52 GHz
       with 4 to 10 degrees of phase margin at every corner, and a 300 uA step
       of base current rings at 390 MHz with a Q near 12. No planned bench
       would have seen it.
     - C1 is taken out of the loop. The follower drives the replica base
       directly and RT returns to VT. The loop is compensated at the replica
       collector for 45 degrees or more.
     - Built on the schematic (``doc/bias_gen.md``). The follower drives the
       replica's base, VT has its own buffer outside the loop, and 5.4 pF at
       the collector sets the dominant pole. ``bias_step``
       ``vb1_overshoot_pct`` is 10.8, 6.8 and 14.0 % at typ, ws and bs, and
       10.7 and 12.9 % at the slow-cold and fast-hot crossings. The row stays
       pending (``pa:spec:vb1_step``) until the layout exists.
   * - R5
     - blocker
     - An open-loop class-AB follower pair moves VB2 by 121 to 406 mV for a
       load from 2 mA sunk to 2 mA sourced. Meeting 50 mV takes about 8 mA of
       idle current, which drops PAE at +9.5 dBm to 15.6 %. The buffer must
       also source Q2's DC base current (1.7 mA at ws rated drive, 3.3 mA at
       full drive).
     - An OTA closes the loop around a class-AB output. The nmos follower has
       its drain on VPA, the pull-down sinks 2 mA or more, idle current is
       0.5 mA or less, and every pmos sits in its own nwell.
     - Built on the schematic. ``bias_load`` ``vb2_shift_mv`` is 0.02 to
       0.13 mV at the corners and crossings, ``vb2_step`` 0.3 to 3.8 %, and
       the idle current about 0.24 mA. Both rows stay pending
       (``pa:spec:vb2_sink``, ``pa:spec:vb2_step``) until the layout exists.
       VB2 printed by ``pa_tran`` at full drive is not built yet.
   * - R6
     - major
     - Each ``pa_tran`` drive point starts from the quiescent point and runs
       60 periods (24.6 ns). With a loop compensated enough for R4, VB1 is
       still 60 to 157 mV low in the spectrum window, so every ``pa_tran``
       row would measure a bias transient.
     - The drive is stepped in one transient per corner and carrier, about
       six levels. Each step is held until VB1, VB2 and the mean VPA current
       settle within 0.5 %, and the spectrum is taken there. A step that does
       not settle fails the run. Case 1 of the second review tightens this
       rule.
     - Built with the rule of case 1 below. Every level is its own
       transient, run until two windows three slow time constants apart
       agree, and a level that does not settle fails the run.
       ``tests/test_pa_tran.py`` holds a VB1, VT and VB2 drift just past
       0.1 mV and a VPA drift just past 0.5 % that must fail. With ideal
       bias, the +9.5 dBm level at typ reads 9.4707 dBm over periods 50 to
       60 and 9.4719 dBm settled (``doc/pa_tran.md``).
   * - R7
     - major
     - At full drive Q1 draws 24 to 29 mA DC against 20 mA of ICMAX for
       4.8 um2 of emitter, 47 % over at ws. Straps sized from ICMAX times area
       (TopMetal1 1.33 um, 50 vias per level, 15 TopVia1) fall short by the
       same amount. RT carries 8.3 mA RMS at ws full drive and needs 7 um or
       more of rppd width.
     - Straps, vias and RT are sized from the worst-corner currents that
       ``pa_tran`` prints (DC for electromigration, RMS for heating), with
       margin. The full-drive DC current against ICMAX times area is printed
       as the stretch row ``ic_full``.
     - In part. RT is four 4 um rppd segments in parallel, held to 1.25 times
       the 8.68 mA RMS that the extracted core gives at ws full drive
       (``doc/pa_sp.md``). ``pa_core`` sizes every strap for 1.25 times the
       full-drive currents of ``doc/pa_currents.md``. pytest checks strap sizing at and just past
       each limit (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1
       15 mA/um, TopMetal2 16 mA/um, 0.4 mA per Via1 to Via4, 1.4 mA per
       TopVia1, 10 mA per TopVia2). ``make current`` holds every drawn level
       to 1.25 times the held full-drive DC currents of ``pa_tran``
       (``views/pa_core.currents.json``), and ``tests/test_check_cli.py``
       sets one terminal just past and just under what a level holds. At
       those currents only the collector fingers of Q1 and the base fingers
       of Q2 fail, both listed. The stretch row ``ic_full`` prints 85.1 to
       101.9 % (``doc/pa_tran.md``).
   * - R8
     - minor
     - The model's current does not scale with emitter area. A 1:40 replica
       by area behaves as 1:31 to 1:34, so 142 uA sets 4.4 mA in Q1 instead
       of 5.67 mA.
     - The mirror ratio and IREF are taken from simulation.
     - Met on the schematic. The replica carries 388.6 uA for 5.657 mA in Q1
       (1:14.56 against 1:16 by area) on the extracted core at typ and 27 C,
       0.2 % below the design value (``bias_dc`` ``iq1_ma``,
       ``doc/bias_gen.md``), held within 5 % of 5.67 mA at typ by the spec
       row of our own ``iq1_rest`` (B3 below).
   * - R9
     - major
     - PAE counts VDD33. At +9.5 dBm the PA draws about 26 mW from VPA, so
       25 % PAE leaves about 7.5 mW (2.3 mA) for the rail, and the planned
       IREF branches and base currents already take 0.8 mA.
     - The rail budget is 2 mA or less at typ. Q2's base current comes from
       VPA.
     - ``idd33_ma`` is 0.896 mA at typ and 0.981 mA at worst (bs), held to
       2 mA at every corner by the spec row of our own ``idd33_budget`` (B3
       below), and Q2's base current comes from VPA. ``doc/bias_gen.md`` puts it beside
       the PAE budget. ``pa_tran`` charges VDD33 the 2 mA budget at each
       corner's VDD33, and ``pae`` is met at every corner and carrier
       (26.45 % at worst, bs, 2.402 GHz).
   * - R10
     - minor
     - Where no drive reaches +9.5 dBm, a post script that falls back to the
       highest drive would let ``pae`` pass for the wrong reason.
     - No ``pae_pct`` is printed then, so the row fails.
     - Built. ``tests/test_pa_tran.py`` runs a Pout curve that peaks at
       9.4 dBm through the drive search and the figure table, and no
       ``pae_pct`` comes out. The fault ``q1_one_instance`` shows it on the
       core: its sweep reaches neither +9.45 nor +10 dBm.
   * - R11
     - minor
     - With self-heating on, an AC loop gain of the replica has an inverted
       sign below the thermal pole (gm 4.22 mS at 1 kHz against 5.2 mS from a
       DC sweep). This can hide instability or invent it.
     - Loop stability is judged from transient steps. Where an AC loop gain
       is shown, it is compared once with a hand calculation below the
       thermal pole.
     - Loop stability is judged from ``bias_step`` at every corner, and no AC
       loop gain is shown, so no hand comparison is needed. The rows stay
       pending (``pa:spec:vb1_step``, ``pa:spec:vb2_step``) until the layout
       exists.
   * - R12
     - major
     - CI would make about 260 ``pa_tran`` transients (9 runs and 8 samples
       per bench, plus the re-run of ``spec:pout`` for ``q1_one_instance``).
       At 11.7 s per 60-period extracted transient that is 25 minutes on two
       workers, and R6 makes each run longer.
     - The time per period of the first extracted transient is recorded, and
       the number of drive steps is sized so that ``make test`` ends within
       60 minutes on 2 cores.
     - Built. ``doc/pa_tran.md`` records the time of one ``pa_tran`` run on
       one core and the time of ``.ci/run`` on a clean clone held to 2
       cores, with every ``pa_tran`` run, sample and the ``q1_one_instance``
       re-run of ``spec:pout`` in it.

Second review
-------------

A second reading of the plan, filed as an issue, found four more cases.
Nothing in it was simulated. Cases 1 to 3 tighten the fixes of R6, R4 and R5,
and case 4 concerns the start-up of the bias generator.

None of the benches involved exists yet, so in this issue every case has the
same resolution. The rule goes into the description of the bench, and the case
goes into the reason of the pending row that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 16 12

   * - Case
     - Failing case
     - Rule
     - Pending row
     - Resolution
   * - 1
     - The ``pa_tran`` settling test accepts drifting steps. Two adjacent
       10-period windows at 2.44 GHz are only 4.1 ns apart. With a bias or
       thermal time constant of 100 ns, 0.5 % between windows leaves 12 % of
       the change still to come. The 0.5 % test on VB1 is 4 mV of 0.85 V,
       about 17 % of Q1's current at 4 %/mV, and VT is not watched at all.
     - Windows are compared at least three of the slowest bias or thermal
       time constants apart, measured in one long run per corner. VT is
       watched too, and VT and VB1 may change by at most 0.1 mV.
     - ``pa:spec:pout``, ``pa:spec:pae``
     - Built. The windows start 66 periods apart, three times 9 ns, and
       ``pa_settle`` measures the slowest time constant at every corner
       (7.46 ns at worst, bs, Q2's base current), held to 9 ns by the row of our
       own ``settle_tau``. VT, VB1 and VB2 must stay within 0.1 mV.
   * - 2
     - The overshoot percentage of ``vb2_step`` and ``vb1_step`` has no
       defined base. Against the settled change a well-damped loop reads
       thousands of per cent. Against VB2 itself a nearly undamped loop
       passes.
     - Overshoot is the first swing past the settled value divided by the
       largest initial deviation from that settled value, for both rows. The
       script is tested on a well-damped and on a ringing waveform.
     - ``pa:spec:vb1_step``, ``pa:spec:vb2_step``
     - Built. ``benches/bias_post.py step`` measures it with
       ``akelay/analysis/response.py``, tested on second-order responses at
       zeta 0.3 and 0.7, a damped regulated node and a ringing one, and
       against an ngspice RLC. A response that moves less than 0.1 mV is left
       out of the worst figures.
   * - 3
     - The ``vb1_step`` load step on VT is applied outside the replica loop.
       A second follower, or an isolating resistor with C1, hides the
       ringing of the loop.
     - ``bias_step`` also applies a current step at VB1 and a small one at
       the replica's collector, measures VB1 as well as VT, and reports the
       worst as ``vb1_overshoot_pct``.
     - ``pa:spec:vb1_step``
     - Built. The worst figure comes from VT after the step at VB1.
   * - 4
     - ``bias_start`` only ramps VDD33 in 10 us. That ramp can start the
       bandgap through its gate capacitance even with a dead start-up branch,
       while a 10 ms board ramp couples only nA.
     - A 10 ms ramp and a dip of VDD33 to near zero with recovery are added
       at every corner. The settled current furthest from 100 % is reported
       as ``iq_settled_pct``.
     - ``pa:spec:bias_start``
     - Built. Every case settles within 0.01 % at every corner and at both
       crossings (``doc/bias_gen.md``).

Review of the first layout
--------------------------

The first signed-off ``pa_core`` was read, its generators were run with bad
and edge inputs, and a random draw of 16 layout faults went through signoff's
drc and lvs. The ten findings below are numbered as in that review. Figures
name their run, and the runs are those of 2026-12-23 on the layout of this
change.

.. list-table::
   :header-rows: 1
   :widths: 4 32 34 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - L1
     - Each npn13G2v of Q1 and Q2 carries its collector current up the
       PCell's Metal1 fingers to the bar at their top end, about 2.6 mA per
       device at 1 mA/um, while the PA draws about 11 mA per device at full
       drive. The generator never looked below the Metal2 emitter plate, and
       an Nx 1 array asked for 5 mA was drawn with seven emitter Via1
       (2.8 mA) and emitter contacts for 2.4 mA.
     - Every finger gets a Via1 exit at its bottom end under a Metal2 bar
       that leaves the plate on both sides, and the outer fingers are widened
       outward by 2.5 um with a Metal2 column over each. Every finger is
       widened on Metal1 to 0.22 um (M1.e) from the base fingers beside it,
       which takes the inner pairs from 0.64 um to 0.85 um. ``hbt_array`` reads
       every level of every terminal from the drawn shapes (contacts, finger
       widths across cut lines, vias per level, strap widths), splitting each
       finger's current between its two ends by the resistance of the
       drawing. It refuses a cell where a level that akelay draws fails, and
       the command line also refuses one where the PCell's own metal fails.
       Its default current is what the devices' own metal carries.
     - ``make current`` (``python -m akelay check current``) in CI: the
       collector path carries 4.15 mA per device against 10.66 mA at full
       drive, listed as ``pa_core:em:collector_path``. With an equal split
       between the finger ends, the two Via1 under each inner finger would
       still bound it to 6.4 mA, so the row stays unmet with this PCell. Tests in
       ``tests/test_current.py`` and ``tests/test_hbt_current.py`` hold every
       level at its limit and just past it for the emitter and the collector,
       check the finger split against a hand calculation, and show that a
       deleted via or a halved strap lowers the capacity read.
   * - L2
     - ``cell hbt_array --nx 4 --count 1 --le 5 --current 14
       --emitter-metal Metal2 --collector-metal Metal3`` exited 0, and all
       Metal2 of the cell merged. On the layout of the previous commit
       signoff's drc passed and its lvs found C shorted to B and to E.
     - A Metal2 emitter strap is refused with a clear error, because Metal2
       around the plate now carries the collector and the base. ``_space``
       keeps its larger rule and is tested with unequal rules in both orders.
     - ``tests/test_check_cli.py`` runs the command (exit 2, nothing written).
   * - L3
     - An output stem that names a sub-cell wrote a cell that contained
       itself, and two arrays that differed only in le got one name and were
       merged in silence.
     - Stems that name a cell below the top are refused, default names hold
       every parameter that shapes the layout, and two different cells or
       subcircuits of one name are refused.
     - ``tests/test_cli.py`` and ``tests/test_primitives.py``, with no file
       left after a refusal.
   * - L4
     - A pin entry without ``metal``, an empty or spaced ``--net`` and an
       ``--out`` under a file ended in a traceback or a netlist whose ports
       disagreed with its pins.
     - Pin files, port and net names are checked on reading, and a failed
       write gives a one-line error with exit 2.
     - ``tests/test_cli.py``.
   * - L5
     - ``emitter_strap_open`` removed the whole via stack of Q1's first
       device. A cut in the TopMetal1 emitter strap itself is bridged by the
       GND bar that lies over it, by design, so only a lost via stack is an
       LVS fault.
     - The fault now deletes the Via2 to TopVia1 over that device's emitter
       plate in the layout only, and its patch says so. A thinned ground bar
       is a current-density fault, not an LVS one.
     - The signoff fault entry (lvs). ``tests/faults/gnd_bar_halved.patch``
       halves the GND bar on a copy, and ``tests/test_check_cli.py`` shows
       that ``check current`` then fails on ``pa_core:em:gnd_strap``.
   * - L6
     - The 50 mA strap current named no run.
     - ``tools/pa_currents.py`` (removed after commit 55a977b) ran the
       schematic at typ, ws and bs at full
       drive with ideal bias set for 5.67 mA at rest. The greatest DC current
       per strap over the corners and the time steps tried (Q1 emitter
       44.46 mA, MID 42.63 mA, Q2 collector 38.90 mA, B1 3.71 mA, VB2
       14.96 mA) is the sizing current, with a margin of 1.25. The figures do
       not settle as the time step shrinks, because the HBT model steps in
       saturation.
     - ``doc/pa_currents.md``, and ``make current``, which holds every level
       to the sizing currents. Q2's base fingers carry 1.36 mA per device
       against 3.74 mA, filed under ``unbuilt:check:strap_current`` until
       ``pa_tran`` gives that current.
   * - L7
     - ``_space`` and ``via_array`` take a maximum but were tested only with
       equal values, and the MIM test at a 30 um unit could not see a
       perimeter term off by a factor of 2.
     - Tests with unequal rules in both orders (TopVia1 enclosures of 0.10
       and 0.42 um) and the 5 um unit against ngspice at 0.2 %, which a
       doubled perimeter term fails.
     - ``tests/test_route.py``, ``tests/test_hbt_current.py``,
       ``tests/test_mim_capacitance.py``.
   * - L8
     - Figures in the layout and R12 notes named no command, deck or date,
       and the R12 note contradicted itself on what ran beside it.
     - Each figure names its run, the AC check of the network and the
       ``fourier`` line are committed decks, and the sentence says what ran.
     - ``doc/pa_core_layout.md``, ``doc/r12_transient.md``,
       ``benches/network_ac.sp``.
   * - L9
     - ``make test`` printed "none" without a pending list, the R12 element
       count skipped letters it did not know, and the PCell cache ignored the
       kit's version and could keep a half-written file.
     - Each now fails. The cache key holds a hash of the kit's PCell
       library, and KLayout writes to a temporary name that is renamed when
       it is complete.
     - ``tests/test_pcell.py``, ``tests/test_r12_timing.py`` (removed with
       its tool after commit 55a977b), the ``test`` target.
   * - L10
     - Magic extracts no resistance in the wires to an npn13G2, so strap
       resistance never reaches the benches.
     - The resistance of every device terminal is computed from the drawing
       (``make terminals``) and added to the extraction by
       ``python -m akelay netlist series`` (``tools/npn_series.py`` until
       commit 55a977b). On the R12 bench it lowers the rest current
       by 3.8 % and the VPA current by 3.6 %. The spec benches run on that
       netlist (``make extracted``).
     - Pending row ``pa_core:extraction:npn_wires`` (tool), the section on
       terminal resistance in ``doc/r12_transient.md``, and a hand
       calculation of one emitter stack in ``tests/test_hbt_current.py``.
   * - L11
     - On the extraction, Magic puts 48 fF between RFOUT and MID, across
       Q2. With Q2's base at AC ground the output conductance turns negative
       above about 4 GHz, and mu falls to 0.862 near 16.6 GHz, where the
       schematic stays above 1. A tenth of that coupling still gives 0.985.
     - A series RC from RFOUT to GND (RS 100 ohm, CS 97 fF) that costs about
       2 % of the power at f0, with RD for the low end. Q2's base impedance
       is kept low, so C2 has no series resistor.
     - ``pa_sp`` ``mu_min`` at typ, ws and bs (``doc/pa_sp.md``).

Review of the second landing
----------------------------

The landing of the input side, the network, ``pa_sp`` and the first repair was
read, its figures were rerun, a random draw of 16 layout faults went through
signoff's drc and lvs and the current check (5 caught, 11 harmless survivors),
and the core was run at several time steps. The findings are numbered as in
that review. P1 comes from the review of the plan for the bias layout, the
integration and the reuse tests, and is built here because it sets the rule
for T1. The other findings of that review belong to the bias generator, its
layout and the reuse tests, and get their rows when those land.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - blocker
     - ngspice's transient of the npn13G2v does not hold the model's own DC
       solution in saturation. One device at VBE 0.85 V and VCE 0.2 V reads
       8.353, 8.313, 8.233 and 8.079 mA at 4, 2, 1 and 0.5 ps against
       8.395 mA at DC (``rth`` 0), and the core at typ and rated drive moves
       0.28 dB in Pout and 12 % in VPA current from T/200 to T/3200. A finer
       step is the less accurate one.
     - The study is committed as decks, a script and a note. Every
       large-signal figure is taken at T/200 and T/400 and held by the rule of
       P1. Q2 saturates hard at every corner and drive (least vCE 60 to
       150 mV), Q1 stays at the edge (0.33 to 0.49 V).
     - ``doc/hbt_time_step.md`` (runs of 2026-12-23 on the extraction
       711b9a078a18), ``benches/npn_step_constant.sp``,
       ``benches/pa_time_step.sp``, ``tools/hbt_time_step.py`` and
       ``tests/test_hbt_time_step.py``. ``pa_tran`` applies the rule to
       every figure and prints both steps, f* and the correction.
   * - P1
     - blocker
     - The worse of two time steps is no bound. Pout at ws and 0 dBm reads
       11.13, 11.03 and 10.71 dBm at T/200, T/800 and T/3200, so a rule that
       takes the worse of two steps prints 0.10 dB where the next step is
       0.32 dB lower.
     - f* = 2 f(T/200) - f(T/400) in linear units, held with the correction
       abs(f(T/200) - f(T/400)) in the worse direction. With the diagnostic
       card (``gamm`` and ``qco`` at zero) the core converges, and T/200 is
       within 0.004 dB of T/800 in Pout. The held figure is on the safe side
       of the large-step limit from T/400 and T/800 for every figure at every
       corner and drive, except H2 and H3 at bs and full drive (0.07 and
       0.28 dB, at -63 and -72 dBc).
     - ``akelay/analysis/timestep.py`` with ``tests/test_timestep.py``
       (unequal values in both orders, both senses of a limit, figures just
       past a limit, garbled input), and the rule tables of
       ``doc/hbt_time_step.md``. The diagnostic card does not saturate Q2,
       so no run shows directly that T/200 resolves the waveform with the
       kit's card. That premise is stated in the note.
   * - P2
     - major
     - With the finer step at four times the cost and three slow time
       constants of settling (thermal 6.8 ns, a follower behind C1 about
       25 ns), ``pa_tran`` alone would take 26 to 106 minutes on 2 cores at
       T/200 to T/800.
     - Base step T/200 and second step T/400. The slowest settling time
       constant is measured once per corner and held to a budget, and the
       bias design keeps it short.
     - ``pa_settle`` and the row of our own ``settle_tau`` (9 ns; 7.46 ns at
       worst, bs). The levels run with the KLU solver, which gave the same figures
       as the default one to 1e-6 in half to a third of the time. The time
       of ``.ci/run`` on 2 cores is in ``doc/pa_tran.md``. The follower
       behind C1 belongs to the bias generator, which is not in the core
       yet (``unbuilt:block:pa_core``).
   * - T2
     - major
     - A pin file whose terminal current is -100, 0 or true passes the
       current check, and text or null crash it.
     - Every current, required current, RMS figure, share, weight and box
       coordinate must be a finite positive number, and an axis must be x or
       y. Anything else is refused with one line and exit 2.
     - ``tests/test_check_cli.py`` (``test_review_currents_are_refused`` on
       the review's rppd cell, and ``test_garbled_number_is_refused`` over
       the edits of ``tests/cases/current/garbled_strap.txt``) and
       ``tests/test_current.py``.
   * - T3
     - major
     - A 0.4 um long, 0.2 um wide neck in a 2 um Metal1 strap falls between
       the 0.5 um cuts and passes at 1.5 mA.
     - A run's shapes are merged and clipped to its box, and the width is
       taken at every vertex coordinate, so the narrowest width and the
       resistance are exact, with 45-degree edges too. The pa_core terminal
       resistances are unchanged, because its runs have constant widths.
     - ``tests/test_current.py`` on the layouts of
       ``tests/cases/current/necks.json`` (the review's neck, 0.1 um necks
       between the old cuts and at both ends, a 150 um run, necks in both
       orders, 45-degree cases), each at its limit and just past it.
   * - T4
     - minor
     - A pending row CELL:em:ITEM that names no item (``r:em:plus_straps``)
       passes silently.
     - Rows are matched as signoff matches them. A row of the cell that names
       no item fails, as does a row under which every item holds.
     - ``tests/test_check_cli.py`` (pending rows), with the lists in
       ``tests/cases/current/pending/``.
   * - T5
     - major
     - The kit's PCell library writes and removes temporary files of fixed
       name (12 of them, not only ``bondpad_code_pre.py``), so two KLayout
       runs that share a temporary folder stop each other, and KLayout still
       exits 0.
     - Every KLayout run gets its own run folder under the PCell cache with a
       private TMPDIR, made before KLayout starts. The PCell script stops when
       Python's temporary folder is not that folder. A folder that cannot be
       made stops the run with one line.
     - ``tests/test_pcell.py`` (two generations at once with their own build
       folders, a cache that cannot be made, a missing TMPDIR under real
       KLayout). The concurrent test would seldom have failed on the old code
       either, because the clash hit about one start in 20.
   * - T6
     - minor
     - README showed ``--input-ohm R X``, which exits 2, and doc/pa_sp.md gave
       RT's DC current as positive with a formula that is positive from B1
       into VT, while the text said it flows from VT into B1.
     - README shows ``--input-ohm R,X``. The deck was rerun at typ, ws and
       bs. It gives -1.293, -2.666 and -0.342 mA, so the sentence was right
       and the table now carries the sign.
     - ``tests/test_network.py`` (the README's form against the parser, and
       the committed network against the command in its first line), and the
       rerun named in doc/pa_sp.md.
   * - T7
     - minor
     - ``make extracted`` ran a script in tools/ that imported another tool
       in a circle, and two tools refused the present core.
     - The reader and the series copy are in ``akelay/netlist.py``, run by
       ``python -m akelay netlist series``. ``tools/pa_currents.py`` and
       ``tools/r12_timing.py`` were deleted, not ported, with their decks.
       The series netlist is the same as before apart from its first line.
     - ``tests/test_netlist.py`` with the inputs of ``tests/cases/netlist/``.
   * - T8
     - major
     - RMS currents on the input side exceed the DC limits, and the process
       specification gives DC limits only.
     - ``make current`` holds the mean current of every level and prints its
       RMS at full drive beside it, labelled as not held. The printed RMS
       exceeds the DC limit on the B1 strap and drop, the VT and VB2 straps,
       both base straps and the base fingers.
     - ``tests/test_current.py`` and ``tests/test_check_cli.py`` (RMS
       columns, a missing figure printed as such, a ring that keeps the
       table), and the reason of ``unbuilt:check:strap_current``.

Bias generator on the schematic
-------------------------------

P4 comes from the review of the plan for the bias layout, the integration and
the reuse tests. G1 to G4 were found while the bias generator was designed and
run here (numbered B1 to B4 until the review of the third landing took those
ids), and figures name the signoff run of 2026-12-23 in ``doc/bias_gen.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P4
     - blocker
     - Q2's base current at full drive is 9 to 15 mA, while the VB2 buffer
       was benched from 2 mA sunk to 2 mA sourced. A 100 um follower passes
       that and needs 3.33 V of gate at ws and full drive, above what an OTA
       on 3.0 V gives.
     - The nmos follower is 1280 um (l 0.45 um) with its drain on VPA, and
       ``bias_load`` sweeps from 2 mA sunk to 15 mA sourced. The gate
       headroom at 15 mA is 0.414 V at ws, and VB2 moves 0.23 mV over the
       whole range. The locked row is unchanged.
     - ``bias_load`` at every corner, through the spec rows of our own
       ``vb2_sink_full`` (``vb2_shift_full_mv``, 50 mV at most) and
       ``vb2_headroom`` (``vb2_headroom_v``, 0.3 V at least) in
       ``signoff/pa.toml`` (see B2 and B3 below). At the slow-cold crossing the
       headroom is 0.276 V, listed under ``unbuilt:corners:crossings``.
   * - G1
     - major
     - With self-heating on, the kit's HBT model reports a NaN in its
       temperature limiting function, and the operating point (gmin and
       source stepping) or the start-up transient then fails in an HBT of
       the reference or the replica. Which corner fails moves with small
       changes of the netlist or of a deck's control lines.
     - Self-heating stays on. The final netlist finds its operating point at
       every corner and sample, and ``bias_start`` runs with Gear at reltol
       3e-5, which ran at the three corners and both crossings.
     - The signoff run (every bias bench at every corner, 30 samples of
       ``bias_dc``); a failed run voids its rows. Not covered: a change of
       the netlist can bring the failure back.
   * - G2
     - major
     - The kit gives every npn13G2v instance an area factor of sigma 10 %
       (``qarea``). The replica is one instance and Q1 four, so Q1's current
       has a sigma near 11 % whatever the circuit does, and
       ``iq_mismatch`` reads 12.7 % against 3 %.
     - None within the specification's four instances of Q1; the row is a
       stretch row and is reported as out of reach.
     - The stretch row ``iq_mismatch`` (30 samples at typ).
   * - G3
     - minor
     - A response that barely moves (VB1 after the step at VT, 0.02 mV) gives
       an overshoot of numerical noise, 34 %, which would set
       ``vb1_overshoot_pct``.
     - The post script leaves responses that move less than 0.1 mV (0.4 % of
       Q1's current) out of the worst figures and names them on stderr.
     - ``tests/test_bias_post.py`` (a ringing response at 0.099 and 0.101
       mV, and a case where no loop response moves).
   * - G4
     - minor
     - The VT buffer's Miller capacitor of 2.7 pF left VT ringing by 9 to
       14 % after its own step, and the VB1 step went through it to VT at up
       to 28 %.
     - 5.4 pF. VT's own step now overshoots by 0.5 to 3.1 %, at the cost of
       30.5 ns of settling time constant at ws against the 20 ns aim.
     - ``bias_step`` at every corner.

Bias generator layout
---------------------

P3 comes from the review of the plan for the bias layout, the integration and
the reuse tests. K1 to K9 were found while the bias generator was laid out and
run on its extraction (``doc/bias_gen_layout.md``), with the runs of
2026-12-24 that the text names.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P3
     - major
     - A ring check that reads its rings from the pin file passes the planted
       fault that removes the ring, because the patched generator no longer
       names it.
     - ``python -m akelay check rings`` reads the GDS alone. It finds every
       MOS, HBT and resistor from its layers and requires a closed, tied and
       connected ptap ring around each, and an ntap ring on the NWell of each
       pmos.
     - ``tests/test_rings.py`` (gaps of one grid step at a corner and in a
       side, contacts that stop, a cut link to the label, a device just
       inside and just outside, two rings in both orders, no ring, missing
       and garbled files) and the fault ``bias_ring_dropped`` of
       ``signoff/pa.toml``, which drops the ring around the replicas from the
       generator and must make the command print ``no ptap ring``; the same
       patch runs in ``test_dropped_mirror_ring_is_caught``.
   * - K1
     - major
     - The VT buffer's OTA read VT on the same wire that carries the 200 uA
       of the nmos bias line's sink, and the replica's emitter returned to a
       GND pin on a track far away. On the RC extraction VT sat 4.4 mV above
       VB1 and Q1 rested at 6.259 mA against 5.657 mA on the schematic, past
       ``iq1_rest``.
     - Each OTA reads the middle of its follower's source strap on a wire of
       its own (VT and VB2), which the rest of the net keeps its spacing
       from, the port is pinned on that spot, and GND is pinned on the
       replica's emitter strap. While the rest of VB2 could still touch the
       sense wire, VB2 moved 14 to 16 mV from 2 mA sunk to 2 mA sourced on
       the RC extraction; now 2.75 mV at typ, and VT sits 0.12 mV below
       VB1.
     - ``iq1_rest`` in the signoff run, where the extraction has capacitance
       only (K3), so CI does not see wiring resistance; the RC figures of
       ``doc/bias_gen_layout.md`` are hand runs.
   * - K2
     - major
     - ``bias_load``'s sweep starts at 2 mA sunk, and on the extraction that
       first point finds no operating point (``Transient op failed``), so
       ``vb2_sink``, ``vb2_sink_full`` and ``vb2_headroom`` had no figure.
     - The deck sweeps from no load to 2 mA sunk and from no load to 15 mA
       sourced, and the post script joins the two tables.
     - ``tests/test_bias_post.py`` (the tables split at zero, each turned
       round, each missing or garbled) and ``bias_load`` in the signoff run.
   * - K3
     - major
     - Magic's RC extraction of ``bias_gen`` joins pieces of GND by
       resistors of 7 kohm to 1.1 Mohm and hangs the rppd segments'
       substrate terminals on them. ``bias_start`` on that netlist stops at
       typ with a timestep too small on such a node.
     - signoff extracts ``bias_gen`` with capacitance only
       (``bias_parasitics`` in ``signoff/pa.toml``), and the row
       ``bias_gen:extraction:rc`` starting with 'tool:' says why.
     - The pending row; ``bias_dc`` and ``bias_load`` by hand on the RC
       netlist at three corners.
   * - K4
     - minor
     - With the KLU solver the operating point of ``bias_dc`` on the RC
       extraction took 12.6 s instead of 293 s, but on the extraction that
       signoff simulates it made the temperature sweep of 4 of the 30
       mismatch samples fail (samples 16, 17, 23 and 29, run of 05:40 UTC),
       and it took 1194 time points for the first 50 ns of ``bias_step``
       where the default solver took 108.
     - The bias decks keep ngspice's default solver. The four samples then
       ran through (their decks by hand, without KLU).
     - The signoff run, whose ``iq_mismatch`` needs all 30 samples.
   * - K5
     - minor
     - C5 holds three 30 um units on a 2 by 2 grid, and ``mim_array`` drew
       TopMetal1 and Metal5 over the empty place, wider than 30 um without a
       slit (Slt.c.M5, Slt.c.TM1).
     - The plates leave the empty places of a short last row open, and the
       top plate's pin lies on the full rows.
     - ``tests/test_primitives.py`` (three grids with a short last row) and
       signoff's drc.
   * - K6
     - minor
     - An ``rppd_array`` strap for 0.1 mA was 0.16 um of Metal1, too narrow
       for a Via1 to land on.
     - A strap is never narrower than one Via1 row (0.29 um).
     - ``tests/test_rppd_array.py``.
   * - K7
     - minor
     - ``bias_start`` took 9 min 22 s at typ on the extraction with a 1 us
       largest step.
     - A 5 us largest step gives the same figures at typ in 3 min 55 s; every
       supply edge is a breakpoint.
     - ``bias_start`` at the three corners in the signoff run.
   * - K8
     - minor
     - ``guard_ring`` with ``--kind ntap`` around a pmos cell draws NWell
       under the ring only, so the pmos keeps a well of its own that the ring
       does not tie, and ``check rings`` fails the pair.
     - None in the primitive yet. ``bias_gen`` draws NWell under all that
       each of its ntap rings holds.
     - ``test_guard_ring_ntap_around_a_pmos_mirror_ties_its_well`` in
       ``tests/test_rings.py``, a listed miss (strict xfail).
   * - K9
     - minor
     - On the RC extraction Q1 rests 3.8 % low at typ (5.440 mA), because
       the replica's current is 3.8 % low against IREF's 0.9 %. The pmos on
       PG sit in four rows with their own source straps and columns to
       VDD33, so a few millivolts of VDD33 drop between the unit pmos and
       the replica's mirror would set the ratio (the drop itself was not
       measured).
     - None drawn yet. ``iq1_rest`` still holds on that netlist.
     - The RC hand runs of ``doc/bias_gen_layout.md``; signoff's extraction
       has capacitance only (K3).

Conduction-angle study
----------------------

C1 was found here while the equations of Power Amplifiers, Section 16.2 were
written as code and run against an ideal transconductor
(``doc/conduction_angle.md``, run of 2026-12-23 on commit e5bd48c).

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - minor
     - Figure 16.2b labels 20 log10(2 I1/Imax) as the output power against
       class A at the same peak current (+0.61 dB at 240 degrees). At full
       swing each class has its own load VCC/I1, so the power ratio is half
       as many dB, +0.305 dB. A design that took the chapter's curve as
       power would overstate class AB by 0.3 dB.
     - ``current_against_class_a_db`` keeps the chapter's curve under the name
       of what it is, and ``power_against_class_a_db`` gives the full-swing
       power ratio.
     - ``tests/test_conduction.py`` (the chapter's +0.61 and -2.14 dB, and
       the full-swing ratio at half the dB); ``conduction_post.py --angle 240
       360``, where the 240 degree run delivers +0.3046 dB against the 360
       degree run at equal Imax.

Review of the third landing
---------------------------

The time-step study, the bias generator on the schematic and the
conduction-angle study were read, their tables recomputed and a trial signoff
run made with a spec row of our own. The findings are numbered as in that
review. The repair ran the cases below on 2026-12-23 in the checkout, on the
layout and extraction of ``make`` at commit 55b7efa with the change applied.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 29

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - major
     - With the shares of Q1's eight ``base_path`` items doubled in
       ``build/pa_core.pins.json`` (Q1's base fingers at 2.317 mA against
       1.360 mA), ``python -m akelay check current`` exited 0 with the line of
       the clean run. Q2's base items are filed under
       ``unbuilt:check:strap_current``, and the check looked that filing up
       by group, which Q1's base items share.
     - A filed item now opens its group only when every failing level of the
       group is filed under a row on the list. A group that fails names its
       worst unfiled level. The same case now exits 1 with
       ``pa_core:em:base_path`` failed on Q1 device 4's base fingers.
     - ``tests/test_check_cli.py``: the doubled shares on a freshly built
       ``pa_core``, the clean core still OPEN through the filing, and a
       hand-drawn cell whose two straps share a group, with the filed and
       the unfiled strap each just past its 2 mA in both orders and an empty
       pending list.
   * - B2
     - major
     - The goal on ``bias_load.vb2_shift_full_mv`` found no figure, because
       a bench's figure enters a run only through a spec row, and a 'tool:'
       row blamed signoff for it. A spec row of our own on the same figure is
       held (0.231 mV at ws on the schematic).
     - The spec row ``vb2_sink_full`` (50 mV at most, every corner) in
       ``signoff/pa.toml`` replaces the goal. The 'tool:' row and the post
       script's ``--full-max-mv`` are gone.
     - The signoff run, item ``vb2_sink_full/schematic``. The row itself
       waits for the layout of ``bias_gen``, and its pending row starts with
       'tool:' because signoff's lock check refuses any other pending row
       for a spec row that is not on the locked list.
   * - B3
     - major
     - Every bias row is relative, so an RREF drawn 10 % long passes all of
       them. ``signoff sim signoff/pa.toml bias_dc --corner typ`` on a copy
       of the project with RREF's segments at 22.43 um instead of 20.39 um
       gave Q1's rest current 5.176 mA against 5.657 mA (-8.5 %) and VB2
       1.3376 V against 1.4002 V.
     - Spec rows of our own in ``signoff/pa.toml``: ``iq1_rest`` (5.3865 to
       5.9535 mA, 5.67 mA within 5 %, at typ only), ``idd33_budget`` (2 mA at
       most) and ``vb2_headroom`` (0.3 V at least), both at every corner.
     - The signoff run, items ``iq1_rest/schematic`` (5.657 mA),
       ``idd33_budget/schematic`` (0.981 mA at bs) and
       ``vb2_headroom/schematic`` (0.414 V at ws), all met. The copy with the
       long RREF misses ``iq1_rest`` (5.176 mA). Its pending rows are as in
       B2.
   * - B4
     - minor
     - The refusal test of ``python -m akelay schematic`` looked for
       ``x.spice`` in its own folder while the command was given the
       repository root, and it accepted any stderr of one line or more, a
       traceback or argparse's two-line usage message included.
     - The test writes into its own folder and holds stderr to exactly one
       line that starts with ``akelay:`` and names the bad word. Usage errors
       of the command line are now one such line, like every other refusal.
     - ``tests/test_bias_gen.py`` (an unknown block, a missing ``--out`` and
       the kit ``nokit``).
   * - B5
     - major
     - The time-step study held least vCE to a minimum, while the rows
       ``vce_q1`` and ``vcb_q2`` hold Q1's peak vCE and Q2's peak vCB to a
       maximum, which the study never measured.
     - Both peaks are figures of ``tools/hbt_time_step.py``, held as maxima
       under the rule. At full drive the held peaks are 1.040, 1.090 and
       1.030 V for Q1 and 3.347, 3.738 and 3.273 V for Q2 at typ, ws and bs
       (ideal bias, 2.44 GHz, run of 22:37 UTC). Q1's peak at ws and full
       drive rises with a finer step, so its held figure lies 0.015 V below
       the limit that T/400 and T/800 give, 0.39 V inside its row.
     - ``tests/test_hbt_time_step.py`` (the peaks on hand-made tables with
       the greater peak on each device in turn, a missing node, and the rule
       with either step higher) and the rule tables of
       ``doc/hbt_time_step.md``. The rows themselves wait for ``pa_tran``.
