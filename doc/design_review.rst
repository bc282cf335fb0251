Pohreu: the design review's findings and what closes them
==========================================================

One row for each finding of the two design review rounds (``../shared/design-review.md`` holds
the findings in full): R1 to R9 on the plan before any circuit existed, R10 to R14 on its
corners, wire loads, layout and model. Each row gives the failing case, its severity, the fix (or
the reason for none), the test or run that covers it with its figure, and its status.

Runs named here, all on the commit that last changed this table (2026-12-24):

- *sign-off run*: ``signoff run signoff/pohreu.toml`` (as ``.ci/run`` calls it): every row on
  the extracted core (``build/gds/pohreu_core.gds``, capacitance only) inside the lumped
  inductors, five corners, 20 mismatch seeds at tt, the planted faults;
- *core run*: ``signoff run signoff/pohreu_core.toml``: DRC, LVS, extraction, ``s21_core`` and
  the planted layout fault;
- *compression*: ``make compression`` (the compression bench at the five corners, extracted);
- *schematic run*: ``signoff sim signoff/pohreu.toml sparam noise supply --schematic
  --samples 0`` (five corners);
- ``make mismatch-ff-hot`` and ``make crossings`` (extracted; tables in ``doc/design-notes.md``).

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
     - CT across L1 (0.11 pF with L1 8.2 nH), RT 1.6 kohm; the tank sits above the band on
       purpose (``doc/design-notes.md``)
     - sign-off run, sparam at tt: S21 10.91 dB, S21 peak 2.426 GHz (within 2.40 to 2.50 GHz)
     - closed
   * - R2
     - compression at the cold corners: 0.6 to 0.7 mA at ss_cold, IP1dB near -40 dBm
     - high
     - stack current 0.81 mA at ss_cold (the feed 74 % PTAT, 1.45 mW at tt, within the 1.6 mW
       allowed for it)
     - compression, IP1dB of the transistors on the extracted core: -29.45 dBm (tt), -28.30 (ss_hot), -30.79 (ss_cold), -29.73 (ff_cold), -28.46 dBm (ff_hot), -37 dBm or better aimed; sign-off run,
       bias_start 0.813 mA at ss_cold
     - closed; the locked ip1db row, from the model, is met at every corner: -28.42 to -30.92
       dBm (sign-off run)
   * - R3
     - gain spread from the bias resistor's corner: 2.8 to 3.3 dB
     - medium
     - RT and RM rppd like the bias resistor; CM 71 % of Cgs1 + CM; loaded Q about 3
     - sign-off run, s21_spread_db over the five corners, extracted: 1.06 dB (9.92 dB at ff_hot
       to 10.98 dB at ff_cold; locked goal 4 dB)
     - closed
   * - R4
     - noise budget undercounted: NF near 4.6 to 5.0 dB at ss_hot
     - medium
     - inductor losses budgeted at 1.1 dB; M1 sized for the NF optimum of CM
     - sign-off run, noise: NF 2.59 dB (tt), 3.36 dB (ff_hot, the worst); shares of F - 1 from
       the schematic run's noise_contrib.txt at tt: Lg's loss 30.8 %, M1 26.2 %, L1's loss
       9.3 %, RM 8.8 %, Ls's loss 8.7 % (ss_hot: 29.6, 28.0, 9.7, 8.8, 8.2 %)
     - closed
   * - R5
     - match equation left out the inductor loss: Re Zin near 65 ohm
     - medium
     - match to gm1 Ls / Ct + w (Lg + Ls) / 10 = 50 ohm, in the design script too
     - ``tests/test_design.py::test_review_r5_lossy_match_at_chosen_sizes`` and
       ``::test_review_r5_full_rezin_at_the_netlist_sizes`` (the equations at the circuit's
       sizes: 50 +- 5 ohm); sign-off run: S11 -19.6 dB at 2.45 GHz at tt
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
     - sign-off run, s21_mismatch (20 seeds at tt, extracted): 10.20 dB at worst (sample 3),
       10.20 to 11.54 dB, sigma 0.33 dB
     - closed
   * - R8
     - start-up only with EN rising with VDD
     - high
     - a start-up that acts in DC, gated by EN; supply bench case B (EN 100 us after VDD)
     - sign-off run, supply at the five corners, both cases: bias_start 0.81 mA (ss_cold) to
       1.14 mA (ss_hot); the planted fault ``tests/faults/no_startup.patch`` fails bias_start
     - closed
   * - R9
     - model compression can pass falsely (a cubic fitted as zero or expanding)
     - high
     - a3 from the transistors' own 1 dB point at the corner (their short sweep in the model
       bench); the model's sweep to past 1 dB; no crossing, no figure; figures computed in Python
       from the raw file
     - sign-off run, model bench: the model's IP1dB within 1 dB of the compression bench's at
       every corner (model -29.63, -28.42, -30.92, -29.88, -28.60 dBm against the compression bench's -29.45,
       -28.30, -30.79, -29.73, -28.46 dBm at tt, ss_hot, ss_cold, ff_cold, ff_hot); ``tests/test_model.py``: with a3 = 0 the bench's code prints no
       ip1db figure and says why; the known answers (small-signal gain and IP1dB by transient
       within 0.1 dB of the closed form; twice a3 and swapped ports fail)
     - closed
   * - R10
     - gain centred too low for the crossings: 7.85 dB at ff, 1.08 V, 125 C, res wcs, cap bcs
     - high
     - fifth locked corner ff_hot; the feed 62 -> 74 % PTAT, the tank with more Req, the
       inductors re-centred on the extracted core
     - sign-off run: S21 9.92 (ff_hot) to 10.98 dB, extracted; schematic run 9.88 to 11.33 dB
       (9 to 13 dB aimed); ``make mismatch-ff-hot``: 9.23 dB at worst of 20; ``make
       crossings``: every row met at 19 crossings, S21 9.85 dB at least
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
       loads in the schematic until drawn; Lg retuned 8.85 -> 8.0 nH on the extracted core
     - sign-off run, s11_band extracted: -12.38 dB at ss_cold, -11.81 dB at ff_hot
     - closed
   * - R14
     - transistor transients grow on the extracted core (a device a finger)
     - low
     - the compression bench stays a make target with no row; the model bench's transistor sweep
       is short: 8 power steps of 40 ns (about 100 s a corner extracted)
     - ``.ci/run`` prints its wall time: 241 s on 8 cores in a fresh clone (both configurations, DRC, LVS, five corners extracted with the model bench, 20 mismatch seeds, three planted faults); ``make compression`` on the extracted core
       took 7 min 19 s for the five corners on 5 cores (about 4 times the schematic's 1 min 47 s)
     - closed
