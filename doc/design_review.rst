===============================
kosmash design review findings
===============================

1. Scope
========

The plan of the modulator was reviewed before design work by reading the
requirements and the plan alone. Each finding below comes with the case that
fails, and each was fixed in the plan before any circuit was drawn. The cases
were worked by hand and with behavioural runs of the loop equations, and no
circuit simulation was made for the review itself. The last column names the
run that now covers each case. Where that run is still listed in
``signoff/pending``, the case is not yet shown on the circuit.

2. Serious findings
===================

The following table lists the findings that would have broken a row of the
specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DAC levels of (2j - 7)/7 Vr need a weight of 7 on D1. Rounding it to 8
       drops SQNR at -6 dBFS from 60.4 to 46.7 dB.
     - serious
     - 32-unit ladder core, levels (2j - 7)/8 Vr, weights 8 and 1.
     - Cancellation filter tests (``tests/test_cancel.py``), top bench.
   * - R2
     - With P1 on CLK high, the capture edge of D1 and D2 coincided with the
       next strobe. A 1% slip of D1 gives 18.5 dB and 3.8% FS track error.
     - serious
     - P2 is CLK high, latches strobe after P2 falls, kos_digital registers on
       the rising edge about 14 ns later.
     - Top bench reads D1 and D2 from the registered outputs. The flow
       bench times Y1 and T[6:0] from the falling CLK edge (rows
       ``slack_slow`` and ``slack_fast``).
   * - R3
     - Stage-2 switches at VCMO were slow at 1.08 V and -40 C. A 50% residual
       on Ca gives 34.8 dB yet only 1.46% FS track error.
     - serious
     - Ca sampling and the shorting of the Ca plates in P2 are bootstrapped.
       Cb and Cc switch between complementary levels, so no plate goes to VCMO.
     - Transfer bench (own row ``cancellation``, 0.5% on b/(a g1) - 1).
   * - R4
     - With the phases stopped during the bias wait, the CMFB had 7 clocked
       cycles before VALID and kept 21 to 51% of a 0.4 V error.
     - serious
     - CLK_EN rises with BIAS_EN. In reset kos_cmfb ties the outputs to VCMO
       and its control node to VBN, so its capacitors hold the right charge.
     - Top bench prints ``vcm_out_mv`` at VALID.
   * - R5
     - Shorting Ci for reset set the virtual ground to VCMO and cut off the
       PMOS input pair at slow, so 6 to 7 samples after VALID were wrong.
     - serious
     - Reset ties each virtual ground to VCMI and shorts OUTP to OUTN.
     - Top bench prints ``vcm_in_mv`` and ``early_err_pct`` (own row
       ``early_tracking``).
   * - R6
     - d_cosim draws no supply current, while 16 to 18 flops at 35.2 MHz draw
       3 to 6.6 uA at 1.32 V in power-down.
     - serious
     - kos_digital gates its own clock except for the synchroniser, and the
       powerdown bench runs its kit-cell netlist.
     - Powerdown bench.
   * - R7
     - A full-range flash ramp over 40 samples took about 200 CPU-minutes.
     - serious
     - Each latch is ramped through 0.5 LSB around its own threshold, about
       40 strobes, all seven in parallel.
     - Flash bench, CPU figures in the README.
   * - R8
     - The flash margin used 2.5 sigma, while the worst of 280 draws is 3.0 to
       3.6 sigma.
     - serious
     - Offset sigma 3 mV or less per latch, thresholds against the ladder ends
       of the same run, flash driven at the stage-2 output CM.
     - Flash bench.
   * - R9
     - The settling budget used 1.2 ns for tau where 0.59 ns follows from the
       load, so settling at slow reached 12.4 to 14.4 ns.
     - serious
     - gm of 0.9 mS or more at slow and -40 C, tail of 90 uA or more, budget
       of 7.8 tau plus slewing.
     - Settle bench (extracted once kos_int1 is drawn).

3. Minor findings
=================

The following table lists findings with a smaller effect.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failing case
     - Fix
     - Covered by
   * - Stage-2 feedback factor is 0.68 to 0.80 in P1 against 0.22 in P2.
     - Stability is run in P1 and P2 of both integrators.
     - Stability bench.
   * - VCMI of 0.3 V leaves the tail 0.05 V at slow.
     - VCMI near 0.2 V.
     - OTA and settle benches.
   * - PMOS latch inputs have no overdrive at mid-rail at slow.
     - NMOS-input StrongARM latches.
     - Flash bench.
   * - Stage-2 pole error at 50 dB gain leaves -72 dBFS, not -75.
     - Budget of -72 dBFS, OTA gain 50 dB at every corner.
     - OTA bench.
   * - The overload claim came from an offset five times too large.
     - Restated as 64.4 dB at -1 dBFS with 10 mV offset.
     - ``tests/test_model.py`` (the model with 50 dB gain and 10 mV
       offset), model bench.
   * - A zero-state filter starting at VALID is wrong by up to 1 FS.
     - Filter seeded with the sample before VALID, N_FLUSH = 4.
     - Cancellation filter tests, top bench.
   * - At 45/55 CLK duty the short phase is 11.2 ns.
     - The datasheet states the duty range.
     - Clock generator bench at each corner, datasheet section 11.
   * - A clock stopped with PD low leaves VALID high over a stale state.
     - The datasheet states the order of PD and CLK.
     - Sequencer bench (CLK stopped in power-down, a short PD pulse),
       datasheet section 11.
   * - With a fixed IREF, gm falls 1.3 to 1.5 times at 85 C.
     - Settling is printed at every corner.
     - Settle bench.

4. Second review
================

A second reading of the plan and the specification raised two more cases.
Neither was simulated by the reviewers.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failing case
     - Fix
     - Covered by
   * - A tone in bin 3 of 256 (412.5 kHz) puts its third harmonic at
       1.24 MHz, outside the band, so input-switch distortion never reaches
       the tracking or error-power figures.
     - The top bench uses bin 1 (137.5 kHz), which keeps harmonics up to the
       eighth in band. The model's sweep must stay below 366 kHz.
     - Top bench. The model bench sweeps a tone at bin 61 of 8192
       (262 kHz).
   * - No .noise run existed, and ngspice devices are silent in transient,
       so circuit noise reached no figure.
     - A .noise bench of the first integrator in both phases gives the
       sampled in-band noise as an estimate. The model adds it to its
       input as a seeded sequence in volts.
     - Noise bench (own row ``integrator_noise``), the model's noise deck
       and ``tests/test_model.py``.

5. Review of the first cut
==========================

The findings below are those of the kosmash plan review, section 3 (review
of the first cut), which read the netlists and benches of the first cut and
ran its benches at typical. The following table lists them with what now
covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - One transistor run of the whole modulator took 86 CPU-minutes at
       typical and more than 105 at slow, six times its budget.
     - serious
     - ngspice lowers trtol to 1 for any XSPICE element, which placed 2.5
       times the time points at every CLK edge. The top bench sets
       ``xtrtol=7``. The latches, flash decode and clock generator lost
       devices, and kos_int1's extraction is simulated with its fingers
       merged.
     - The CPU table of the README and CI's own wall time.
       ``doc/failures/simulation_cost.md`` keeps the variants.
   * - R11
     - The flash thresholds were compressed by about 6% before any
       mismatch, and the spread per latch was 4.5 mV.
     - serious
     - The strobe kick sagged the ladder taps, and a shared tail turned
       the reference-to-input common-mode difference into a gain error.
       Each input pair now has its own narrow tail and decides in weak
       inversion, behind 15 kohm gate filters.
     - Flash bench, 40 samples at slow (row ``flash_threshold``).
   * - R12
     - Stage 2 settled with a 29 MHz loop bandwidth under the flash, and
       b/(a g1) - 1 reached 4.39% at slow.
     - serious
     - The Cc tap switches near mid-rail were off at slow and kept charge
       from the previous cycle. They are bootstrapped. Stage 2 has its own
       recycling folded-cascode OTA (kos_ota2), whose P2 loop bandwidth is
       82 to 122 MHz, and a CMFB that shares in P2 (kos_cmfb2), so the
       output common mode is set when the flash strobes.
     - Transfer bench at every corner (row ``cancellation``), loaded with
       kos_flash, and the planted fault
       ``tests/faults/kos_int2_cb_unit.patch``.
   * - R13
     - Power-down current was 4.99 uA at fast against 5 uA.
     - serious
     - kos_digital stops its own clock with PD, so CLK toggles one gate
       input in power-down.
     - Powerdown bench at fast, and the breakdown by block in the README.
   * - R14
     - The first integrator's last decade of settling at slow had a 2.7 ns
       tail.
     - serious
     - The ladder ends recovered from the Cs1 kick with a 2.5 ns time
       constant. Their decoupling went from 10 pF to 2.5 pF, and the bias
       lines were made stiffer.
     - Settle bench on the extracted kos_int1 (row
       ``integrator_settle``).
   * - R20
     - The top post rejected a working slow run, because it checked the
       reference span at power-down edges.
     - minor
     - The span is checked only at the edges that the figures use.
     - ``tests/test_top_post.py`` (span of -0.6 mV before VALID), top
       bench at slow.
   * - R21
     - The early-sample figure measured the wrap-around of a circular
       band limit, not the start-up.
     - serious
     - A linear-phase FIR runs over the record from VALID, only where its
       window lies inside the record.
     - ``tests/test_track.py`` (a constant error gives equal early and rms
       figures, a drift keeps its own value), top bench at slow.

6. Review of the plan's changes
===============================

The findings below are those of the kosmash plan review, section 4 (review
of the plan's changes), which read the move of the agreement rows into the
top bench against the budgets and the sign-off tool's manual. The following
table lists them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - At the first CPU limits one CI run summed to about 242
       CPU-minutes, 121 minutes on 2 cores.
     - serious
     - Top at 20 CPU-minutes at every corner, transfer, powerdown and a
       flash sample at 1 or less, faults on benches of a minute or less,
       and a ceiling of 200 CPU-minutes.
     - The CPU table of the README.
   * - R16
     - The model's parameter runs could not fit their budget with the
       flash and transfer decks inside them.
     - serious
     - Short decks of each sample: a successive-approximation search of
       every latch threshold inside one transient, a transfer of one reset
       and four measured cycles, operating-point, AC and short transient
       decks. The flash bench now runs the same search.
     - Model bench (about 1 CPU-minute a run), rows ``sndr_peak`` and
       ``sndr_nominal``, and the planted fault
       ``tests/faults/kos_int2_ca_seven.patch``.
   * - R17
     - The powerdown bench did not see the clock tree that the logic flow
       adds on the ungated CLK.
     - serious
     - In power-down the ungated CLK now drives one NAND input in
       kos_digital, and the flow's clock tree lies after that gate.
     - Powerdown bench on the routed netlist of kos_digital.
   * - R18
     - The OTA gain could not be an extracted figure, because the ota
       bench instanced kos_ota alone.
     - minor
     - The ota bench takes the gain from the virtual-ground residue of
       kos_int1 at the end of a long P2.
     - Ota bench on the extracted kos_int1.
   * - R19
     - The noise figure read 6 dB high.
     - minor
     - The input referral moved to ``kosmash.noise``, scaled to the full
       scale sine of Vr = VDD/2, and the row was tightened.
     - ``tests/test_noise.py`` (kT/C of 200 fF at 27 C over OSR 16 is
       -78.4 dBFS), noise bench at every corner.

7. Review of the landed macro
=============================

The finding below is from the kosmash plan review, section 5 (review of
the landed macro). The following table lists it with what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - XMF's oxide carried 1.78 to 2.19 V, and XMD's drain junction up
       to 2.20 V.
     - serious
     - XMF's gate follows the bottom plate. XMD sits in an isolated
       p-well on GOFF.
     - Row ``bootswitch_stress`` and the planted fault
       ``tests/faults/kos_bootswitch_ckb_gate.patch``.
