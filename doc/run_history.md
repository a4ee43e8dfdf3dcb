# Run history

## 1. First cut, whole sign-off run of 2026-12-20

The first whole sign-off run (`.ci/run` in a clean clone, commit e316017) judged the first-cut transistors. Every figure is from the schematic, with junction areas and estimated wire loads. The top bench of that run drove the tone at -12 dBFS (VDD/16 per side) by a bench error, so the figures marked * are at -12 dBFS. The slow top run did not finish within the 100 minutes of its bench. The following table gives its figures.

| Row (limit) | Typical | Slow | Fast |
|---|---|---|---|
| top.track_err_pct (2% FS) | 0.13* | not run to the end | 0.40* |
| top.early_err_pct (2% FS, own row) | 0.29* | not run to the end | 1.45* |
| top.wake_ns (1000 ns) | 610 | not run to the end | 610 |
| top.power_mw (6.5 mW, typical) | 1.71* | | |
| powerdown.idd_ua (5 uA, fast) | | | 4.99 |
| settle.settle_ns (12 ns, slow) | | 12.99 | |
| flash.threshold_err_lsb, 40 samples (0.25 LSB, slow) | | 0.34 | |
| ladder.settle_ns (12 ns) | 8.33 | 10.13 | 6.86 |
| stability.pm_deg (60 deg) | 69.1 | 74.2 | 66.1 |
| stability.cm_pm_deg (45 deg) | 92.1 | 110.6 | 96.4 |
| transfer.cancel_err_pct (0.5%, own row) | 0.44 | 4.39 | 0.63 |
| noise.noise_dbfs (own row) | -67.3 | -68.0 | -66.9 |
| ota.dc_gain_db (60 dB, stretch) | 50.9 | 51.9 | 49.3 |

The noise figures of that run read 6 dB high, because the bench divided by the rms of a -6 dBFS sine instead of the full-scale sine. The slow stability figures of that run were later found to come from a wrong operating point of the bench (a floating Ca node), and are not valid.

A later run of the corrected -6 dBFS top bench at typical, stopped at 2.2 us (55 samples after VALID), gave a wake-up of 610 ns and 1.71 mW, used every code of D2 and showed no overload. A whole run of the same bench at slow, without a time limit, took 106 CPU-minutes and converted (wake-up 610 ns, 1.29 mW), but its post stopped on the reference span of a power-down edge. With that check passed by hand it gave 0.82% and 3.38% FS for the tracking and early figures.

The top bench took about 86 CPU-minutes at typical and at fast, and the whole CI run 100 minutes of wall time on 8 cores.

## 2. Corners closed, kos_int1 drawn, CI run of commit d8fb7ab

That CI run (`.ci/run` in a clean clone, 2467 s of wall time on 8 cores) ran the extracted kos_int1 (DRC, LVS and integrator_settle passed, area 23541 um2) and the modulator with stage 2 still on two kos_ota in parallel. Its sign-off failed only because the rows track, wake, early_tracking, integrator_settle and flash_threshold were met at every corner they name while they still stood in `signoff/pending`. cancellation stayed in `signoff/pending`. Only the verdict lines of that run were kept, not its figures.

Before that run, a top run at typical on the same circuit (`signoff sim signoff/kosmash.toml top --corner typical -j 1`, one thread, with other runs on the machine) took 1975 CPU-seconds and gave 0.356% FS tracking error, 0.938% FS early error, a wake-up of 610 ns, 2.54 mW, 20.8 mV output CM error and 11.6 mV virtual-ground CM error at VALID (kos_int1 extracted, the rest schematic).

## 3. Stage 2 reworked, CI run of commit 1812fd5

That CI run (`.ci/run` in a clean clone with an empty HOME, 42 minutes 44 seconds of wall time on 8 cores, 2562 s of it in `make test`) ended SIGNOFF PASS for kos_int1 and SIGNOFF OPEN for the modulator, with every failing item on `signoff/pending`. Its figures are the results tables of the README. Against the run of section 2, stage 2 has its own recycling OTA (kos_ota2) and a CMFB that shares in P2 (kos_cmfb2), kos_bias draws VBNC from a diode of the cascodes' length with a series resistor, Cb is 1.0% below a unit, and the top post reads the reference span a tenth of a period before each edge.

## 4. Model, logic and datasheet, CI runs of commits 73524ae, 32eed29 and 0536680

These runs added the real-number model (model bench, and the model beside the transistors in the top bench), the sequencer bench, the reset test, the OpenROAD flow of kos_digital with its timing bench, and the flash bench on a threshold search. The circuit of the modulator did not change.

- 73524ae (`.ci/run` in a clean clone with an empty HOME, 2406 s of wall time on 8 cores): SIGNOFF PASS for kos_int1 and SIGNOFF FAIL for the modulator, because the model bench failed at slow, mismatch sample 8, where the OTA deck's operating point fell back to a transient one (`doc/failures/model.md`, section 2). Every other row was met, and all three faults of the modulator were caught.
- 32eed29: the same deck with a `.nodeset` on the latches failed at slow, sample 10. The run was stopped after its model runs, before the top runs ended.
- 0536680 (`.ci/run` in a clean clone with an empty HOME, 2179 s of wall time on 8 cores): SIGNOFF PASS for kos_int1 and for the modulator. At slow, sample 10, the OTA deck converged on its second start. Its figures are the results tables of the README and the datasheet.

## 5. Bootstrapped switch within 1.6 V, CI runs of commits 6930a7e, d756710 and 8bb0c41

These runs added the stress bench (row `bootswitch_stress`) and the mended kos_bootswitch (`doc/failures/kos_bootswitch.md`), with kos_int1 redrawn around it.

- 6930a7e (`.ci/run` in a clean clone with an empty HOME, 1637 s of wall time on 8 cores): SIGNOFF PASS for kos_int1 and SIGNOFF FAIL for the modulator, because its new planted fault gave no value. The fault patched only ip/kos_bootswitch.spice, so the unchanged extraction of kos_int1 no longer matched its schematic. Every row was met. The fault now patches the layout script too and rebuilds the layout. This commit was amended into d756710 and is not in the history.
- d756710 (`.ci/run` in a clean clone with an empty HOME, 1988 s of wall time on 8 cores): SIGNOFF PASS for kos_int1 and for the modulator, with all four faults caught.
- 8bb0c41 (`.ci/run` in a clean clone with an empty HOME, 1922 s of wall time on 8 cores): SIGNOFF PASS for kos_int1 and for the modulator. It changed only the Python of the top and stress benches and the Tcl of the layout, which writes the same GDS, and every figure equals that of d756710. Its figures are the results tables of the README and the datasheet.
- 8d99bb7 (`.ci/run` in a clean clone with an empty HOME, 1997 s of wall time on 8 cores, 125.3 CPU-minutes in the modulator's sign-off runs): SIGNOFF PASS for kos_int1 and for the modulator, with the same figures. It added size reasons in kos_bootswitch, a parser change in the stress bench and `rusage all` in the top deck, which counted 52057, 52196 and 52963 accepted time points over 8 us at typical, slow and fast.
