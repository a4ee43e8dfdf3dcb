# kosmash

kosmash is a switched-capacitor sigma-delta modulator macro for the receive path of an ADSL modem, in IHP SG13G2 at 1.2 V. It is a 1-1 cascade (MASH): a first-order stage with a single-bit StrongARM quantizer feeds its quantization error to a first-order stage with a 3-bit flash. The cancellation filter of the modem's front end removes the stage-1 error, so the output carries the stage-2 error with second-order shaping. The 3-bit DAC error enters at stage 2 and is first-order shaped, so the rppd ladder that serves as DAC needs no calibration. The macro samples at 35.2 MHz and converts a 1.1 MHz band (OSR 16).

Every analog block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS, cap_cmim and rppd devices. The wake-up sequencer and output register (kos_digital) are synthesisable SystemVerilog, co-simulated with the transistors through ngspice's d_cosim and Icarus Verilog.

## 1. Block diagram

```
             +-------- kos_ladder (VREFP, VREFN, VCMO, DAC and threshold taps) ---------+
             |                  |                               |                      |
 INP/INN --> kos_int1 --V1--+-> kos_latch --Y1--+--------------------> kos_digital --> D1
   (Cs1, Ci1, boot switches)|                   |                     (sync, wake-up,  D2[2:0]
             ^              +-> kos_int2 --V2--> kos_flash --T[7:1]-->  output register) VALID
             |                  (Ca, Cb, Cc, Ci2)   |  S[7:0]              |
             +------ Y1 (DAC) ----------^           +--> Cc tap select     |
                                                                           |
 CLK --> kos_clockgen (P1, P2, early phases, STROBE) <--- CLK_EN ----------+
 IREF -> kos_bias (OTA biases, VCMI)                 <--- BIAS_EN, INT_RST -+
```

## 2. Loop and coefficients

The loop equations, with unity-gain noise transfer in each loop, are

    V1[n+1] = V1[n] + g1 (X[n] - Y1[n])                 Y1[n] = sign V1[n]
    V2[n+1] = V2[n] + a V1[n] - b Y1[n] - c Y2[n]        Y2[n] = Q3(k V2[n])
    8 Y / Vr = 8 (2 D1 - 1) z^-1 + (1 - z^-1) (2 D2 - 7)

with g1 = 0.25, a = 2, b = 0.5, c = 0.5, k = 2 and d = 1, following the cancellation relations of the cascade (b = a g1, k c = 1, d k a g1 = 1; F. Medeiro et al., "Practical considerations for the design of cascade multi-bit high-frequency sigma-delta modulators", ICECS 1998, Section 2). The cancellation filter is `kosmash.cancel`. Its state at the first output is the code pair of the sample before VALID.

## 3. Set-up and use

The project needs the machine's EDA image: ngspice 45 with XSPICE (d_cosim and its ivlng library), Icarus Verilog 13, Yosys with read_slang, the OpenROAD flow scripts in `$FLOW_HOME`, Magic, Netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. The Python packages are in `requirements.txt`.

The main job builds the logic, its place and route and the layout of kos_int1, converts a -6 dBFS tone at the typical corner from power-down, runs the real-number model on the same input with parameters from its own block runs, prints the figures of the top testbench and plots the input against the cancelled output in `doc/top_typical.png`. It takes about 35 minutes on one core:

    make convert

The tests run the unit tests of the Python code and then the whole sign-off of both configurations, `signoff/kos_int1.toml` (the drawn first integrator) and `signoff/kosmash.toml` (the modulator, its model and its logic). They take about 33 minutes on 8 cores:

    make test

CI runs `.ci/run`, which installs the Python packages, builds the logic, the flow and the layout from source, runs `make test` and prints `signoff/pending`. The other targets run outside CI and write their records in `doc/`:

| Target | Record |
|---|---|
| `make datasheet RUN=build/signoff/kosmash LABEL="..."` | the plots and generated tables of `doc/datasheet.rst`, from a sign-off run's folders, and the clockgen bench at each corner |
| `make model-budget RUN=build/signoff/kosmash LABEL="..."` | `doc/model_budget.rst`, the model's parameters against the plan's budgets and the SNDR with each error term alone |
| `make crossings` | `doc/crossings.rst`, every block bench at the crossings of supply, temperature and passives |
| `make transfer-spread` | `doc/transfer_spread.rst`, the transfer bench over 40 mismatch samples at slow |

## 4. Results

The following table gives the figures of the CI run of commit 8bb0c41 (`.ci/run` in a clean clone with an empty HOME, 2026-12-22, 32 minutes on 8 cores), which ended SIGNOFF PASS for both configurations. The top, powerdown, transfer, settle, ota and stress benches simulate kos_int1 as extracted from its layout (signoff's Magic extraction with wiring capacitance, parallel fingers merged) and every other block as its schematic with junction areas and wire estimates. In the top bench kos_digital is co-simulated from its RTL, in the powerdown bench it is its routed kit-cell netlist, and in the stress bench kit cells hold its enables high and release INT_RST after four cycles. The stability, noise, flash and ladder benches simulate schematics only. The model takes its parameters from block runs of its own bench at each corner and mismatch sample. The transfer deck runs kos_int1 as extracted and kos_int2 as schematic, the flash deck the latches on kos_ladder, and the OTA and noise decks rebuild each integrator's P2 network from the schematic OTA, as the stability and noise benches do. `doc/datasheet.rst` gives the same run with its plots.

| Row (limit) | Typical | Slow | Fast | Circuit | Status |
|---|---|---|---|---|---|
| top.track_err_pct, tracking error, -6 dBFS tone (2% FS) | 0.106 | 0.115 | 0.115 | transistors | met |
| top.early_err_pct, first 32 samples (2% FS, own row) | 0.228 | 0.106 | 0.273 | transistors | met |
| top.wake_ns, PD release to VALID (1000 ns) | 609.8 | 609.9 | 609.8 | transistors | met |
| top.power_mw, converting (6.5 mW at typical) | 2.95 |  |  | transistors | met |
| top.gain_error_db, model minus transistors at the tone (0.2 dB) | +0.008 | -0.019 | +0.004 | model and transistors | met |
| top.model_err_dbfs, in-band error, 256 cycles | -52.2 | -55.5 | -58.0 | model | printed |
| top.transistor_err_dbfs, in-band error, 256 cycles | -56.5 | -55.8 | -55.8 | transistors | printed |
| model.sndr_peak_db, 10 mismatch samples a corner, worst (56 dB) | 63.2 | 63.1 | 63.2 | model | met |
| model.sndr_peak_db, no mismatch (56 dB, own row) | 63.2 | 63.5 | 63.6 | model | met |
| powerdown.idd_ua (5 uA at fast) | | | 2.71 | transistors, routed kos_digital | met |
| settle.settle_ns, first integrator (12 ns at slow) | | 10.45 | | kos_int1 extracted | met |
| flash.threshold_err_lsb, worst of 40 mismatch samples (0.25 LSB at slow) | | 0.095 | | schematic | met |
| ladder.settle_ns (12 ns) | 3.49 | 4.55 | 2.80 | schematic | met |
| stability.pm_deg (60 deg) | 66.8 | 65.8 | 66.9 | schematic | met |
| stability.cm_pm_deg (45 deg) | 97.0 | 98.4 | 95.7 | schematic | met |
| transfer.cancel_err_pct, b/(a g1) - 1 (0.5%, own row) | -0.027 | +0.028 | +0.052 | kos_int1 extracted | met |
| noise.noise_dbfs, estimate from .noise (-73 dBFS, own row) | -73.81 | -74.43 | -73.49 | schematic | met |
| stress.device_v, largest voltage across two terminals of a kos_bootswitch device, 0 dBFS (1.6 V, own row) | 1.474 | 1.381 | 1.551 | transistors, kos_int1 extracted | met |
| ota.dc_gain_db, through kos_int1 (60 dB, stretch) | 50.3 | 51.2 | 49.9 | kos_int1 extracted | stretch, not met |

The logic rows are judged once, with no process corner. The following table gives them from the same run.

| Row (limit) | Figure | Status |
|---|---|---|
| sequencer.failures, self-checking bench around the model (0) | 0 | met |
| sequencer.reset_unknowns, Icarus reset test (0) | 0 | met |
| flow.violations, routed kos_digital (0) | 0 | met |
| flow.slack_slow_ns, worst setup or hold, 5% derate (0 ns) | 0.364 ns | met |
| flow.slack_fast_ns, worst setup or hold, 5% derate (0 ns) | 0.123 ns | met |

A single folded cascode does not reach the 60 dB stretch row of the OTA gain at these supplies (`doc/failures/kos_ota.md`). The first integrator is drawn in `layout/kos_int1.tcl` and signed off on its own by `signoff/kos_int1.toml`: no DRC violation, an LVS match, integrator_settle 10.45 ns extracted at slow, and 23805 um2 (bounding box).

![Layout of kos_int1](doc/kos_int1_layout.png)

The following table gives the planted faults, each a patch applied to a copy of the project, and what caught them in the same CI run.

| Fault | Caught by |
|---|---|
| `tests/faults/kos_int1_ci_column.patch`, one Ci unit of the kos_int1 array entered on the wrong half | LVS of kos_int1, OUTP and OUTN shorted |
| `tests/faults/kos_int2_cb_unit.patch`, both Cb of kos_int2 drawn as plain units | cancellation at every corner, 1.02% to 1.10% against 0.5% |
| `tests/faults/kos_int2_ca_seven.patch`, the Ca array of kos_int2 drawn with seven units a side | the model's sndr_nominal at every corner, 52.1 to 52.3 dB against 56 dB |
| `tests/faults/kos_digital_valid_early.patch`, the wake-up counter one count short, so VALID rises a cycle early | sequencer bench, 5 failed checks |
| `tests/faults/kos_bootswitch_ckb_gate.patch`, XMF of kos_bootswitch with its gate on CKB again, in the schematic and in the drawn kos_int1 | bootswitch_stress at every corner, 1.76 to 2.15 V against 1.6 V |

The supply current by block, the power-down current by block, the wake-up and the CLK duty range are given in `doc/datasheet.rst`. The model's parameters against the plan's budgets, and the SNDR with each error term alone, are in `doc/model_budget.rst`. The top bench at typical converted the tone as shown below (the same CI run). `make convert` makes the same plot from a new run.

![Input and cancelled output at typical](doc/top_typical.png)

The block benches were also run outside CI at the crossings of supply, temperature and passives (`doc/crossings.rst`). There the settling of kos_int1 reaches 12.75 ns at ss, 85 C, 1.08 V, and the noise estimate -71.8 and -72.5 dBFS at 85 C and 1.08 V. Both are listed in `signoff/pending`. Over 40 mismatch samples at slow the cancellation error stays within -0.39% and +0.28% (`doc/transfer_spread.rst`). Earlier runs are in `doc/run_history.md`.

## 5. Simulation cost

CPU time is one ngspice thread a run. The following table gives the time of every run of the same CI run, from the time stamps of each run's deck or command and its log (8 cores, at most 8 runs at a time).

| Bench | Runs | CPU a run | CPU-minutes |
|---|---|---|---|
| top (transient, then the model's parameter runs and the model) | 3 | 23.7 to 25.7 min (23.3 to 25.2 in the transient) | 73.3 |
| model, 10 mismatch samples a corner and one run without | 33 | 53 s (67 s at most) | 28.9 |
| flash, 40 mismatch samples at slow | 40 | 11 s (15 s at most) | 7.3 |
| stress | 3 | 145 s at most | 7.1 |
| transfer | 3 | 42 s at most | 2.0 |
| powerdown | 1 | 51 s | 0.9 |
| stability, ota, ladder, noise, settle | 13 | 14 s at most | 1.1 |
| sequencer and flow benches | 2 | 1.1 s at most | 0.0 |
| kos_int1 configuration (extraction, DRC, LVS, settle, layout fault) | 1 | | 0.5 |
| faults: transfer, model and stress at every corner, sequencer | 10 | 134 s at most | 10.1 |
| total of the sign-off runs | | | 131.0 |
| OpenROAD flow of kos_digital, in the build | 1 | 67 s | 1.1 |

The top bench is the only one over its target (20 CPU-minutes a corner), and it sets the wall time of CI. Its time goes into PSP evaluation of 752 MOS at every accepted time point, 185 to 188 a clock cycle (52057 to 52963 over the 8 us record) in the CI run of commit 8d99bb7, whose top runs took 23.2 to 26.5 CPU-minutes (`doc/failures/simulation_cost.md` keeps the variants tried). The sum stays under the 200 CPU-minutes that a machine with 2 cores allows within CI's 120 minutes.

## 6. Files

The following table lists where each part of the design is kept.

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit for each block, and `kos_modulator.spice`, the macro |
| `rtl/` | `kos_digital.sv` and the script that turns a Yosys netlist of it into SPICE |
| `model/` | the real-number SystemVerilog model of the modulator and its harness |
| `flow/` | the OpenROAD flow script, its configuration and the timing constraints of kos_digital |
| `layout/` | the Magic Tcl script of kos_int1, the finger merge of its extraction and the layout plot |
| `tb/` | ngspice testbenches, the model's parameter decks (`tb/model/`), the SystemVerilog testbenches of kos_digital, its d_cosim view and the configurations of the runs outside CI |
| `kosmash/` | cancellation filter, SNDR, tracking, agreement and device-stress measurements, the command benches, the model runner and the datasheet generator (Python) |
| `tests/` | unit tests of the Python code, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, model budget, failure notes, run history, crossings and transfer spread |
