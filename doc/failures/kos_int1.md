# kos_int1 design failures

## 1. Settling limited by the reference estimate

The settle bench first drove VREFP and VREFN through the plan's ladder estimate (300 ohm Thevenin, 10 pF decoupling). At the P2 edge each Cs1 moves 0.6 V onto a reference, which kicks the 10 pF by about 12 mV, and the 3 ns recovery takes about 9 ns to fall below 0.6 mV. The following table gives the settling time at typical for three source impedances with the same OTA.

| Reference source | settle_ns |
|---|---|
| 10 ohm | 5.7 |
| 150 ohm, 10 pF | 9.1 |
| 300 ohm, 10 pF | 12.8 |

The settle bench now drives the references from kos_ladder and loads the output with a kos_latch. With that source the first cut gave 10.4 ns at typical and 12.99 ns at slow.

## 2. Slow tail at the slow corner

At slow the first cut reached 1.3% of the step 7 ns into P2 and needed 6 ns more for the last decade. The tail was taken apart with copies of tb/settle.sp in which one source of error at a time was replaced by an ideal source. These copies are diagnostics only and no design figure comes from them. The following table gives the settling time of the first cut at slow for each copy.

| Settle bench copy, first cut, slow | settle_ns |
|---|---|
| as designed | 12.99 |
| VREFP, VREFN and VCMO from ideal sources | 9.53 |
| also every bias voltage from an ideal source | 8.57 |
| ladder as designed, bias voltages ideal | 11.83 |

Two causes remain once the OTA's own pole is set aside.

The first is the ladder. The DAC charge of Cs1 kicks the span VREFP - VREFN by about 20 mV at the P2 edge, and the span recovers through the ladder's differential resistance (eight units, about 220 ohm at slow with wcs resistors) and the 10 pF end capacitors, a time constant near 2.5 ns. The output error followed the span error at 0.62 times its value, not at g1 = 0.25, because the Cs1 plate lags the recovering reference through the DAC switch and the loop itself lags a 2.5 ns exponential. A copy with an exponential injected on ideal references gave the same 0.62 ratio, so the ratio belongs to the integrator and not to the ladder model.

The second is the bias network. When the input pair steers the whole tail to one side, that side's NMOS cascode cuts off and its folding node rises by 160 mV, which kicked VBNC (a 10 uA diode of 1 um by 2.5 um) by 35 mV. VBN was kicked by 4.6 mV at every P2 edge and recovered through 10 kohm and 0.5 pF in about 13 ns. The sinks follow VBN, the common-mode loop follows the sinks, and with the output near the bottom of its swing the common-mode drift shows in the differential output.

## 3. Fixes and their effect

The bias lines were made stiff at the cause (kos_bias): VBNC, VBPC and VCMI run at 40 uA from diodes four times wider, and VBN sits behind 1.3 kohm with 2 pF. The OTA runs at 1.5 times the first-cut current with 1 um NMOS cascodes (kos_ota.md, section 3). The DAC switches were widened to 8 um (PMOS) and 4 um (NMOS), which halves the plate lag behind the reference. The following table gives the settling time at slow after each step (settle bench copies with the first-cut latch load, slow).

| Step | settle_ns at slow |
|---|---|
| First cut | 12.99 |
| Bias lines stiffened | 12.12 |
| OTA at 1.5 times the current, VBN filter changed | 11.37 |
| NMOS cascodes at L = 1 um | 11.32 |
| DAC switches 8 um and 4 um | 10.89 |

The following table gives the figures of the design as it stands, from `signoff sim signoff/kosmash.toml settle --corner C -j 1` on the schematic. The bench now also prints the overshoot past the final value and the swing back after it, both in percent of the step, and loads V1 with the 40 fF wire estimate of kos_modulator.

| Corner | settle_ns | overshoot_pct | ringing_pct |
|---|---|---|---|
| slow | 10.89 | 0.0001 | 0 |
| typical | 9.24 | 0.001 | 0 |
| fast | 8.56 | 0 | 0 |

The remaining tail at slow is the ladder's. With the same integrator and a scratch copy of kos_ladder, halving every string resistor gave 8.53 ns at slow, and cutting each end capacitor to 2.5 pF gave 8.35 ns. The ladder bench on those copies gave 5.39 ns (13.1 mV peak, 1.35 mW) and 4.55 ns (33.6 mV peak, 0.68 mW) against 10.13 ns for the ladder as it is. The halved string also needs its power-down switches resized, because doubling them as drawn in the copy would add about 0.3 uA in power-down. kos_ladder is not part of this block, so the change is left to it. Until then the schematic figure at slow sits 1.1 ns under the 12 ns limit, which is the margin that the drawn layout has.

## 4. Output common mode at the fast corner

At fast the first cut took 20.5 ns and an intermediate version 15.0 ns, with a tail that followed the output common mode. The bench starts from one reset cycle, and the single CMFB refresh after it leaves the output common mode 30 to 40 mV above VCMO at fast. The positive output then reached 0.86 V, where the PMOS cascode had 0.1 V across it. The VBPC diode was widened from 4 um to 6 um, so the PMOS sources sit at 0.28 V (0.2 V saturation voltage) at fast and 0.2 V (0.145 V) at slow. Settling at fast fell to 8.56 ns. At slow the reset leaves the output common mode 27 mV low, because the mid-rail reset switches are weak there, so the reset switches of kos_cmfb were widened from 2 um to 4 um.
