# top testbench failures

## 1. Tone at half the intended amplitude

The first whole sign-off run drove each input with a sine of VDD/16 peak, which is 0.25 Vr differential, so the tone was at -12 dBFS instead of -6 dBFS. The run converted it with 0.13% FS tracking error at typical and 0.40% at fast. The bench now uses VDD/8 per side (0.5 Vr differential, 0.135 V per side at 1.08 V), and the plot in the README is labelled with the level that was run.

## 2. Operating point at the slow corner

At slow, 1.08 V and -40 C the power-down operating point of the whole macro failed after gmin and source stepping, and the run stopped before its first time point. A start from zero with a supply ramp stopped with a timestep too small during the ramp. A shunt of 10 Gohm on every node (ngspice option rshunt) made the operating point converge by gmin stepping. It adds about 0.1 nA a node, which is far below the currents that the top bench measures, so the powerdown bench does not use it.

## 3. Run time

The top bench is the whole macro in PSP transistors (739 MOS, 98 rppd, 93 cap_cmim) with kos_digital co-simulated, over 290 clock cycles. With a 1 ns Icarus tick it takes about 86 minutes at typical on one thread, far over the 15 minutes planned. Looser voltage and charge tolerances halved the iterations, but with vntol at 1e-4 the run stopped with a timestep too small at the PD edge at slow (30 ns) and near 0.46 us at typical. An earlier run with a 1 ps tick and the previous clock generator needed about half the iterations per nanosecond, but a 1 ps tick lets the Icarus shim report time reversals, which void the run. Which of the two changes costs the time was not separated. The extra points were later traced to ngspice forcing trtol to 1 for XSPICE devices (simulation_cost.md, section 1).

## 4. Reference span read inside the switching kick

A top run at fast gave 1.14% FS tracking error, against 0.17% at slow and 0.31% at typical. A least-squares gain fit of the band-limited output against the input gave a gain of 0.970 at fast and left 0.15% FS, so the error was a gain error. The post-processing divided the input at each CLK edge by VREFP - VREFN at that same instant. Each phase change kicks the ladder, and in the fast run the span read 639.4 mV at the rising edge against 658.9 mV from a tenth to four tenths of a period after it (596.3 mV against 600.0 mV at typical). The DAC takes its charge at the end of its phase, where the ladder has settled, so the input was scaled by a span that the converter never uses.

The post now reads the span a tenth of a period before each edge. The same three runs (`signoff sim signoff/kosmash.toml top --corner C -j 1`, kos_int1 extracted) then gave 0.15%, 0.14% and 0.14% FS tracking error and 0.43%, 0.16% and 0.35% FS early error at slow, typical and fast. A test plants a 5% dip after every edge and expects unchanged figures, and another test keeps a span 5% low throughout and expects the error to show.
