# kos_latch design failures

## 1. Hysteresis from the SR latch

The first cut drove the NAND SR latch straight from the StrongARM output nodes (outp, outn). With 1 mV of input the comparator kept its previous decision, and a slow ramp showed a threshold more than 3 mV off, always in the direction of the stored state.

The input capacitance of a kit NAND2 input depends on the other input. When that input is high the series NMOS below is on and the gate sees the channel, so the output node on the side that held a one was loaded more than the other and fell later. The stored state fed back into the next decision.

Both output nodes then drove a kit buffer (sg13g2_buf_1), whose input load does not depend on the latch state. The ramp threshold at typical moved to within 0.1 mV of zero. The present cell keeps that isolation with an inverter of the same size drawn in the cell (section 6).

## 2. Kickback error set by the source impedance

In the flash bench the outer latches (1 to 3 and 5 to 7) never flipped inside their plus and minus half-LSB ramps, while latch 4 was correct. A single latch with its reference gates on 150 ohm and its input gates on 300 ohm and 300 fF showed more than 10 mV of error at the latch-1 threshold, and none when both pairs had the same source network.

The tail node rises to about 0.58 V during reset through subthreshold current and falls to ground at the strobe. Each input device then pulls gate charge in proportion to its own overdrive, so the gate above the common mode takes more charge than the one below it (about Cox W L times the reference difference). Each side of the latch holds one input gate and one reference gate, and the resulting gate dips cancel only if the input and reference pins have the same impedance during the decision.

Every gate of both pairs was put behind the same filter inside the cell (1 kohm rppd in series, 500 fF cap_cmim to VSS), so the kick charge lands on equal local capacitors whatever drives the pin. The latch-1 error with mismatched sources fell to 0.5 mV and the flash bench met at typical. The four capacitors added about 1300 um2 to each latch.

## 3. Filter capacitors loaded the stage-2 integrator

The 500 fF gate filters put seven 500 fF capacitors behind 1 kohm on each stage-2 output, which is 3.5 pF against a 200 fF integrating capacitor. The capacitors were cut to 100 fF (signoff sim, flash, typical). The worst threshold error at typical rose from 0.06 to 0.19 LSB, with a pattern that grows with the reference difference (latch 1 at +0.19 LSB, latch 7 at -0.18 LSB). The stage-2 output still carried about 0.77 pF behind 143 ohm, and the stability bench gave a 29 MHz loop bandwidth for stage 2 in P2. Sections 4, 5 and 7 deal with both.

## 4. Thresholds compressed by the common-mode kick

The compression was there with mismatch off. The following table gives the threshold errors of the first cut from `signoff sim signoff/kosmash.toml flash --corner typical --samples 0` (schematic, 40-strobe ramp of that time).

| Latch | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| Error, LSB | +0.19 | +0.14 | +0.09 | -0.01 | -0.08 | -0.16 | -0.18 |

Waveforms at the latch-1 threshold (ngspice on the same deck, typical, no mismatch draw) showed gate dips of 100 to 150 mV within 0.4 ns of the strobe. The 14.4 um2 input gate holds more charge than its 100 fF filter capacitor, and the 1 kohm filter has a 0.1 ns time constant against a 0.4 ns decision, so the charge came from the pins. The bench's input pins hold it on their 300 fF, while the ladder taps carry the kick of all seven latches at once (tap T22 fell by 105 mV and was still 4 mV low 12 ns later). At the decision the reference common mode therefore sat well below the input common mode. With one shared tail in strong inversion the threshold scales with the ratio of the two pairs' overdrives, so that common-mode difference became a gain error on every threshold. The first cut with the input common mode 20 mV above the ladder's did not flip inside its plus and minus half-LSB window at latches 1 and 7 at slow, and latch 2 was 0.44 LSB off.

Three changes remove it:

- Each pair has its own tail. Pair A compares INP with REFP and pair B compares REFN with INN, so both pairs are balanced at the threshold, and a common-mode difference between input and reference enters only through the difference of their transconductances. Weak-inversion tails alone, still shared, left +0.09 LSB at latch 2 and a 3.8 ns decision at typical.
- The tails are narrow (0.4/0.2 um), so the input pairs start the decision in weak inversion and the tails fall slowly (0.3 and 0.5 V, 0.3 ns after the strobe at the latch-1 threshold, typical). Section 5 gives what this does for the spread.
- The filter resistors are 15 kohm. The gates still dip by up to 150 mV within 1 ns of the strobe, but the charge now comes from the gate node and its 50 fF, which is the same for an input and a reference gate at the same voltage, and the pin supplies little of it. With 10 kohm the outer latches kept 0.04 LSB of compression at slow on a 0.1 LSB ramp (0.0083 LSB a strobe), and with 15 kohm 0.02 LSB. The gates are back within 1 mV of their pins before the next strobe.

The following table gives the present cell with mismatch off (ngspice on tb/flash.sp with the corner's models and no mismatch draw, schematic). The errors are within one ramp step (0.025 LSB) except where the common mode is moved.

| Case | Corner | Worst error, LSB | Decision, ns |
|---|---|---|---|
| bench as written | typical | 0.017 | 2.20 |
| bench as written | slow | 0.017 | 3.18 |
| bench as written | fast | 0.014 | 1.83 |
| input source 1 ohm, 1 fF | slow | 0.017 | 3.22 |
| input source 1 kohm, 300 fF | slow | 0.016 | 3.19 |
| input common mode 20 mV above VCMO | typical | 0.083 | 2.33 |
| input common mode 20 mV above VCMO | slow | 0.19 | 3.15 |

The threshold still depends on the common mode, most at slow, where the low pair of an outer latch has its gates 0.1 V below the NMOS threshold and carries less current than the high pair. Stage 2 must hold its output common mode at VCMO within about 5 mV to keep this term under 0.05 LSB.

## 5. Threshold spread from the cross-coupled pair

The first cut's spread was 4.5 mV per latch. Series offset sources on single devices (latch-1 threshold, typical, mismatch off) gave the following input-referred weights: 0.45 for the input device at the low gate, more than 1.2 for the one at the high gate, 0.65 for the cross-coupled NMOS, 0.1 for the cross-coupled PMOS and 0.05 for the output precharge device. The cross-coupled NMOS (0.8 um2, 4.4 mV sigma) alone made about 4 mV. The drains collapsed within 0.1 ns of the strobe, so the input devices were in triode when that pair decided.

In weak inversion the inputs build more gain before the cross-coupled pair takes over. With 0.3/0.2 um tails the weights at slow were 0.7 and 1.3 for the two pairs at latch 1, 1.0 for both at latch 4, and 0.3 for the cross-coupled NMOS, which was enlarged to 3.2 um2 (2.2 mV). Over 10 samples at slow with 14.4 um2 inputs, the spread was 2.1 mV with mismatch only in the four input devices and 1.0 mV with mismatch everywhere else. Those inputs still gave 3.03 mV at latch 4 at typical over 40 samples, so they were enlarged to 19.2 um2 (0.9 mV).

The following table gives the present cell from `signoff sim signoff/kosmash.toml flash --corner slow -j 2` and the same at typical (schematic, 40 samples). The spread includes the ramp step, which adds about 0.5 mV in quadrature.

| Latch | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| Mean at slow, LSB | +0.021 | +0.017 | +0.005 | +0.007 | -0.001 | -0.007 | -0.015 |
| Sigma at slow, mV | 1.93 | 1.68 | 2.06 | 2.59 | 1.95 | 2.34 | 2.49 |
| Mean at typical, LSB | +0.010 | +0.010 | +0.004 | +0.007 | -0.001 | +0.001 | -0.006 |
| Sigma at typical, mV | 2.25 | 2.04 | 2.47 | 2.81 | 2.17 | 2.51 | 2.69 |

The worst error is 0.092 LSB at slow (sample 33) and at typical (sample 33). The slowest decision is 3.72 ns at slow. Latch 4 also stands for the stage-1 quantizer, whose 3-sigma offset is then 7.8 mV at slow and 8.4 mV at typical.

## 6. Device count and power-down leakage

The SR stage of six kit cells (24 MOS) is now two inverters and two NOR gates drawn in the cell (12 MOS), and the second tail adds one device, so a latch has 26 MOS instead of 37. The NOR outputs drive Q and QB directly, and the inverters keep outp and outn free of any state-dependent load. With the stage-1 loads on Y1 and Y1B (kos_int1 decode gates, kos_int2 level switches, a kos_digital input and 30 fF of wire), Y1 settles 3.5 ns after the strobe at slow with 1 mV of input.

In power-down the strobe is low, so every precharge device is on and the tails carry the leakage of the whole stack. Long-channel NMOS leak most in this kit. Tails of 0.7/1 um leaked 17 nA a latch at fast, and 0.13 um PMOS in the SR stage another 13 nA. The tails are now 0.4/0.2 um and the SR PMOS 0.3 um long. The powerdown bench at fast (ngspice on tb/powerdown.sp with ammeters in each block's supply, the other blocks as committed) gives 98 nA for kos_flash and 11 nA for the stage-1 latch, against 429 nA and 55 nA for the first cut. The macro falls from 4.99 to 4.62 uA. The rest is outside the latches: kos_digital draws 2.31 uA, the CLK input buffer 1.39 uA and kos_clockgen 0.48 uA.

## 7. Input load on stage 2

Each input pin is 15 kohm rppd (1 by 56.5 um) into 50 fF cap_cmim (5.7 by 5.7 um) and the gate of a 32/0.6 um NMOS in four fingers. The following table gives the capacitance that one pin presents at 29 MHz, from an ac run on a single latch at typical with its pins within 0.1 V of mid-rail, against the first cut (1 kohm, 100 fF, 24/0.6 um gate).

| Strobe | First cut, fF | Present, fF |
|---|---|---|
| low (reset, while stage 2 settles in P2) | 136 | 95 |
| high (decision held, P1) | 269 | 178 |

Seven latches thus load each stage-2 output with about 0.66 pF in P2, against 0.95 pF before.
