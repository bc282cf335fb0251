Pohreu: the design review's findings and what closes them
==========================================================

One row for each finding of the four design review rounds (``../shared/design-review.md`` holds
the findings in full): R1 to R9 on the plan before any circuit existed, R10 to R14 on its
corners, wire loads, layout and model, R15 to R24 on the signed-off design (the kit's RF
transistors, the drawn current paths, the pads, the 5 GHz variant, the model and the datasheet),
R25 to R31 on the LNA through its pads (CI's Python, parallel GDS builds, and the plan for
pin-triggered clamps, their leakage and the output match). Each row gives the failing case, its severity, the fix (or
the reason for none), the test or run that covers it with its figure, and its status.

Runs named here, all on the commit that last changed this table (2026-12-24):

- *sign-off run*: ``signoff run signoff/pohreu.toml`` (as ``.ci/run`` calls it): every row on
  the extracted core (``build/gds/pohreu_core.gds``, capacitance only) inside the lumped
  inductors, five corners, 20 mismatch seeds at tt, the planted faults;
- *core run*: ``signoff run signoff/pohreu_core.toml``: DRC, LVS, extraction, ``s21_core`` and
  the planted layout fault;
- *variant's sign-off run* and *variant's core run*: the same for the 5 GHz variant,
  ``signoff run signoff/pohreu5.toml`` and ``signoff run signoff/pohreu5_core.toml``;
- *compression*: ``make compression`` (the compression bench at the five corners, extracted);
- *schematic run*: ``signoff sim signoff/pohreu.toml sparam noise supply --schematic
  --samples 0`` (five corners);
- ``make mismatch-ff-hot`` and ``make crossings`` (extracted; tables in ``doc/design-notes.md``);
- *gate runs*: ``make ygate`` (Y11 of M1's and M2's fingers as the judged netlist writes them,
  and its parts) and ``make bracket`` (M1 and M2 each as one RF instance), tables in
  ``doc/design-notes.md``;
- *tests*: ``make test`` (pytest), which runs the rule script on its drawn cases and on the built
  core with its paths file; *antenna*: ``make antenna`` (the kit's antenna deck on the core).

Severity: *high*, a locked row fails; *medium*, a row's margin or a budget is lost; *low*, a
check could pass falsely or a run grows slow.

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 24 30 14

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its figure
     - status
   * - R1
     - no tank capacitor: L1 near 25 nH, S21 20 to 24 dB, IP1dB near -46 dBm
     - high
     - CT across L1 (0.11 pF with L1 9.2 nH), RT 1.6 kohm (``doc/design-notes.md``)
     - sign-off run, sparam at tt: S21 11.14 dB, S21 peak 2.411 GHz (within 2.40 to 2.50 GHz)
     - closed
   * - R2
     - compression at the cold corners: 0.6 to 0.7 mA at ss_cold, IP1dB near -40 dBm
     - high
     - IP1dB budgeted from each corner's own current, with no current floor (review R20): the
       stack 0.725 mA at ss_cold, 0.94 mA and 1.29 mW at tt
     - compression, IP1dB of the transistors on the extracted core: -30.82 dBm (tt), -29.67 (ss_hot), -31.86 (ss_cold), -31.06 (ff_cold), -29.87 dBm (ff_hot), -37 dBm or better
       aimed; sign-off run, bias_start 0.725 mA at ss_cold
     - closed; the locked ip1db row, from the model, is met at every corner: -29.74 to -31.87
       dBm (sign-off run)
   * - R3
     - gain spread from the bias resistor's corner: 2.8 to 3.3 dB
     - medium
     - RT and RM rppd like the bias resistor; CM 71 % of Cgs1 + CM; loaded Q about 3
     - sign-off run, s21_spread_db over the five corners, extracted: 1.05 dB (10.13 dB at ff_hot
       to 11.19 dB at ff_cold; locked goal 4 dB)
     - closed
   * - R4
     - noise budget undercounted: NF near 4.6 to 5.0 dB at ss_hot
     - medium
     - inductor losses budgeted at 1.1 dB; M1 sized for the NF optimum of CM
     - sign-off run, noise: NF 2.68 dB (tt), 3.44 dB (ss_hot and ff_hot, the worst); shares of F - 1
       from the schematic run's noise_contrib.txt at tt, M1's 24 fingers summed: Lg's loss
       30.2 %, M1 28.6 %, RM 9.4 %, L1's loss 8.5 %, RT 7.5 % (ss_hot: M1 31.2, Lg 28.2, RM 9.5,
       L1 8.8, RT 7.0 %)
     - closed
   * - R5
     - match equation left out the inductor loss: Re Zin near 65 ohm
     - medium
     - match to gm1 Ls / Ct + w (Lg + Ls) / 10 = 50 ohm, in the design script too
     - ``tests/test_design.py::test_review_r5_lossy_match_at_chosen_sizes`` and
       ``::test_review_r5_full_rezin_at_the_netlist_sizes`` (the equations at the circuit's
       sizes: 50 +- 5 ohm); sign-off run: S11 -22.9 dB at 2.45 GHz at tt
     - closed
   * - R6
     - the noise bench counts the load: a 3 dB pad reads about 6 dB
     - high
     - load noiseless in the noise deck; source at 290 K
     - ``tests/test_noise_pad.py``: a matched 3 dB pad through ``benches/noise.sp`` and
       ``pohreu/post_noise.py`` reads 3.000 dB (limit 3.0 +- 0.05)
     - closed
   * - R7
     - mismatch dominated by the VB1 replica: worst of 20 seeds near 8.1 dB
     - high
     - replica devices 1.56 um2 each, N = 8, at M1's drain voltage, separate instances, drawn at
       the end of M1's row
     - sign-off run, s21_mismatch (20 seeds at tt, extracted): 10.71 dB at worst (sample 5),
       10.71 to 11.63 dB, sigma 0.24 dB
     - closed
   * - R8
     - start-up only with EN rising with VDD
     - high
     - a start-up that acts in DC, gated by EN; supply bench case B (EN 100 us after VDD)
     - sign-off run, supply at the five corners, both cases: bias_start 0.725 mA (ss_cold) to
       1.010 mA (ss_hot); the planted fault ``tests/faults/no_startup.patch`` fails bias_start
     - closed
   * - R9
     - model compression can pass falsely (a cubic fitted as zero or expanding)
     - high
     - a3 from the transistors' own 1 dB point at the corner (their short sweep in the model
       bench); the model's sweep to past 1 dB; no crossing, no figure; figures computed in Python
       from the raw file
     - sign-off run, model bench: the model's IP1dB within 1 dB of the compression bench's at
       every corner (model -30.93, -29.74, -31.87, -31.21, -29.91 dBm against the compression
       bench's -30.82, -29.67, -31.86, -31.06, -29.87 dBm at tt, ss_hot, ss_cold, ff_cold, ff_hot); ``tests/test_model.py``: with a3 = 0 the bench's code prints no
       ip1db figure and says why; the known answers (small-signal gain and IP1dB by transient
       within 0.1 dB of the closed form; twice a3 and swapped ports fail)
     - closed
   * - R10
     - gain centred too low for the crossings: 7.85 dB at ff, 1.08 V, 125 C, res wcs, cap bcs
     - high
     - fifth locked corner ff_hot; the feed 62 -> 72 % PTAT, the tank with more Req, the
       inductors re-centred on the extracted core
     - sign-off run: S21 10.13 (ff_hot) to 11.19 dB, extracted; schematic run 9.06 to 9.93 dB (9
       to 13 dB aimed; not the judged netlist, review R15); ``make mismatch-ff-hot``: 9.79 dB at worst of 20; ``make crossings``: every
       row met at 20 crossings, S21 9.97 dB at least
     - closed
   * - R11
     - CB and CDEC over the kit's largest MIM (MIM.g, 5625 um2): two DRC errors
     - high
     - CB and CDEC each two MIMs of 57 x 57 um, the same two instances in the schematic; COUT
       75 x 75 um
     - core run, DRC of pohreu_core (the kit's main and maximal decks): zero errors
     - closed
   * - R12
     - the start-up fault is not caught on the extracted core (it patched the schematic only)
     - high
     - the patch removes the kick devices from the circuit and the layout script, with
       ``build = "make gds"``
     - sign-off run, faults: no_startup caught by bias_start with the layout key in place; core
       run, faults: ``tests/faults/m1_source_via.patch`` (M1's source via stack left out)
       caught by LVS
     - closed
   * - R13
     - MIM bottom plates load the input unplanned: band S11 about -9.3 dB at ss_cold
     - medium
     - bottom plates on IN, SRC, TANK, RFOUT, TAP and VSS (the less sensitive nodes); plate
       loads in the schematic until drawn; Lg retuned on the extracted core (8.85 -> 8.0 nH, then
       8.45 nH in the RF mode)
     - sign-off run, s11_band extracted: -12.73 dB at ss_cold, -12.93 dB at ff_hot
     - closed
   * - R14
     - transistor transients grow on the extracted core (a device a finger)
     - low
     - the compression bench stays a make target with no row; the model bench's transistor sweep
       is short: 8 power steps of 40 ns (about 100 s a corner extracted)
     - ``.ci/run`` prints its wall time: 825 s on 8 cores in a fresh clone at e7f3de4 (the tests,
       the antenna deck, ``make esd``, the three configurations with both pads drawn, beside two
       lighter runs on the machine); earlier 793 s (the tests, the antenna deck, both
       configurations: DRC, LVS, five corners extracted with the model bench, 20
       mismatch seeds, three planted faults; 241 s before the RF mode: the RF devices' NQS nodes
       on every finger lengthen the transients), of which the models configuration's rows took
       545 s and its faults 168 s. ``make compression`` on the
       extracted core: tt, ss_hot, ff_cold and ff_hot in 30 minutes on 7 jobs, where ss_cold
       did not finish within signoff's 30-minute time-out; ss_cold alone in 39 minutes on one
       job (the bench now has 90 minutes, ``doc/design-notes.md``)
     - closed
   * - R15
     - the RF transistors' gate modelled by how the netlist splits them: one 24-finger instance
       shows 42.9 ohm, the extraction's single fingers about 4 ohm; with pre_layout=0 the S21
       peak moved to 2.60 GHz and the band's S11 at ff_hot was -7.71 dB
     - high
     - rfmode=1 on M1, M2, M1R, M2R and MD, written one finger an instance as the extraction
       simulates them; gates contacted at both ends; plate-to-gate paths 1 ohm or less; Lg 8.45
       nH and L1 9.2 nH re-centred on the extracted core
     - gate runs: Re(1/Y11) of M1 4.65 ohm and of M2 2.57 ohm at tt (extracted), against the
       drawing's hand estimate of 2.2 and 1.3 ohm plus the card's rint, NQS and substrate parts;
       the bracketing run (one instance each, schematic): S21 8.84 and 8.11 dB, NF 4.29 and 4.54 dB
       at ss_hot and ff_hot; M1's Cgg with its wiring 19.6 to 21.6 % over the schematic's at
       rfmode=0 (no shortfall, so no 'tool:' row); sign-off run at
       rfmode=1: every row met at five corners (S21 10.13 to 11.19 dB, band S11 -12.73 dB at
       worst)
     - closed
   * - R16
     - via resistance on the stack's path unseen: four cuts a level in M1's source path (about
       8 ohm), single TopVia1 cuts at RM and D2; 71 to 81 % of the per-cut limit at ss_hot
     - high
     - cut arrays filling every path of the plan's table; the layout script writes each path's
       ends beside the GDS; the rule script counts the cuts at the kit's LEF figures
     - tests: the rule script on the built core, every path 0.08 to 0.73 ohm (1 ohm budget) and
       every cut at 5 % of its half DC limit or less at 1.2 mA; drawn cases each side of both
       budgets; ``tests/test_core_layout.py``: a 1 x 1 via stack planted in a copy of the layout
       script fails M1's source path (60.2 ohm)
     - closed
   * - R17
     - 2 kV at an RF pin reaches M1's thin oxide (about +9.5 and -7.5 V at G1)
     - high
     - the RF pad with the kit's 2 kV diodes (``pohreu_pad``, drawn, its own extraction);
       secondary clamps at G1 (two p+ junctions of PMOS in series to VSS, a grounded-gate NMOS
       back) and at D2 (p+ to VDD, n+ to VSS), drawn in the core; the human-body-model bench
       ``benches/esd.sp`` (eight strikes, a 1 ohm rail-clamp model)
     - ``make esd`` at 2ae2b0d (tt, schematic): G1 to SRC 2.07 V, to VSS 1.96 V, to TANK 2.06 V
       (RFIN +2 kV to VSS; 9.8 V with no clamp), D2 to VSS 2.05 V, to TAP 2.03 V (RFOUT +2 kV
       to VSS; 4.0 V with no clamp), every negative strike within 1.2 V at G1; the pad diode
       1.21 A. ``signoff run signoff/pohreu_pad.toml`` SIGNOFF PASS (s21_pad 9.67 to 11.05 dB;
       its planted unwired diodevss_2kv caught by LVS); ``tests/test_esd.py``; the clamps'
       wiring budget in the layout script and its planted one-cut test in
       ``tests/test_core_layout.py``
     - open: the 1.6 V of the kit's model card not held; three recorded attempts
       (``signoff/pending``: esd; ``doc/design-notes.md``)
   * - R18
     - the 5 GHz variant cannot reach its S21 with the 2.45 GHz M2
     - high
     - the variant sizes its own M2 (96 um), CC, CM, CIN, CT and RT, and M1 (32 um: at 5.8 GHz
       Cgd1's Miller part caps Gm Req); the replicas follow in each core's file, the bias block
       is shared; the design script budgets the tank, Req, Gm, S21 and NF at tt and ff_hot
     - design script: ``python3 -m pohreu.design --variant 5`` and its tests in
       ``tests/test_design.py`` (R18's tank 248 fF with the devices alone; at the plan's budgets
       S21 7.8 dB at tt, 6.8 dB at ff_hot; M1 at 8 fingers 11.9 and 10.8 dB); variant's sign-off
       run at e70c068, SIGNOFF PASS: S21 9.94 (ff_hot) to 11.20 dB, NF 2.98 dB at tt (3.90 dB at
       worst), band S11 -13.11 dB at worst, mismatch 10.76 dB at worst at tt; ``make
       mismatch-ff-hot5`` 9.53 dB at worst; ``make crossings5`` S21 9.76 dB at least; variant's
       core run SIGNOFF PASS (s21_core 10.15 to 11.35 dB)
     - closed
   * - R19
     - the system-designer model is fitted where it is not judged, and its noise fit is loose
     - medium
     - fit band 0.4 to 1.6 times each variant's centre; noise at six source impedances, one held
       out (plan)
     - not built
     - open (``signoff/pending``: review_r19)
   * - R20
     - the power budget did not add up: 1.45 mW at tt for a 0.8 mA floor at ss_cold that the
       compression budget did not need
     - medium
     - the replica's feed 27 + 20 units: stack 0.94 mA, bias 0.136 mA at tt; no current floor
     - sign-off run: power 1.29 mW at tt (bias_start 0.725 mA at ss_cold); ``make
       mismatch-ff-hot`` at 1.29 mW: 9.79 dB at worst of 20 (8.5 dB aimed), so the 1.45 mW
       fallback is not taken; compression: IP1dB of the transistors -31.86 dBm (ss_cold) at worst
     - closed
   * - R21
     - the bias's 1 pF MIMs over its PMOS mirrors; M1's substrate ring grounded through CB's and
       CDEC's bottom plates
     - medium
     - the MIMs drawn in the core's empty middle; M1's ring on its own Metal5 strap to the VSS
       port
     - tests: the rule script's MIM.dev on the built core, 0 of 11 MIMs over Activ, GatPoly or a
       resistor body (PolyRes); drawn cases touching and 1 nm over each; the layout picture
       ``doc/layout.png``
     - closed
   * - R22
     - the rule script's cases did not sit each side of every limit: four one-line changes to its
       limits left all its tests passing
     - low
     - cases at and one database unit past every space, width, run and reach; the numbers read
       against the kit's deck
     - tests: ``tests/test_rules.py`` writes copies of the script with each of the four changes
       (and each number moved one 5 nm grid step each way) and each copy fails a case
     - closed
   * - R23
     - the model is wrong out of band, folds over at large signals and has gain with no supply
     - high
     - the structured model of the plan's Model section (plan)
     - not built
     - open (``signoff/pending``: review_r23)
   * - R24
     - the datasheet misreads the published design and says more than its runs
     - medium
     - each figure re-read and cited by table and section (plan); the DRC decks that ran and the
       rules that did not (antenna by ``make antenna``, density the chip's) are stated in the
       README, the datasheet and this table
     - the rest not built
     - open (``signoff/pending``: review_r24)
   * - R25
     - CI pip-installs into whatever ``python3`` it finds: a distribution's refuses (PEP 668)
     - medium
     - a virtual environment under ``build/venv`` made by the Makefile (``make venv``) from
       ``/usr/bin/python3``, Debian's ``python3-venv`` installed where ``venv`` is missing, with
       ``requirements.txt`` and KLayout's own-version ``klayout`` module; its ``bin`` leads PATH
       in the Makefile and ``.ci/run``
     - ``.ci/run`` in a fresh clone with ``../shared`` beside it, PATH
       ``/usr/local/bin:/usr/bin:/bin`` and an empty HOME (the run is named in the README's
       status and ``doc/design-notes.md``)
     - closed
   * - R26
     - two GDS builds at once can collide in the kit's PCell library's one fixed temporary file
     - low
     - each layout script's run gets its own ``TMPDIR`` under its clone's ``build/tmp``
       (``own_tmp`` in the Makefile)
     - two clones' ``make gds`` at once, and ``make -j4 gds`` in one clone (both cores and the
       pad side by side): each completed, at 2404011
     - closed
   * - R27
     - a detector on VDD fires late or never
     - high
     - clamps triggered from their own pin (plan)
     - not built
     - open (``signoff/pending``: review_r27, esd)
   * - R28
     - the clamps' widths do not fit today's capacitance
     - medium
     - widths from current and gate drive at ss_hot, or less current (plan)
     - not built
     - open (``signoff/pending``: review_r28)
   * - R29
     - the leakage replica's feed resistor puts a pole in the VB1 loop
     - medium
     - a MIM of about 0.5 pF across it (plan)
     - not built
     - open (``signoff/pending``: review_r29)
   * - R30
     - S22 of -10 dB costs S21 that the margins cannot pay twice
     - medium
     - the cost paid in the plan's order (plan); today S22 -8.0 to -8.6 dB at 2.45 GHz and -5.55
       to -6.27 dB at 5.8 GHz (sign-off runs at e70c068, no row)
     - not built
     - open (``signoff/pending``: review_r30)
   * - R31
     - D2's clamp leakage is not the bias's to cancel
     - medium
     - D2's leakage budgeted as supply current (plan); today EN low draws 1.82 uA (2.45 GHz) and
       1.67 uA (5.8 GHz) at ff_hot (sign-off runs at e70c068)
     - not built
     - open (``signoff/pending``: review_r31)
