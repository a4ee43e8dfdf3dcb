# kos_int2 design failures

## 1. Weight a low at the slow corner

The first cut gave a = 1.894 at slow against 1.969 at typical, while b and c held, and b/(a g1) - 1 reached 4.39% (`signoff sim signoff/kosmash.toml transfer --corner slow -j 1`, first-cut bench). A faster OTA did not move a, so the charge of every branch was followed through P2 with current probes in a scratch copy. The Ca branch delivered its full charge, but 2.3 fC of it went into Cc instead of the virtual ground.

The a measurement compared two cycles with code 3, whose DAC levels are taps 14 and 18, within 35 mV of mid-rail. The bus switches of taps 10 to 22 and the Cc plate switches were transmission gates, which are off at 1.08 V and -40 C near mid-rail, so the Cc plates kept part of their previous level (96 mV instead of 67.5 mV at the end of P1) and the Cc charge depended on the cycle before. In operation this is a DAC error on codes 2 to 5.

The eight mid-tap bus switches and the four Cc plate switches are now kos_bootswitch instances. With them the first-cut bench gave a = 1.971 and 0.32% at slow.

## 2. Bootstrapped bus switches on a static code

A bootstrapped switch boosts its gate only on a rising clock after a precharge. With S3 high from the start of a run, or a code held through many cycles, the bus switch stayed off. The clock of each mid-tap bus switch is now S(j) and (P1 or P2), so it drops in each non-overlap gap and the boost capacitor is charged again every cycle.

## 3. Settling under the flash

The transfer bench now loads stage 2 with kos_flash. All three stage-2 weights then fell together. With one OTA, a was 1.824 at slow, 1.805 at typical and 1.659 at fast. A common loss of a, b and c acts like a lower flash gain and is largely corrected by the stage-2 loop in band, but the loss is not exactly common, and the cancellation figure spread from -0.01% at slow to +1.07% at fast.

The stage-2 loop has a feedback factor near 0.2 (Ca = 2 Ci2) and carries the flash inputs, the CMFB and its own OTA on each output. Two kos_ota instances now work in parallel, which raised a to 1.875, 1.862 and 1.794 and narrowed the spread of the cancellation figure to 0.47% (section 4). The stability bench gives a P2 loop bandwidth of 71, 62 and 55 MHz at slow, typical and fast.

The flash also kicks the stage-2 outputs when its latches reset, just before P2. With the present kos_latch (10 kohm and 50 fF gate filters) the output common mode jumps from 0.66 V to 1.0 V at fast at the start of P2 and returns within about 12 ns, and with the earlier 1 kohm and 100 fF filters it jumped by 0.16 V at slow. During that time the PMOS side of the OTA has no headroom, which slows the differential settling more than the input capacitance does. The kick is set by the latch and is open there.

## 4. Cancellation

The stage-1 weight g1 comes out 0.7% to 0.9% low at every corner: about 0.35% from the finite OTA gain, 0.3% from the input pair's gate-drain charge on the folding nodes, and 0.07% from the plate swing. The cancellation needs b = a g1 for the weights as built, so Cb is drawn at 5.695 um square (49.56 fF) instead of the 5.72 um unit. The following table gives the weights from `signoff sim signoff/kosmash.toml transfer -j 1` on the schematic.

| Corner | g1 | a | b | c | cancel_err_pct |
|---|---|---|---|---|---|
| slow | 0.2479 | 1.875 | 0.4636 | 0.4671 | -0.26 |
| typical | 0.2480 | 1.862 | 0.4608 | 0.4644 | -0.18 |
| fast | 0.2476 | 1.794 | 0.4452 | 0.4498 | +0.20 |

The Cb size depends on the stage-1 OTA gain and on how far stage 2 settles under the flash, so it must be measured again when kos_ota, kos_latch or kos_flash change.

## 5. Transfer bench

The bench loads stage 1 with its latch, the stage-2 Ca sampling branch and the 40 fF wire estimate, and stage 2 with kos_flash. It runs two reset cycles and four measuring cycles (it ran three and six before), saves only the nodes that it measures, and runs with reltol 1e-3 and noopiter. Between reltol 1e-4 and 1e-3 the cancellation figure moved by 0.011% at most at any corner. Without noopiter the operating point spent 3900 iterations and 23 s in gmin and source stepping before it converged. With one reset cycle the first measured cycle was not clean (g1 and c moved by up to 3%), so two are kept. The following table gives the cost of one run, from ngspice's `rusage all` on the signoff deck, one thread.

| Corner | Accepted points | Rejected points | Iterations | CPU seconds |
|---|---|---|---|---|
| slow | 1057 | 260 | 7024 | 46 |
| typical | 1064 | 284 | 6242 | 45 |
| fast | 1003 | 257 | 5798 | 40 |

The first-cut bench took 8216 points (1772 rejected), 28809 iterations and 131 s at slow, with a single latch as the stage-2 load.

## 6. Recycling OTA and common-mode share in P2

With two kos_ota in parallel and the drawn kos_int1, the transfer bench gave b/(a g1) - 1 of 0.25% at slow and 0.46% at typical, and the fast run stopped with a timestep too small. The weights a, b and c stayed about 9% short of 2, 0.5 and 0.5, and the stage-2 output common mode at the strobe depended on the CMFB's refresh in P1, while the flash decides at the end of P2. The latches are sensitive to their input common mode: a few millivolts of stage-2 output CM error move every threshold together.

Stage 2 now has its own amplifier and CMFB:

- kos_ota2 is a recycling folded cascode. Each input device is split in two, and NMOS mirrors of gain 3 return the current of one half to the opposite folding node, so the pair gives twice the transconductance of a plain folded cascode for the same tail current and input capacitance. One kos_ota2 replaces the two kos_ota, with the same tail width.
- kos_cmfb2 shares its sense capacitors in P2, the integrating phase, so the output CM is set when the flash strobes. Its refresh level is the mean of VREFP and VREFN, taken through a PMOS from VREFP and an NMOS from VREFN, because VCMO is a mid-rail tap that the latches kick and a transmission gate at mid-rail is off at 1.08 V and slow.
- Cb is drawn 1.0% below a unit (5.69 um square), because the drawn kos_int1 gives g1 = 0.2469 to 0.2472. At 5.685 um the 40-sample spread at slow (doc/transfer_spread.rst) had a mean of -0.25% and one sample at -0.57%, so Cb went up by one 5 nm step. At 5.69 um the mean is -0.07% and the worst of 40 samples -0.39%.
- The transfer bench starts every latch decided (`.ic`). Its operating point left each latch at its metastable point, and at fast the first strobe found latch 4 and the stage-1 latch exactly balanced with both integrators in reset, where the run stopped.

The following table gives the figures of `signoff sim signoff/kosmash.toml transfer --corner C -j 1` and `signoff sim signoff/kosmash.toml stability --corner C -j 1` on this version with the bias of kos_ota.md, section 6 (kos_int1 extracted, kos_int2 schematic). ugf_int2_p2 is the stage-2 loop's unity-gain frequency in P2, and cm2 the stage-2 output CM against VCMO at the strobes of the four measured cycles, the worst of them.

| Corner | g1 | a | b | c | cancel_err_pct | cm2 at strobe | ugf_int2_p2 | pm_int2_p1 |
|---|---|---|---|---|---|---|---|---|
| slow | 0.2471 | 1.924 | 0.4752 | 0.4802 | -0.01 | -13.6 mV | 122 MHz | 65.8 deg |
| typical | 0.2472 | 1.933 | 0.4776 | 0.4822 | -0.04 | +5.5 mV | 89 MHz | 66.8 deg |
| fast | 0.2469 | 1.928 | 0.4762 | 0.4807 | +0.05 | +4.0 mV | 82 MHz | 66.9 deg |

The weights a, b and c are now 3.3% to 5.0% short together. A common loss of the three acts like a lower flash gain, which the stage-2 loop corrects in band, and the cancellation depends only on b/(a g1). The stage-2 output CM is within 14 mV of VCMO at the strobe. The flash bench drives its latches at VCMO, so that error is not in its figure, but the top bench includes it.

The transfer bench with the planted fault tests/faults/kos_int2_cb_unit.patch (both Cb drawn as plain units) gave 1.05% at slow, with the earlier bias.
