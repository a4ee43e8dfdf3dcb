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

The tests run the unit tests of the Python code and then the whole sign-off of both configurations, `signoff/kos_int1.toml` (the drawn first integrator) and `signoff/kosmash.toml` (the modulator, its model and its logic). They take about CI_MINUTES minutes on 8 cores:

    make test

CI runs `.ci/run`, which installs the Python packages, builds the logic, the flow and the layout from source, runs `make test` and prints `signoff/pending`. The other targets run outside CI and write their records in `doc/`:

| Target | Record |
|---|---|
| `make datasheet RUN=build/signoff/kosmash LABEL="..."` | the plots and generated tables of `doc/datasheet.rst`, from a sign-off run's folders, and the clockgen bench at each corner |
| `make model-budget RUN=build/signoff/kosmash LABEL="..."` | `doc/model_budget.rst`, the model's parameters against the plan's budgets and the SNDR with each error term alone |
| `make crossings` | `doc/crossings.rst`, every block bench at the crossings of supply, temperature and passives |
| `make transfer-spread` | `doc/transfer_spread.rst`, the transfer bench over 40 mismatch samples at slow |

## 4. Results

The following table gives the figures of the CI run of commit 1812fd5 (`.ci/run` in a clean clone with an empty HOME, 2026-12-21, 43 minutes on 8 cores). The top, powerdown, transfer, settle and ota benches simulate kos_int1 as extracted from its layout (signoff's Magic extraction with wiring capacitance, parallel fingers merged) and every other block as its schematic with junction areas and wire estimates, and kos_digital co-simulated from its RTL. The stability, noise, flash and ladder benches simulate schematics only. Rows that are not met or not built stand in `signoff/pending`.

| Row (limit) | Typical | Slow | Fast | kos_int1 | Status |
|---|---|---|---|---|---|
| top.track_err_pct, tracking error, -6 dBFS tone (2% FS) | 0.133 | 0.188 | 0.159 | extracted | met |
| top.early_err_pct, first 32 samples (2% FS, own row) | 0.357 | 0.677 | 0.210 | extracted | met |
| top.wake_ns, PD release to VALID (1000 ns) | 609.8 | 609.9 | 609.8 | extracted | met |
| top.power_mw, converting (6.5 mW at typical) | 2.95 | 2.27 | 3.70 | extracted | met |
| top.vcm_out_mv, output CM error at VALID | 11.9 | 27.7 | 23.8 | extracted | printed |
| top.vcm_in_mv, virtual-ground CM error at VALID | 23.4 | 38.8 | 26.9 | extracted | printed |
| powerdown.idd_ua (5 uA at fast) | | | 2.41 | extracted | met |
| settle.settle_ns, first integrator (12 ns at slow) | | 10.45 | | extracted | met |
| flash.threshold_err_lsb, worst of 40 mismatch samples (0.25 LSB at slow) | | 0.092 | | none | met |
| ladder.settle_ns (12 ns) | 3.49 | 4.55 | 2.80 | none | met |
| stability.pm_deg (60 deg) | 66.8 | 65.8 | 66.9 | schematic | met |
| stability.cm_pm_deg (45 deg) | 97.0 | 98.4 | 95.7 | schematic | met |
| transfer.cancel_err_pct, b/(a g1) - 1 (0.5%, own row) | -0.036 | -0.012 | +0.045 | extracted | met |
| noise.noise_dbfs, estimate from .noise (-73 dBFS, own row) | -73.81 | -74.43 | -73.49 | schematic | met |
| ota.dc_gain_db, through kos_int1 (60 dB, stretch) | 50.3 | 51.2 | 49.9 | extracted | stretch, not met |

The rows of the real-number model (sndr_peak, model_gain and the two in-band error powers), of the sequencer bench and of the logic's flow are not built yet. A single folded cascode does not reach the 60 dB stretch row at these supplies (doc/failures/kos_ota.md).

The first integrator is drawn in `layout/kos_int1.tcl` and signed off on its own by `signoff/kos_int1.toml`. The following table gives the figures of the same CI run.

| Check | Figure |
|---|---|
| DRC | no violation |
| LVS | 92 devices and 26 ports match |
| Extracted wiring | 1061 fF, no resistors |
| integrator_settle at slow, extracted (12 ns) | 10.45 ns |
| Area (bounding box) | 23541 um2 |

![Layout of kos_int1](doc/kos_int1_layout.png)

The following table gives the planted faults, each a patch applied to a copy of the project, and what caught them in the same CI run.

| Fault | Caught by |
|---|---|
| `tests/faults/kos_int1_ci_column.patch`, one Ci unit of the kos_int1 array entered on the wrong half | LVS of kos_int1, OUTP and OUTN shorted |
| `tests/faults/kos_int2_cb_unit.patch`, both Cb of kos_int2 drawn as plain units | cancellation at every corner, 1.02%, 1.03% and 1.10% at slow, typical and fast |

The following table gives the supply current by block while converting at typical, from `python3 tb/supply_split.py`, which reran the deck of the typical top run of the same CI run to 1200 ns with a supply probe on each block, averaged from 640 ns to 1200 ns. kos_digital is co-simulated as RTL, so its own current is not in the figure.

| Block | Current, uA | Power, mW |
|---|---|---|
| kos_int2 | 1011 | 1.21 |
| kos_ladder | 759 | 0.91 |
| kos_int1 | 359 | 0.43 |
| kos_bias | 143 | 0.17 |
| kos_flash | 114 | 0.14 |
| kos_clockgen | 54 | 0.07 |
| kos_latch (stage 1) | 17 | 0.02 |
| output and control buffers, CLK input buffer | 2.3 | 0.003 |
| whole macro at the supply pin | 2459 | 2.95 |

The following table gives the supply current by block in power-down at fast (1.32 V, 85 C), from `python3 tb/supply_split.py`, which reran the deck of the powerdown run of the same CI run with a supply probe on each block, averaged over its second and third clock cycles. Here kos_digital is its kit-cell netlist. The block probes add up to 2.45 uA against 2.41 uA at the supply pin.

| Block | Current, uA |
|---|---|
| CLK input buffer | 0.89 |
| kos_digital | 0.48 |
| kos_clockgen | 0.47 |
| kos_int2 | 0.15 |
| kos_ladder | 0.13 |
| output and control buffers | 0.13 |
| kos_flash | 0.10 |
| kos_int1 | 0.05 |
| kos_bias | 0.03 |
| kos_latch (stage 1) | 0.01 |

The top bench at typical converted the tone as shown below (the same CI run). `make convert` makes the same plot from a new run.

![Input and cancelled output at typical](doc/top_typical.png)

The block benches were also run outside CI at the crossings of supply, temperature and passives (`doc/crossings.rst`). There the settling of kos_int1 reaches 12.75 ns at ss, 85 C, 1.08 V, and the noise estimate -71.8 and -72.5 dBFS at 85 C and 1.08 V. Both are listed in `signoff/pending`. Over 40 mismatch samples at slow the cancellation error stays within -0.39% and +0.28% (`doc/transfer_spread.rst`). Earlier runs are in `doc/run_history.md`.

## 5. Simulation cost

CPU time is one ngspice thread a run. The following table gives the time of every run of the CI run of commit 1812fd5, from the time stamps of each run's deck and log (8 cores, at most 8 runs at a time).

| Bench | Runs | CPU a run | CPU-minutes |
|---|---|---|---|
| top | 3 | 39.5 to 41.1 min | 120.4 |
| flash, 40 mismatch samples at slow | 40 | 42 s (54 s at most) | 28.3 |
| transfer | 3 | 58 s at most | 2.8 |
| powerdown | 1 | 37 s | 0.6 |
| stability, ota, ladder, noise, settle | 13 | 13 s at most | 1.3 |
| kos_int1 configuration (extraction, DRC, LVS, settle, layout fault) | 1 | | 0.5 |
| circuit fault (transfer at every corner) | 3 | 64 s at most | 3.0 |
| total | | | 156.9 |

The top bench costs about twice its target of 20 CPU-minutes a corner, and it sets the wall time of CI. Its time goes into PSP evaluation of 718 MOS at about 170 accepted time points a clock cycle. The plan adds about 50 CPU-minutes for the model and 15 for the sequencer, flow and builds, which would take the sum to about 220 CPU-minutes, over the 200 that a machine with 2 cores allows, unless the top bench gets cheaper (`doc/failures/simulation_cost.md`).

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
| `kosmash/` | cancellation filter, SNDR, tracking and agreement measurements, the command benches, the model runner and the datasheet generator (Python) |
| `tests/` | unit tests of the Python code, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, model budget, failure notes, run history, crossings and transfer spread |
