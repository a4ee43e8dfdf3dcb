# kos_int1 layout failures

## 1. Extracted settling misses the specification's 12 ns

The drawn integrator (layout/kos_int1.tcl, 122.6 um by 170.0 um) passes DRC and LVS, but its extracted settle bench gives 14.44 ns at slow, 1.08 V, -40 C, against the specification's 12 ns. The schematic already misses the row at that corner, and the wiring of the layout adds about 1.7 ns. The following table gives the settling time of the same bench for each netlist (signoff sim, settle, slow).

| Netlist of kos_int1 | settle_ns |
|---|---|
| schematic with its wire estimates (kosmash.toml) | 12.99 |
| schematic without wire estimates | 12.81 |
| extracted, wiring capacitance removed | 12.67 |
| extracted | 14.44 |

The extracted devices alone settle as fast as the schematic, so the loss is wiring capacitance. It was located by rerunning the extracted deck (14.47 ns in that run) with the wiring capacitors of one group of nets removed at a time. The following table gives the extracted wiring capacitance of the P half (the N half is within 10%), the schematic's estimate, and the settling time with that group removed.

| Nets | Extracted wiring | Schematic estimate | settle_ns without them |
|---|---|---|---|
| VGN, VGP (virtual grounds) | 47 fF | 10 fF | 13.63 |
| OUTP, OUTN | 106 fF, of which 18 fF to the other output | 20 fF | 13.92 |
| CSPT, CSNT and CSPB, CSNB (Cs1 plates) | 14 fF and 21 fF | 0 and 10 fF | 14.13 |
| OTA inner nodes (FOLD, TAIL, SRC) | 72 fF on each FOLD | 0 | 14.39 |

The virtual grounds cost most for their size, because they lower the feedback factor. Their wiring is the TopMetal1 bus and TopMetal2 strips over the array, the Metal4 column to the input pair and the input pair's gate line. The outputs carry the Ci1 bottom plates (about 18 fF of it to the dummy ring and substrate), the OTA output straps, the buses over the array and the CMFB wiring.

Three changes cut the coupling between the halves: the two Ci1 units of a column were joined plate to plate so that no strip passes a unit of the other half, the OTA straps were ordered so that OUTP and OUTN (and FOLDP and FOLDN) are never neighbours, and the input pair was moved next to the band below it. OUTP to OUTN fell from 41 fF to 18 fF and VGN to VGP from 18 fF to 6 fF, but the settling time stayed at 14.3 to 14.5 ns, because the loads to VSS dominate.

The row stays open. The OTA and switches are being resized on the schematic, and that work has to carry the extracted loads of this table rather than the wire estimates. Once the schematic changes, the size variables at the top of layout/kos_int1.tcl are updated from it and the row is rerun (`make layout`, then `signoff run signoff/kos_int1.toml`).

## 2. Faults found while drawing

The following table lists the faults that LVS or the script's own checks found while the layout was drawn, with their cause and fix.

| Symptom | Cause | Fix |
|---|---|---|
| INP of the OTA shorted to TAIL | the VGP gate line left the input row through the right dummy's gate contact, which is tied to TAIL | the left dummy takes its gate contact at the top and the right one at the bottom, so each gate line leaves past open poly ends |
| VREFP shorted to VREFN | the DAC PMOS and NMOS sat at the same x, and their Metal2 stubs met in the channel | the PMOS moved 1.5 um; the script now refuses any two stubs of different nets that meet |
| input-pair rows off by 0.19 um | a device with its gate contact on one side only is centred on its poly by the generator | placement corrects the 0.095 um offset |
| devices missing after a change, with Magic still exiting 0 | a helper named `units` hid Magic's own command, and the generators caught the error | renamed; `make layout` now also fails on the Tcl errors that the generators print |
