# kos_ota design failures

## 1. DC gain below 50 dB with short NMOS devices

The first cut used L = 0.5 um for the folding sinks and the NMOS cascodes, with 70 uA in each output branch. It gave 44.6 dB at typical. The NMOS output conductance in SG13G2 stays high as L grows (gm/gds of the sink was about 17 at Vds = 0.26 V), so the NMOS side set the output resistance near 190 kohm. The PMOS cascode was also close to its saturation edge because VBPC sat at 0.22 V.

The fix lowered the output branch current to half the tail, lengthened the sinks to 1 um and the NMOS cascodes to 1.5 um, moved every VBP mirror to L = 1 um, widened the input pair to 80 um and raised VBPC with a shorter bias diode. The following table gives the gain at each step at typical.

| Change | DC gain |
|---|---|
| First cut | 44.6 dB |
| VBPC raised, branch current 60 uA | 45.8 dB |
| Sinks L = 1 um, cascodes L = 1 um, input 80 um | 49.3 dB |
| Tail mirror L = 1 um, branch current 50 uA, cascodes L = 1.5 um | 51.4 dB |
| Sinks widened to balance the CMFB (section 2) | 50.9 dB |

Note that 60 dB is out of reach for a single folded cascode with these devices and the 0.30 V output swing. A gain-boosted NMOS cascode would lift the folding nodes above 0.4 V and cost the low end of the swing.

## 2. Output common mode off after reset

With the sinks at 5 times the VBN diode, the currents did not balance at CMC = VBN (sink 49 uA per half against a 119 uA tail and 58 uA sources). During reset the output switches then fought about 20 uA per side and held the outputs near 0.68 V instead of VCMO, and the CMFB capacitors started from that state. The output common mode stayed 0.1 V high and crept for many cycles, and the differential output drifted with it because the gain depends on the operating point. The sinks were widened to 6 times the diode, so the currents balance at CMC = VBN and reset leaves the outputs within 20 mV of VCMO.

## 3. Bias lines and speed for settling

The settle bench showed slow tails from the bias network (kos_int1.md, section 2). VBNC, VBPC and VCMI now come from 40 uA diodes, VBN from 1.3 kohm and 2 pF, and the NMOS mirrors that feed rails held at VDD in power-down sit on a series switch, which cut the power-down current of kos_bias at fast from 150 nA to 34 nA (scratch deck with both integrators in reset, ff, 1.32 V, 85 C).

The OTA runs at 1.5 times the first-cut current (tail 15 times the VBP diode, sources 7.5 times, sinks 9 times the VBN diode), with the input pair at 120 um for the same current density. With the NMOS cascodes kept at L = 1.5 um the larger folding node cut the P2 phase margin of stage 1 to 63 degrees at fast, so the cascodes went to L = 1 um. That costs about 0.9 dB of gain, because the NMOS side sets the output resistance (sink gm/gds 22, cascode gm/gds 27 at slow, and a 3 um sink reaches only 31). Longer sinks on the CMC half would load the CMFB node, and a longer VBN half needs its own diode length, so neither was kept.

## 4. Output swing at the fast corner

At fast the PMOS sources sat at 0.36 V with the first VBPC diode, which left the cascode without headroom above 0.84 V at the output. The VBPC diode went from 4 um to 6 um (kos_int1.md, section 4).

## 5. Gain as it stands

The ota bench now measures the gain through kos_int1 with the loads of the settle bench: two long P2 phases take the output to about +Vr/4 and -Vr/4, and the gain is the output difference over the difference of the virtual-ground residue. The following table gives the figures from `signoff sim signoff/kosmash.toml ota -j 1` on kos_int1 as schematic, against the first cut on the earlier bench (kos_ota alone, small signal). Section 6 gives the figures on the extracted kos_int1 with the present bias.

| Corner | dc_gain_db | First cut |
|---|---|---|
| slow | 50.8 | 51.9 |
| typical | 50.0 | 50.9 |
| fast | 49.3 | 49.3 |

The 60 dB stretch row stays out of reach with a single folded cascode at these supplies.

## 6. Cascode headroom when hot at the low supply

The block benches at the crossings of supply and temperature (doc/crossings.rst) gave the following figures on the extracted kos_int1 at ss, 85 C, 1.08 V and ff, 85 C, 1.08 V, against the slow corner (ss, -40 C, 1.08 V).

| Figure | slow | ss, 85 C, 1.08 V | ff, 85 C, 1.08 V |
|---|---|---|---|
| ota dc_gain_db | 50.8 | 42.96 | 43.98 |
| settle settle_ns | 10.69 | 19.67 | 13.34 |
| transfer cancel_err_pct | -0.17 | 0.479 | 0.457 |

An operating-point comparison in the ota bench showed the cause. On the low output the NMOS cascode XM7 (or XM8) was in the linear region at both hot crossings (ss, 85 C: Vds 0.123 V against Vdsat 0.194 V, gm/gds 2.8, against 0.225 V, 0.128 V and 22.5 at slow). Two effects took its headroom:

- VBNC came from a long diode (4 um by 2.5 um) in strong inversion and rose 70 mV from -40 C to 85 C, so the folding nodes sat about 90 mV higher than the sinks need.
- At 85 C the sinks carried about 12.5 uA a side more than the tail and sources at CMC = VBN, and the reset switches near mid-rail could not hold the outputs against it, so they reset about 60 mV below VCMO.

The tail, the input pair and VCMI kept more than 0.2 V of margin and are not the cause.

kos_bias now draws VBNC from a diode of the cascodes' length (3 um by 1 um) with a 1 kohm rppd in series, so VBNC rises about 15 mV from -40 C to 85 C, and the PMOS reference diode is 5% narrower, which balances the sinks at 85 C. kos_ota2 shares the bias, so its sources went from 290 um to 275 um to keep the stage-2 output CM within 15 mV of VCMO at the strobe. The following table gives the figures after the change (`signoff sim signoff/kosmash.toml BENCH --corner C [--at X] -j 1`, kos_int1 extracted).

| Figure | slow | typical | fast | ss, 85 C, 1.08 V | ff, 85 C, 1.08 V |
|---|---|---|---|---|---|
| ota dc_gain_db | 51.16 | 50.31 | 49.92 | 47.53 | 47.75 |
| settle settle_ns | 10.45 | 9.43 | 9.39 | 12.75 | 11.62 |
| transfer cancel_err_pct (Cb 5.685 um) | -0.18 | -0.21 | -0.13 | 0.20 | 0.12 |
| transfer cm2_strobe_mv | -13.6 | 5.5 | 4.0 | -13.6 | -9.7 |
| stability pm_deg | 65.8 | 66.8 | 66.9 | | |
| noise noise_dbfs | -74.43 | -73.81 | -73.49 | | |
| powerdown idd_ua | | | 2.41 | | |

At ss, 85 C, 1.08 V the settling stays above 12 ns. integrator_settle is specified at slow, -40 C only, so this is no miss of the row. At 85 C and 1.08 V every device of the stack needs 0.18 to 0.20 V, which leaves a window of about 0.42 to 0.63 V for each output against a full-scale step of about 0.15 V each side, and the input pair near weak inversion loses gm roughly as 1/T. Wider sinks, cascodes and sources at the same length (lower overdrive) or stronger reset gates in kos_cmfb would be the next step. Both change the drawn kos_int1 and were not tried. A lower VBNC when hot (a 5 um diode with 2.6 kohm) gave 12.60 ns at ss, 85 C but 12.36 ns at ff, 85 C, 1.08 V, where the sinks then left saturation, so it was dropped.

The stage-2 output CM at the strobe is sensitive to the source width of kos_ota2. With the new bias it read 32 mV at fast with 290 um, 13.8 mV with 280 um and -6.0 mV with 270 um. The flash bench at typical without mismatch, with its inputs 30 mV above or below VCMO, gave a systematic threshold error of 0.117 and 0.133 LSB, against 0.017 LSB at VCMO, so that CM error matters.
