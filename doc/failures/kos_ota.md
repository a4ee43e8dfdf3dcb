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

The ota bench now measures the gain through kos_int1 with the loads of the settle bench: two long P2 phases take the output to about +Vr/4 and -Vr/4, and the gain is the output difference over the difference of the virtual-ground residue. The following table gives the figures from `signoff sim signoff/kosmash.toml ota -j 1` on the schematic, against the first cut on the earlier bench (kos_ota alone, small signal).

| Corner | dc_gain_db | First cut |
|---|---|---|
| slow | 50.8 | 51.9 |
| typical | 50.0 | 50.9 |
| fast | 49.3 | 49.3 |

The 60 dB stretch row stays out of reach with a single folded cascode at these supplies.
