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

The clock generator alone takes 165 accepted points a cycle, about the same as the whole macro, because each CLK edge starts a chain of about ten kit gates whose edges the step must follow. The points of the whole macro are set by that chain, and the CPU of each point by the number of MOS (load time is 85% of the analysis time).

## 3. Power-down current and the synchroniser clock

The powerdown bench gave 4.99 uA at fast against 5 uA. A split of the supply current by block (tb/supply_split.py on the powerdown run at fast) gave 2.31 uA in kos_digital and 1.39 uA in the CLK input buffer. kos_digital alone at fast with PD high drew 0.47 uA with CLK stopped and 2.29 uA with CLK running, so 1.8 uA was the clock of the two synchroniser flops and the clock gate, which CLK drove even in power-down.

kos_digital now stops its own clock with PD in a kit NAND2 with an inverted input, followed by an inverter, so in power-down CLK toggles one gate input and nothing else. kos_digital then drew 0.48 uA at fast with CLK running.
