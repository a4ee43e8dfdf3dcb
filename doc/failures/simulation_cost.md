# Simulation cost: failures met

## 1. XSPICE tightened the time step of the whole top bench

The first cut of tb/top.sp spent 20 s a clock cycle, and the co-simulated run placed about 2.5 times the time points of the same circuit without kos_digital under d_cosim. The extra points sat at the two CLK edges. They did not come from the co-simulation's data events, its tick or its bridges.

A deck of kos_clockgen alone over 50 clock cycles (typical, one thread) showed the cause. Adding any XSPICE element, even a d_inverter whose input has no driver, raised the accepted time points from 8235 to 16807 and the rejected ones from 2672 to 6959, the same figures to the last point. The same deck without any XSPICE element but with `.option trtol=1` gave exactly those figures again. ngspice sets trtol to 1 whenever the netlist holds an A device and prints "Reducing trtol to 1 for xspice 'A' devices" in the log. A `.option trtol=7` in the deck is overridden; the control variable `xtrtol` is not.

tb/top.sp now sets `xtrtol=7`, the default trtol of every other bench, in its control block. kos_digital's bridges need no tighter step than the transistors around them.

## 2. Cost of the top bench, variant by variant

Every variant below is 1.2 us of tb/top.sp at typical from power-down (about 42 clock cycles, wake-up included), one ngspice thread, with `rusage all` after `tran`. CPU a clock cycle is the analysis time over 42.2 cycles.

| Variant | Time points (rejected) | Iterations | CPU | CPU a clock cycle |
|---|---|---|---|---|
| first cut, trtol forced to 1 by XSPICE | 22541 (6367) | 81234 | 851 s | 20.2 s |
| first cut, `set xtrtol=7` | 9085 (2100) | 39392 | 268 s | 6.4 s |
| first cut, `set xtrtol=7`, trapezoidal integration | stopped at 0.2 us with a timestep too small | | | |
| present circuit (718 MOS), `set xtrtol=7` | 9425 (2219) | 40738 | 333 s | 7.9 s |

The clock generator alone takes 165 accepted points a cycle, about the same as the whole macro, because each CLK edge starts a chain of about ten kit gates whose edges the step must follow. The points of the whole macro are set by that chain, and the CPU of each point by the number of MOS (load time is 85% of the analysis time).

The present circuit has fewer MOS than the first cut (718 against 743), but stage 2 now carries 15 bootstrapped switches and kos_ota2, and its iterations cost 8.2 ms against 6.8 ms. Its row was run on 2026-12-21 from a copy of the tree with `tran` cut to 1.2 us and `rusage all` added, before the bias change of kos_ota.md, section 6.

## 3. Variants that were not kept

The following changes were each measured on the 1.2 us record and compared by CPU time only, because none of them was kept.

| Change | Effect |
|---|---|
| `set xtrtol=10` | 6% less CPU |
| `set xtrtol=15` | stopped with a timestep too small |
| `.option chgtol=3e-14` | 28% less CPU at typical, but the slow corner stopped with a timestep too small |
| `.option tmax=5n` | stopped with a timestep too small |
| the itl4, maxord and bypass options | no change |

## 4. Devices

The cost of a time point follows the number of MOS, because the PSP model costs about 4.4 us an evaluation and an rppd about 0.7 us. These device changes were made for their own blocks and lower the count:

- Each latch draws its SR stage from its own transistors instead of six kit cells (37 to 26 MOS a latch), and the flash decode is six NOR2 gates and two inverters.
- The clock generator's enable flop became a kit latch with reset and an inverter (12 MOS fewer).
- Signoff's Magic extraction splits kos_int1 into 271 fingers, and `layout/merge_fingers.py` merges parallel fingers back into 81 devices before the benches simulate it. When the cell had 267 fingers and 77 devices, the settle bench at slow gave 10.76 ns on the split netlist and 10.60 ns on the merged one.

## 5. Where it stands

A whole top run (8.27 us, 290 clock cycles) took 39.5 to 41.1 CPU-minutes at the three corners in the CI run of commit 1812fd5, and 34 to 35 in runs of the same deck with `signoff sim` before it, against a target of 20. The top bench therefore sets the wall time of CI.

The tracking figure needs 256 clock cycles after VALID, which rises on the 23rd edge, so the record now ends at 8.0 us, three edges after the last one that the figures use (about 4% fewer cycles). The band-limiting filter runs inside those 256 samples, so it needs no more. The top bench is now a command that runs the same transient and then the model's parameter runs and the model at its corner. In the CI run of commit 0536680 the transient took 31.3 to 32.1 CPU-minutes at the three corners and the parameter runs with the model 40 to 45 s more, 32.0 to 32.9 CPU-minutes a run in all, with 147.6 CPU-minutes for the whole sign-off and 36 minutes of wall time.

Three ways to a cheaper transient were tried and recorded above: the integration and tolerance options of section 3 (at most 28% less, and the slow corner then stopped with a timestep too small), fewer devices (section 4), and fewer cycles (this section). The target of 20 CPU-minutes needs about half the device evaluations of a clock cycle, which none of them reached, so the item stays listed in `signoff/pending` as `top_cost`.
