# Real-number model: failures met

## 1. Parameter decks

The model takes its parameters from short decks at the corner and mismatch sample of its run. The following shortcuts were tried and dropped, each because it moved a parameter more than the error it was meant to measure.

| Shortcut | Effect |
|---|---|
| transfer deck with the seven latches as the R-C model of a decided latch | a moved by -1.8% |
| the same with the R-C model of a latch in reset | a moved by +2.1% |
| one latch instance with m=7 in the transfer deck | a moved by +0.58% |
| transfer from the operating point without a reset cycle, or with half a cycle | g1 moved by -0.2% and c by +1% |
| ideal clock phases in place of kos_clockgen in the transfer deck | no saving (37.4 s against 38.6 s) |
| voltage probe alone for the loop gain in P2 | unity-gain crossing at 403 MHz against 261 MHz with both probes |
| noopiter in the OTA deck | an operating point at typical converged with the bias off |
| 1 MH chokes to hold the OTA outputs, as the stability bench does | the slew transient stopped with a timestep too small in 3 of 5 runs |
| 10 Gohm on the CMFB control node | leakage of the open CMFB switches moved it; 1 Mohm is used |
| the seven stage-2 latches lumped as m=7 or three groups in the OTA deck | tau2 moved by 6% and 3.6% |
| stepping the OTA input directly for the slew rate | the slope moved by 10% from a 0.3 V to a 0.6 V step in stage 1 |

The transfer deck keeps the circuit and the cycle sequence of the transfer bench with one reset cycle instead of two, plain sources for the control buffers and trtol of 20. Its weights are within 0.04% of the bench's. `c` is a built-in constant of ngspice, so the DAC weight is called `cdac` in the deck.

## 2. Operating point of the OTA deck at one mismatch sample

In the CI run of commit 73524ae the model bench failed at slow, mismatch sample 8: the OTA deck's operating point failed in gmin and source stepping, and ngspice fell back to a transient operating point, which the parameter runs reject because it can leave latches undecided. The eight latches that load the two integrators in that deck hold their SR stages in a bistable state with the strobe low. A `.nodeset` now starts every SR stage decided (Q low, QB at VDD). The same deck of that sample then converged in dynamic gmin stepping with no transient fallback, and gave 50.9 and 51.6 dB of gain and 0.59 and 1.24 ns for tau1 and tau2. In the next CI run (commit 32eed29) that start failed in the same way at slow, sample 10, which had converged without it. The two start states were then run on four decks: at the nominal slow corner and at typical, sample 1, both converged to the same operating point (tau2 identical, the gains within 1e-6 of each other), while at slow, samples 8 and 10, each converged where the other fell back. The parameter run now retries a deck without its `.nodeset` when the first operating point falls back to a transient one, and keeps the first log beside the second. A shunt of 10 Gohm on every node (`rshunt`) also made both samples converge from either start, but it moved tau2 by 6% and the gain by 2.5% against the runs without it, so it was not kept. Its cause was not traced.

## 3. Stage-2 slew rate

The stage-2 slew figure is the steepest output slope after a plate step near the largest one in operation. A 1.5 times larger step raises that slope by 28%, so stage 2 is still nearly linear at that size, and the model clips larger steps at this slope. For stage 1 the same test raises the slope by only 2.5%, so stage 1 really slews.

## 4. Icarus

- Icarus 12 cannot read a line into a string with `$fgets`, so the model needs Icarus 13.
- In Icarus 13 a `case` on strings crashes vvp, so parameter names are matched in an if-chain, and a loop over the bits of T took twice as long as `$countones`.

## 5. Resolution of one sweep

The quantization error of this loop is tonal, so the SNDR of one 8192-sample record moves by 0.3 to 0.6 dB rms with the tone's phase. The model bench averages four phases at every amplitude, and the known-answer tests use 65536-sample records.
