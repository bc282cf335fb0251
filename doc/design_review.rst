# Pohreu: the design review's findings and what closes them

One row for each finding R1 to R9 of the design review held on the plan before any circuit
existed, the test or run that shows it closed, its figure, and its status. All
figures are on the schematic (the core is not drawn yet); "signoff run" is
`signoff run signoff/pohreu.toml` (as `.ci/run` calls it) and "signoff sim" is
`signoff sim signoff/pohreu.toml BENCH --corner C`, both on the commit that wrote this table,
2026-12-23.

| id | finding | test or run that closes it | figure | status |
|---|---|---|---|---|
| R1 | no tank capacitor: S21 20 to 24 dB, IP1dB near -46 dBm | signoff sim sparam at tt: S21 within 8.8 to 12 dB and the S21 peak (f_peak_ghz) within 2.40 to 2.50 GHz | S21 9.76 dB, peak 2.485 GHz (CT 0.26 pF across L1 6.8 nH, Req about 0.36 kohm; the tank itself sits above the band, see docs/design-notes.md) | closed |
| R2 | compression at the cold corners | compression bench (transient, transistors; `make compression`, signoff sim compression at each corner): IP1dB -37 dBm or better at tt, ss_cold and ff_cold; stack current 0.8 mA or more at ss_cold (supply bench) | IP1dB -29.48 dBm (tt), -30.65 dBm (ss_cold), -29.51 dBm (ff_cold), -28.56 dBm (ss_hot); stack 0.84 mA at ss_cold | closed for the transistors; the locked ip1db row is the model's (issue 3) |
| R3 | gain spread from the bias resistor's corner | signoff run, sparam at all four corners: spread 3 dB or less (locked goal 4 dB) | 0.75 dB (9.22 dB at ss_hot to 9.98 dB at ss_cold) | met on the schematic; open until rerun on the extracted core |
| R4 | noise budget undercounted | signoff run, noise at tt and ss_hot, each device's share in noise_contrib.txt; the five largest in `docs/design-notes.md` | NF 2.81 dB (tt), 3.61 dB (ss_hot); inductor losses 48 % of F - 1 at tt | closed |
| R5 | match equation left out the inductor loss | `tests/test_design.py::test_review_r5_lossy_match_at_chosen_sizes` (the design script's sizes: Re Zin with the Q-10 losses within 50 +- 5 ohm); signoff run, sparam at tt (the netlist's sizes) | 53.9 ohm by the R5 formula at the script's sizes; the transistors give Zin 48.2 + j0.4 ohm, S11 -34.6 dB at tt, -19.7 dB at worst in band; the script's equations at the netlist's sizes give 56.8 ohm, a listed miss (signoff/pending) | closed on the transistors; the equations' miss is listed |
| R6 | the noise bench counts the load | `tests/test_noise_pad.py`: a matched 3 dB pad at 290 K through benches/noise.sp and pohreu/post_noise.py | 3.000 dB (limit 3.0 +- 0.05); with the load made noisy the same deck reads 6.0 dB | closed |
| R7 | mismatch dominated by the VB1 replica | signoff run, s21_mismatch: 20 fixed seeds at tt, every sample in 8 to 14 dB; sigma printed by signoff sim sparam at tt | worst 8.85 dB (sample 12), range 8.85 to 10.35 dB, sigma 0.37 dB (stack current sigma 5.5 %); replica devices 1.56 um2 each, N = 8, separate instances | met on the schematic; open until rerun extracted |
| R8 | start-up only with EN rising with VDD | signoff run, supply at all four corners, case A (EN with VDD) and case B (EN 100 us later), iq_ma the lesser; the planted fault `tests/faults/no_startup.patch` must fail bias_start; AC benches print istack_ma and no RF figure under 0.3 mA | iq_ma 0.84 mA (ss_cold) to 1.06 mA (ss_hot), cases A and B equal; fault caught (signoff run: faults 1 of 1) | closed |
| R9 | model compression can pass falsely | model bench (issue 3): model IP1dB within 1 dB of the compression bench's at every corner; a sweep that never compresses prints nothing | not built; the compression bench's post already prints no IP1dB when the sweep does not reach 3 dB of compression | open (issue 3) |
