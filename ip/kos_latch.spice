* ----------------------------------------------------------------------
* kos_latch.spice   StrongARM comparator with SR output latch
* ----------------------------------------------------------------------

.subckt kos_latch VDD VSS INP INN REFP REFN CLK Q QB

* ----------------------------------------------------------------------
* Gate filters
* ----------------------------------------------------------------------

* The strobe kick must come from the local capacitor, not from the pin.
* With 15 kohm in series, the pin's own impedance (ladder tap or
* integrator output) no longer sets the threshold. The filter settles
* with a 1.4 ns time constant in the reset phase, where the gate is
* weakly inverted.
XRA  INP   ginp   VSS  rppd      w=1u     l=56.5u  b=0  $ 15 kohm, isolates the pin during the decision
XRB  INN   ginn   VSS  rppd      w=1u     l=56.5u  b=0  $ matches XRA
XRC  REFP  grefp  VSS  rppd      w=1u     l=56.5u  b=0  $ matches XRA
XRD  REFN  grefn  VSS  rppd      w=1u     l=56.5u  b=0  $ matches XRA
XCA  ginp   VSS        cap_cmim  w=5.7u   l=5.7u        $ 50 fF, holds the kick charge
XCB  ginn   VSS        cap_cmim  w=5.7u   l=5.7u        $ matches XCA
XCC  grefp  VSS        cap_cmim  w=5.7u   l=5.7u        $ matches XCA
XCD  grefn  VSS        cap_cmim  w=5.7u   l=5.7u        $ matches XCA

* ----------------------------------------------------------------------
* Evaluation stage
* ----------------------------------------------------------------------

* Pair A compares INP with REFP and pair B compares REFN with INN, each
* on its own tail. Both pairs then sit at balance at the threshold, so a
* common-mode step between the input and the reference moves the outer
* thresholds far less than with one shared tail.

* tails
XMTA  taila   CLK    VSS    VSS  sg13_lv_nmos  w=0.4u  l=0.2u  ng=1  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   $ weak inversion in the pairs, short L leaks least
XMTB  tailb   CLK    VSS    VSS  sg13_lv_nmos  w=0.4u  l=0.2u  ng=1  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u   $ matches XMTA

* input pairs, summed at the drains
XM1   drainp  ginp   taila  VSS  sg13_lv_nmos  w=32u   l=0.6u  ng=4  as=8.48p   ad=6.08p   ps=50.1u   pd=33.5u   $ 19.2 um2, 0.9 mV Vth sigma
XM4   drainn  grefp  taila  VSS  sg13_lv_nmos  w=32u   l=0.6u  ng=4  as=8.48p   ad=6.08p   ps=50.1u   pd=33.5u   $ matches XM1
XM2   drainp  grefn  tailb  VSS  sg13_lv_nmos  w=32u   l=0.6u  ng=4  as=8.48p   ad=6.08p   ps=50.1u   pd=33.5u   $ matches XM1
XM3   drainn  ginn   tailb  VSS  sg13_lv_nmos  w=32u   l=0.6u  ng=4  as=8.48p   ad=6.08p   ps=50.1u   pd=33.5u   $ matches XM1

* regenerative pair
XM5   outp    outn   drainp  VSS  sg13_lv_nmos  w=8u  l=0.4u  ng=2  as=2.72p   ad=1.52p   ps=17.4u   pd=8.76u   $ 3.2 um2, reaches the input at a weight of 0.3
XM6   outn    outp   drainn  VSS  sg13_lv_nmos  w=8u  l=0.4u  ng=2  as=2.72p   ad=1.52p   ps=17.4u   pd=8.76u   $ matches XM5
XM7   outp    outn   VDD     VDD  sg13_lv_pmos  w=4u  l=0.2u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ regeneration speed
XM8   outn    outp   VDD     VDD  sg13_lv_pmos  w=4u  l=0.2u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   $ matches XM7

* precharge
XM9   outp    CLK    VDD   VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ resets within the low phase
XM10  outn    CLK    VDD   VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ matches XM9
XM11  drainp  CLK    VDD   VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ clears drain memory
XM12  drainn  CLK    VDD   VDD  sg13_lv_pmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ matches XM11

Coutp  outp  VSS  2f  $ wire estimate
Coutn  outn  VSS  2f  $ wire estimate

* ----------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------

* outp and outn each drive one inverter, whose input load is the same at
* every decision. A latch gate on these nodes would load them by its
* stored state and turn it into hysteresis.
XM13  setp    outp   VDD   VDD  sg13_lv_pmos  w=0.84u  l=0.3u   ng=1  as=0.286p  ad=0.286p  ps=2.36u  pd=2.36u  $ sg13g2_buf_1 input width, 0.3 um against leakage
XM14  setp    outp   VSS   VSS  sg13_lv_nmos  w=0.55u  l=0.13u  ng=1  as=0.187p  ad=0.187p  ps=1.78u  pd=1.78u  $ sg13g2_buf_1 input width
XM15  setn    outn   VDD   VDD  sg13_lv_pmos  w=0.84u  l=0.3u   ng=1  as=0.286p  ad=0.286p  ps=2.36u  pd=2.36u  $ matches XM13
XM16  setn    outn   VSS   VSS  sg13_lv_nmos  w=0.55u  l=0.13u  ng=1  as=0.187p  ad=0.187p  ps=1.78u  pd=1.78u  $ matches XM14

* QB = NOR(setp, Q)
XM17  qbstack setp   VDD      VDD  sg13_lv_pmos  w=2u     l=0.3u   ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  $ 0.3 um leaks an eighth, Y1 follows the set pulse within 1.1 ns at slow
XM18  QB      Q      qbstack  VDD  sg13_lv_pmos  w=2u     l=0.3u   ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  $ matches XM17
XM19  QB      setp   VSS      VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  as=0.252p  ad=0.252p  ps=2.16u  pd=2.16u  $ sg13g2_nor2_1 width
XM20  QB      Q      VSS      VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  as=0.252p  ad=0.252p  ps=2.16u  pd=2.16u  $ matches XM19

* Q = NOR(setn, QB)
XM21  qstack  setn   VDD      VDD  sg13_lv_pmos  w=2u     l=0.3u   ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  $ matches XM17
XM22  Q       QB     qstack   VDD  sg13_lv_pmos  w=2u     l=0.3u   ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  $ matches XM17
XM23  Q       setn   VSS      VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  as=0.252p  ad=0.252p  ps=2.16u  pd=2.16u  $ matches XM19
XM24  Q       QB     VSS      VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  as=0.252p  ad=0.252p  ps=2.16u  pd=2.16u  $ matches XM19

Csetp  setp  VSS  1f  $ wire estimate
Csetn  setn  VSS  1f  $ wire estimate
CQ     Q     VSS  2f  $ wire estimate
CQB    QB    VSS  2f  $ wire estimate

.ends kos_latch
