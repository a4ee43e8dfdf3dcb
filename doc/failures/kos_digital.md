# kos_digital: failures met

## 1. Co-simulated logic lost its ports on the second analysis

The first d_cosim check printed "mismatched XSPICE/co-simulator input counts: 10/0" and
"This VVP simulation has already run and can not be reused", and every output stayed at zero.

The deck held a `.tran` line and a `.control` block with `run`. In batch mode ngspice executes the
block first and then the deck's own analyses, so the transient ran twice in one process. libvvp can
run a compiled design once in each process, and the second instance found no ports.

A deck that includes the d_cosim view must run exactly one analysis. The transient is started from
the `.control` block with `tran` and has no `.tran` line, and its measures are `meas` commands
in the same block.


## 2. Time reversal reported by the Icarus shim

The first whole-macro run at typical printed "Error: time reversal" from the Icarus shim about once a clock cycle, with Icarus about 30 ps ahead of the time XSPICE asked for. XSPICE had rejected an analog step after Icarus had already advanced past an input event, and the shim reports any step back of more than one Icarus tick. Sign-off voids a run whose log holds an error, so the run gave no figures. A 100 ps tick still saw a step back of 135 ps at the slow corner.

The co-simulation image now uses a time precision of 1 ns (RTL, wrapper and the kit cell models). The shim's source releases outputs no earlier than the XSPICE time of the input that caused them, so the coarse tick should move no event. That was read in the source and not tested on its own. The 0.2 ns clock-to-output delay moved from the wrapper to the delay parameter of the d_cosim model.


## 3. Power-down current and the synchroniser clock

The powerdown bench gave 4.99 uA at fast against 5 uA. A split of the supply current by block (tb/supply_split.py on the powerdown run at fast) gave 2.31 uA in kos_digital and 1.39 uA in the CLK input buffer. kos_digital alone at fast with PD high drew 0.47 uA with CLK stopped and 2.29 uA with CLK running, so 1.8 uA was the clock of the two synchroniser flops and the clock gate, which CLK drove even in power-down.

kos_digital now stops its own clock with PD in a kit NAND2 with an inverted input, followed by an inverter, so in power-down CLK toggles one gate input and nothing else. kos_digital then drew 0.48 uA at fast with CLK running.


## 4. Place and route

- The first flow run took a relative WORK_HOME, which the flow's Makefile resolves in its own folder, so its results went there. `flow/run.sh` now makes the path absolute.
- The final report stalled in its layout-image step on the dummy loads of the clock tree (GUI-0111). The tree is now built with `-dont_use_dummy_load`, passed through CTS_ARGS with the same cluster size and buffer distance.
- The first constraint file gave synthesis a clock period of 0, because the flow reads the period from a variable named `clk_period`. The file now sets that variable.
- The kit's extraction rules hold one RC corner, so the slow and fast timing both read the same `6_final.spef`, with the 5% derate on top. The kit's Liberty corners are slow at 125 C and fast at -40 C, not the macro's -40 C and 85 C.
- flow.violations counts the router's DRC and the antenna check, both rerun on `6_final.odb` by the flow bench. A run of the kit's KLayout DRC on `6_final.gds` while the flow was set up reported 15 items, all density and fill rules, which apply to the chip. They are not counted, and that DRC is not part of the bench.
- The platform lists sg13g2_lgcp_1 as dont-use. The flow keeps the instance that the RTL places.
- The routed netlist holds 95 cells (clock tree, a hold delay cell, port buffers) against about 20 after synthesis, so the power-down current at fast rose from 2.41 to 2.67 uA. The tree lies after the power-down clock gate and stands still in power-down.
