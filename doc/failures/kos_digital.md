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
