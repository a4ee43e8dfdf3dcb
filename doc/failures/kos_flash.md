# kos_flash design failures

## 1. Cost of the flash testbench

The flash row runs 40 mismatch samples a corner, and the plan gives each sample 0.75 CPU-minutes. The first cut ramped each of its seven latches through plus and minus half an LSB in 40 strobes, with 37 MOS in each latch and 16 MOS of load gates behind it. The testbench now differs in three ways:

- The latch has 26 MOS (kos_latch failures, section 6).
- Each latch is loaded as in kos_flash: an inverter for the kos_digital input, and one NOR2 input on Q and on QB (10 MOS).
- The ramp spans plus and minus 0.3 LSB in 24 strobes. The step stays at 0.025 LSB, so a threshold is still read to within 0.0125 LSB. A latch that does not flip inside its window reads as 1 LSB and fails the row, so the narrower window changes no verdict against the 0.25 LSB limit.

The following table gives one sample at slow (sample 1), from `rusage all` after the transient in ngspice on the testbench deck, schematic.

| Testbench | Time points | Rejected | Iterations | Transient, s | Total, s |
|---|---|---|---|---|---|
| first cut | 9265 | 2055 | 32908 | 85.4 | 86.9 |
| present | 5094 | 1271 | 17588 | 25.4 | 26.5 |

`signoff sim signoff/kosmash.toml flash --corner slow -j 2` used 19.7 CPU-minutes for 40 samples (0.49 a sample), and 17.4 CPU-minutes at typical. The machine ran other simulations at the same time, so the seconds vary by about 20% from run to run, while the counts do not.

## 2. Decoder device count

The thermometer to one-hot decoder used two sg13g2_buf_1 and six sg13g2_and2_1 (44 MOS). S(i) = T(i) and not T(i+1) is the NOR of TB(i) and T(i+1), so the decoder is now six sg13g2_nor2_1 and two sg13g2_inv_1 (28 MOS), and every latch output drives exactly one decoder input. With the latches, the flash falls from 303 to 210 MOS.
