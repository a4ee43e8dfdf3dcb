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

## 3. The ramp replaced by a search

The model needs every latch threshold and the stage-1 offset in each of its runs, 33 a CI run, and the ramp took 42 s a sample at slow in CI (54 s at most). The flash bench now runs a successive-approximation search instead, in one transient at the real strobe period. After strobe n each input moves by LSB/2^(n+1) away from the side the latch chose, so strobes 1 to 8 leave it within LSB/512 (0.13 mV at slow). The model bench runs the same deck, so the row and the model read one search.

Three shortcuts were tried on the way and dropped:

- A decision taken straight from the operating point missed the threshold of latch 1 by 3 mV at slow, so strobe 0 only puts the latches into their cycling state. With alterparam and reset, each search step also cost 3.5 s.
- reltol of 1e-3 moved thresholds by up to 1.3 mV, and an ideal ladder moved threshold 1 by 1.5 mV, because the taps take real kickback. reltol stays at 1e-4 and kos_ladder stays.
- The decoder gates as transistors doubled the run time and moved no threshold by more than 3 uV at slow, so they are replaced by their input capacitance from the kit's Liberty.

Without mismatch the search and the ramp agree within the ramp's own 0.0125 LSB step at every corner (worst 0.0095, 0.0169 and 0.0024 LSB against 0.0169, 0.0167 and 0.0142 at typical, slow and fast). The search's errors are antisymmetric, while the ramp's carried its rising-ramp bias. One search takes 10 s at slow without mismatch and 17 to 30 s a sample in `signoff sim` runs at slow.
