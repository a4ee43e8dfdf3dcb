=====================================================
kosmash: 1-1 cascade sigma-delta modulator, datasheet
=====================================================

1. Description
==============

kosmash is a fully differential switched-capacitor sigma-delta modulator
macro for the receive path of an ADSL modem, in IHP SG13G2 at 1.2 V. It
samples at 35.2 MHz and converts a 1.1 MHz band (oversampling ratio 16).
The loop is a 1-1 cascade. A first-order stage with a single-bit StrongARM
quantizer feeds its quantization error to a first-order stage with a 3-bit
flash. The cancellation filter of the modem's front end removes the stage-1
error, so the output carries the stage-2 error with second-order shaping.
The error of the 3-bit DAC enters at stage 2 and is first-order shaped, so
the rppd ladder that serves as the DAC needs no calibration.

The macro is built from hand-written SPICE subcircuits on the kit's sg13_lv
MOS, cap_cmim and rppd devices. The wake-up sequencer and the output
register (kos_digital) are synthesisable SystemVerilog, placed and routed
with the kit's standard cells. The first integrator (kos_int1) is drawn and
extracted.

The block diagram is shown below.

.. code-block:: text

                 +-------- kos_ladder (VREFP, VREFN, VCMO, DAC and threshold taps) ---------+
                 |                  |                               |                      |
     INP/INN --> kos_int1 --V1--+-> kos_latch --Y1--+--------------------> kos_digital --> D1
       (Cs1, Ci1, boot switches)|                   |                     (sync, wake-up,  D2[2:0]
                 ^              +-> kos_int2 --V2--> kos_flash --T[7:1]-->  output register) VALID
                 |                  (Ca, Cb, Cc, Ci2)   |  S[7:0]              |
                 +------ Y1 (DAC) ----------^           +--> Cc tap select     |
                                                                               |
     CLK --> kos_clockgen (P1, P2, early phases, STROBE) <--- CLK_EN ----------+
     IREF -> kos_bias (OTA biases, VCMI)                 <--- BIAS_EN, INT_RST -+

The loop equations, with each quantizer gain chosen for a unity-gain noise
transfer in its own loop, are

.. code-block:: text

    V1[n+1] = V1[n] + g1 (X[n] - Y1[n])                 Y1[n] = sign V1[n]
    V2[n+1] = V2[n] + a V1[n] - b Y1[n] - c Y2[n]        Y2[n] = Q3(k V2[n])

with g1 = 0.25, a = 2, b = 0.5, c = 0.5 and k = 2. The coefficients follow
the cancellation relations of the cascade (b = a g1, k c = 1, d k a g1 = 1,
with d = 1), as given by F. Medeiro et al., "Practical considerations for
the design of cascade multi-bit high-frequency sigma-delta modulators",
ICECS 1998, Section 2.

2. Pins
=======

The following table lists the pins of kos_modulator.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground
   * - INP, INN
     - analog in
     - differential input, common mode VDD/2, full scale a differential
       peak of Vr = VDD/2
   * - CLK
     - in
     - sampling clock, 35.2 MHz. CLK high is the integrating phase P2
   * - IREF
     - analog in
     - 10 uA reference current into the macro, from its own source
   * - PD
     - in
     - power-down, active high, asynchronous
   * - D1
     - out
     - stage-1 code, registered on the rising CLK edge
   * - D2[2:0]
     - out
     - stage-2 code 0 to 7, registered on the rising CLK edge
   * - VALID
     - out
     - high while D1 and D2 are valid, after the wake-up sequence

3. Operating conditions
=======================

The following table gives the conditions over which the characteristics
of section 4 are specified.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - CLK frequency
     -
     - 35.2 MHz
     - 35.2 MHz
   * - IREF
     -
     - 10 uA
     -
   * - Input common mode
     -
     - VDD/2
     -
   * - Input amplitude, largest stable
     -
     -
     - -1 dBFS

The corners of the sign-off are typical (tt, 1.2 V, 27 C), slow (ss,
1.08 V, -40 C, worst-case resistors and capacitors) and fast (ff, 1.32 V,
85 C, best-case resistors and capacitors).

4. Electrical characteristics
=============================

The following table gives every row of the sign-off at each corner, from
the CI run of commit 8bb0c41 (2026-12-22). The last column says what was simulated. "kos_int1 extracted"
means the drawn first integrator as extracted from its layout (wiring
capacitance, parallel fingers merged), with every other block as its
schematic with junction areas and wire estimates. The model's parameters
come from block runs of the same bench at the same corner and mismatch
sample. Rows with samples give the range over their mismatch samples.

.. include:: datasheet/characteristics.rst

The integrator noise (``noise.noise_dbfs``) is an estimate from .noise on
the first integrator's networks in P1 and P2, because ngspice has no
periodic noise analysis and its devices are silent in transient.

5. SNDR against input amplitude
===============================

The plot below shows the SNDR in the 1.1 MHz band against the input
amplitude, from the real-number model with each mismatch sample's
parameters at the corner with the lowest peak (the CI run of commit 8bb0c41 (2026-12-22)). The tone lies
at bin 61 of 8192 (262 kHz), so its third harmonic stays in band. Each
point averages four records of the tone at different phases, because the
quantization error of this loop is tonal.

The model follows the loop equations of section 1 one clock a step. It
takes the branch weights from a transfer run, the leakage of each
integrator from its OTA's DC gain, the slew loss from the OTA's bandwidth
and slew rate, the stage-1 latch offset and the seven flash thresholds
from a threshold search, the eight DAC levels from the ladder taps, and
the input-referred noise of the first integrator from .noise (an
estimate), all at the corner and mismatch sample of its run. The transfer
run simulates kos_int1 as extracted. The OTA and noise runs rebuild each
integrator's P2 network from the schematic OTA, as the stability and noise
benches do. On the top bench's own input it agrees with the transistors on
the gain at the tone within ``top.gain_error_db`` of section 4.

.. image:: datasheet/sndr_amplitude.png

Stage 2 overloads near 0 dBFS, because the stage-1 error reaches Vr while
the last DAC level is 7/8 Vr. The largest stable input is therefore given
as -1 dBFS.

6. Output spectrum
==================

The plot below shows the spectrum of the cancelled output at the SNDR
peak of the worst sample in section 5 (model, Hann window, 8192 samples).
The level is the power in each bin against a full-scale sine.

.. image:: datasheet/spectrum.png

7. First-integrator settling
============================

The plot below shows the differential output of the drawn first
integrator, extracted, after a full-scale step at the start of P2, at
slow (ss, 1.08 V, -40 C), from the settle bench of the CI run of commit 8bb0c41 (2026-12-22). The lower
panel gives the distance from the final value in percent of the step, with
the 0.1% line dashed and 12 ns dotted.

.. image:: datasheet/settle.png

8. Wake-up
==========

PD high holds BIAS_EN, CLK_EN and VALID low and INT_RST high. On PD
release, kos_digital brings the release through a two-flop synchronizer and
then counts clock cycles as the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Cycles
     - Event
   * - Synchronizer
     - 2
     - BIAS_EN and CLK_EN rise together. Biases, ladder and clock phases
       start, and the common-mode loops refresh while the integrators are
       held in reset
   * - Bias wait (N_BIAS)
     - 16
     - INT_RST falls and both integrators start from zero
   * - Flush (N_FLUSH)
     - 4
     - VALID rises with the first valid code pair
   * - Total
     - 22
     - 625 ns at 35.2 MHz

The plot below shows a wake-up at typical on transistors (top bench of
the CI run of commit 8bb0c41 (2026-12-22)). ``top.wake_ns`` is measured from the PD crossing at VDD/2 to
VALID and is given at every corner in section 4.

.. image:: datasheet/wakeup.png

9. Power
========

The supply power while converting is ``top.power_mw`` in section 4. The
following table gives the supply current by block at typical, from
``tb/supply_split.py``, which reran the deck of the typical top run of the
CI run of commit 8bb0c41 (2026-12-22) to 1200 ns with a supply probe on
each block and averaged from 640 ns to 1200 ns (transistors, kos_int1
extracted). kos_digital is co-simulated as RTL there, so its own current is
not in the table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Current (uA)
     - Power (mW)
   * - kos_int2
     - 1013
     - 1.22
   * - kos_ladder
     - 759
     - 0.91
   * - kos_int1
     - 359
     - 0.43
   * - kos_bias
     - 143
     - 0.17
   * - kos_flash
     - 115
     - 0.14
   * - kos_clockgen
     - 56
     - 0.07
   * - kos_latch (stage 1)
     - 17
     - 0.02
   * - output and control buffers, CLK input buffer
     - 2.3
     - 0.003
   * - whole macro at the supply pin
     - 2464
     - 2.96

10. Power-down current
======================

The supply current in power-down, with CLK and IREF running and IREF from
its own source, is ``powerdown.idd_ua`` in section 4 (transistors, fast,
1.32 V, 85 C). kos_digital is its routed kit-cell netlist there, with the
clock tree and hold buffers of the flow, which lie after its power-down
clock gate. The following table gives the current by block, from
``tb/supply_split.py``, which reran the deck of the powerdown run of
the CI run of commit 8bb0c41 (2026-12-22) with a supply probe on each block and averaged over its second
and third clock cycles. The block probes add up to 2.75 uA against
2.71 uA at the supply pin.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Block
     - Current (uA)
   * - CLK input buffer
     - 0.89
   * - kos_digital (routed)
     - 0.74
   * - kos_clockgen
     - 0.47
   * - kos_int2
     - 0.19
   * - kos_ladder
     - 0.13
   * - output and control buffers
     - 0.13
   * - kos_flash
     - 0.10
   * - kos_int1
     - 0.06
   * - kos_bias
     - 0.03
   * - kos_latch (stage 1)
     - 0.01

11. Clock and power-down order
==============================

P2 (integration) is the CLK-high phase and P1 (sampling) the CLK-low
phase, with about 0.5 ns of non-overlap between them. Both phases must keep
12 ns for the integrators to settle. The following table gives the CLK duty
cycle range (CLK high time over the period, at 35.2 MHz) for which each
phase keeps 12 ns, from the clockgen bench (schematic), which ``make datasheet``
ran with ``signoff sim`` at each corner on the circuit of commit 8bb0c41.

.. include:: datasheet/clock.rst

The order of PD and CLK must be kept as follows.

- PD must be high at power-up, and must be raised before CLK stops.
- CLK must be running before PD falls. kos_digital counts the wake-up on
  CLK, so a clock that starts late only delays VALID, but a clock stopped
  while PD is low leaves VALID high over a stale state.
- A PD pulse shorter than a clock cycle resets the sequence like a long
  one. The sequencer bench checks both, and CLK stopped in power-down.

12. Cancellation filter
=======================

The cancellation filter belongs to the modem's front end and is delivered
in Python (``kosmash.cancel``). With the codes D1 (0 or 1) and D2 (0 to 7)
of the same strobe, the cancelled output in units of Vr is

.. code-block:: text

    8 Y / Vr = 8 (2 D1 - 1) z^-1 + (1 - z^-1) (2 D2 - 7)

The weights 8 and 1 are powers of two. The filter starts at the first
sample after VALID, with the code pair of the sample before VALID as its
state. Y then equals the input two clocks earlier plus the stage-2
quantization error with second-order shaping.

13. Layout
==========

The first integrator (kos_int1) is drawn in Magic Tcl from the kit's device
generators: the OTA, the CMFB and a common-centroid array of cap_cmim units
for Cs1 and Ci1. Signoff's own checks of the drawn cell (``signoff/kos_int1.toml``,
the CI run of commit 8bb0c41) found no DRC violation and an LVS match, and its Magic
extraction (wiring capacitance only, parallel fingers merged) is what every
bench with "kos_int1 extracted" in section 4 simulates. The bounding box is
23805 um2. The plot below shows the layout.

.. image:: kos_int1_layout.png

14. Open items
==============

Every row of the specification is met at every corner it names. The
following table lists what is not met, with where it is recorded.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - Figure
     - Record
   * - OTA DC gain of 60 dB, extracted (stretch row)
     - 49.9 to 51.2 dB in the CI run of commit 8bb0c41 (2026-12-22)
     - A single folded cascode does not reach it at these supplies
       (``doc/failures/kos_ota.md``, section 5)
   * - Settling at ss, 85 C, 1.08 V, outside the specified slow corner
     - 12.75 ns against 12 ns (``make crossings``)
     - ``doc/crossings.rst`` and ``doc/failures/kos_ota.md``, section 6
   * - Noise estimate at 85 C and 1.08 V, outside the specified corners
     - -71.8 and -72.5 dBFS against the -73 dBFS of the own row
       (``make crossings``)
     - ``doc/crossings.rst``
   * - CPU time of one top bench run
     - 23.7 to 25.7 CPU-minutes against the plan's 20
     - ``doc/failures/simulation_cost.md``
