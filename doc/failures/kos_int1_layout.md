# kos_int1 layout failures

## 1. Layout

The stage-1 integrator is drawn by layout/kos_int1.tcl from the kit's device generators (`make layout`, then `make layout-png` for doc/kos_int1_layout.png). It measures 125.5 um by 189.7 um (23,805 um2). Every device has the finger count of ip/, so the OTA rows hold two-finger units, and a device with an odd count (the sinks, the PMOS cascodes and sources) adds one single-finger unit of each device at the row's centre. The NMOS cascodes, with three two-finger units each, are drawn as two units and two single fingers, so that their row stays a palindrome. The first drawing of this integrator (first-cut OTA, 122.6 um by 170.0 um) settled in 14.44 ns at slow against the specification's 12 ns, mostly from wiring capacitance on the virtual grounds and outputs.

The following table gives the sign-off of the drawn cell against the netlists in ip/, from `signoff run signoff/kos_int1.toml`.

| Check | Result |
|---|---|
| DRC, kit KLayout deck | no violation |
| LVS, Magic and Netgen against ip/ | match |
| Wiring capacitance (pex) | 1,061 fF in total |
| integrator_settle, extracted, slow | 10.76 ns (at most 12) |
| Layout fault kos_int1_ci_column | caught by LVS (OUTP and OUTN shorted) |

VGP and VGN are labelled on Metal4 in the top cell, so the extracted netlist keeps them for the probes of tb/ota.sp and tb/top.sp. signoff/kosmash.toml gives kos_int1 its layout, so every modulator bench that holds kos_int1 simulates the extracted netlist. signoff's row status for such a bench reads "on the schematic", because kos_bias, kos_ladder and kos_latch around it have no layout. The run folder's cells.spice begins with "kos_int1, extracted by Magic", and the closing line lists the cells that stay schematic.

## 2. Wiring capacitance

The following table gives the extracted wiring capacitance of the four nets that set the settling, summed from build/signoff/kos_int1/netlists/kos_int1.spice after `signoff run signoff/kos_int1.toml`. The middle column is the first drawing with the present device sizes, before the changes below.

| Net | First drawing, first-cut OTA | First drawing, present sizes | Present drawing |
|---|---|---|---|
| VGP | 48.9 fF | 55.7 fF | 45.1 fF |
| VGN | 47.2 fF | 53.0 fF | 46.2 fF |
| OUTP | 106.3 fF | 118.2 fF | 100.3 fF |
| OUTN | 99.9 fF | 111.0 fF | 95.8 fF |
| CSPB, CSNB | 21.3 fF, 19.2 fF | 24.6 fF, 23.5 fF | 20.4 fF, 19.3 fF |

The capacitance was cut by these changes:

- The MIM units stand 2 um apart instead of 0.6 um, which lowers the edge coupling of the Ci plates to the dummy ring and to the other half (about 4 fF on each virtual ground and 10 fF on each output).
- The virtual-ground buses are 0.62 um Metal5 instead of 2 um TopMetal1, reach only their own strips, and run about 5 um above the array. Each virtual ground rises to the input pair at 10 um from the axis, next to its switches, so its band track is 4 um long instead of 16 um.
- The OTA straps are 0.45 um wide and spread over the finger width, the output tracks of the CMFB band have an empty track on each side, and the output buses, output columns and Cs1 bottom-plate strips are 0.5 um wide.
- The tail tie is 1.6 um from the row, clear of the VGP gate line.

The rest is set by the devices and the common-centroid array. About 18 fF of each virtual ground is the input pair's gate line and gate contacts over the tail well, and about 25 fF of each output is the array's bottom plates, strips and bus. The P half has the outer Ci columns, so VGN and OUTP carry more of the array wiring than VGP and OUTN.

The following table shows what the wiring costs in settling. The rows are diagnostic copies of the extracted settle run at slow in which the wiring capacitors of one group of nets were deleted. No design figure comes from them.

| Extracted settle run at slow | settle_ns |
|---|---|
| as extracted | 10.76 |
| without the wiring of VGP and VGN | 10.49 |
| without the wiring of OUTP and OUTN | 10.41 |
| without any wiring | 10.09 |

## 3. Extracted and schematic figures

The following table gives the settle and ota benches at each corner, from `signoff sim signoff/kosmash.toml settle --corner C -j 1` and `signoff sim signoff/kosmash.toml ota --corner C -j 1` (extracted), and the same with `--schematic`. The schematic no longer carries wire estimates.

| Corner | settle_ns, extracted | settle_ns, schematic | overshoot_pct, extracted | ringing_pct, extracted | dc_gain_db, extracted | dc_gain_db, schematic |
|---|---|---|---|---|---|---|
| slow | 10.76 | 10.25 | 0.0011 | 0.00001 | 50.80 | 50.83 |
| typical | 9.71 | 9.35 | 0.0033 | 0 | 49.99 | 50.04 |
| fast | 9.58 | 9.14 | 0 | 0 | 49.23 | 49.30 |

The settle bench loads V1 with kos_latch, and the latch's gate filter sets most of the remaining settling time. Its 15 kohm series resistors and 50 fF capacitors form a slow doublet on the integrator output. In a diagnostic copy of the extracted run at slow, 1 kohm gate resistors in the same latch gave 7.38 ns, and the previous version of the latch, with a 1 kohm, 100 fF filter, gave 7.68 ns.

The extracted netlist also moves the charge transfer. The following table gives the transfer bench, from `signoff sim signoff/kosmash.toml transfer --corner C -j 1`, with and without `--schematic`.

| Corner | g1, extracted | g1, schematic | cancel_err_pct, extracted | cancel_err_pct, schematic |
|---|---|---|---|---|
| slow | 0.24686 | 0.24724 | 0.25 | 0.10 |
| typical | 0.24686 | 0.24722 | 0.46 | 0.31 |
| fast | no value | 0.24678 | no value | 0.99 |

g1 is 0.15% lower extracted, because the wiring between each virtual ground and its own output (4.5 fF a half, 1.1 fF a unit) adds more to Ci than the coupling between the plates of Cs adds to Cs (0.85 fF a unit). At fast the extracted run stops at 29.4 ns with "timestep too small" on node iref, with the deck's reltol of 1e-3. A diagnostic copy with reltol=1e-4 converged and gave g1 = 0.24637 and 1.18%.

The powerdown bench at fast gives 61.5 uA both extracted and on the schematic (`signoff sim signoff/kosmash.toml powerdown --corner fast -j 1`, with and without `--schematic`), so its excess does not come from this layout. The top bench was not run extracted.

## 4. Faults found while drawing

The following table lists the faults that LVS, DRC, the extracted benches or the script's own checks found while the layout was drawn, with their cause and fix.

| Symptom | Cause | Fix |
|---|---|---|
| INP of the OTA shorted to TAIL | the VGP gate line left the input row through the right dummy's gate contact, which is tied to TAIL | the left dummy takes its gate contact at the top and the right one at the bottom, so each gate line leaves past open poly ends |
| VREFP shorted to VREFN | the DAC PMOS and NMOS sat at the same x, and their Metal2 stubs met in the channel | the PMOS moved 1.5 um; the script now refuses any two stubs of different nets that meet |
| input-pair rows off by 0.19 um | a device with its gate contact on one side only is centred on its poly by the generator | placement corrects the 0.095 um offset |
| devices missing after a change, with Magic still exiting 0 | a helper named `units` hid Magic's own command, and the generators caught the error | renamed; `make layout` now also fails on the Tcl errors that the generators print |
| a generated device took the geometry of another size in a generator test | Magic names a generated cell by a 30-bit hash of its parameters, and a second parameter set with the same name is drawn into the first cell | every generated cell is renamed as soon as it is made |
| Metal1 and Metal2 spacing errors at the bias and virtual-ground taps | the wider rows reached past the fixed tap columns, so the via stacks stood beside the drain stripes | the bias columns stand outside the rows that they feed, and the virtual-ground stacks are set 0.55 um off their gate lines |
| no free place for the well-tie stub of the two-finger DAC PMOS | its stubs and those of the NMOS beside it filled the tie's width | the main sampling switch and the DAC NMOS moved to x = 11 um and 7 um from the axis |
| cancel_err_pct 0.51% at typical, extracted | each Ci column was joined plate to plate, which added 0.4 fF a half in parallel with Ci and none to Cs | the joins were removed and the column's strips reach both units (0.46%) |

## 5. Run cost

The following table gives the CPU and wall time of the runs, one ngspice or KLayout thread each.

| Run | CPU | Wall |
|---|---|---|
| `signoff run signoff/kos_int1.toml -j 1` (DRC, LVS, extraction, settle at slow, fault) | 51 s | 50 s |
| `signoff sim signoff/kosmash.toml settle --corner slow -j 1`, extracted | 32 s | 32 s |
| `signoff sim signoff/kosmash.toml ota --corner slow -j 1`, extracted | 19 s | 19 s |
| `signoff sim signoff/kosmash.toml transfer --corner typical -j 1`, extracted | 46 s | 46 s |
| `signoff sim signoff/kosmash.toml powerdown --corner fast -j 1`, extracted | 113 s | 113 s |
