* ----------------------------------------------------------------------
* kos_ladder.spice   Reference ladder with decoupling and power-down
* ----------------------------------------------------------------------

.subckt kos_ladder VDD VSS EN VREFN T2 T6 T10 T12 T14 VCMO T18 T20 T22 T26 T30 VREFP

* ----------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------

XU1   enb     EN    VDD  VSS  sg13g2_inv_1
XMP1  top     enb   VDD  VDD  sg13_lv_pmos  w=320u  l=0.3u   ng=32  as=63.8p   ad=60.8p  ps=352.8u  pd=332.2u  $ 14.8 ohm, long L for low leakage
XMN1  bottom  EN    VSS  VSS  sg13_lv_nmos  w=42u   l=0.13u  ng=6   as=10.08p  ad=7.98p  ps=58.88u   pd=44.28u  $ 14.7 ohm, minimum L leaks least in this kit

* ----------------------------------------------------------------------
* String, 64 units from VSS to VDD
* ----------------------------------------------------------------------

* end unit at VSS
XR1   bottom n1     VSS  rppd w=20u l=0.52u b=0  $ with XMN1 makes one 24.9 ohm unit

* lower segment
XR2   n1     n2     VSS  rppd w=20u l=1.65u b=0  $ 24.9 ohm, wide so the contact heads stay small
XR3   n2     n3     VSS  rppd w=20u l=1.65u b=0
XR4   n3     n4     VSS  rppd w=20u l=1.65u b=0
XR5   n4     n5     VSS  rppd w=20u l=1.65u b=0
XR6   n5     n6     VSS  rppd w=20u l=1.65u b=0
XR7   n6     n7     VSS  rppd w=20u l=1.65u b=0
XR8   n7     n8     VSS  rppd w=20u l=1.65u b=0
XR9   n8     n9     VSS  rppd w=20u l=1.65u b=0
XR10  n9     n10    VSS  rppd w=20u l=1.65u b=0
XR11  n10    n11    VSS  rppd w=20u l=1.65u b=0
XR12  n11    n12    VSS  rppd w=20u l=1.65u b=0
XR13  n12    n13    VSS  rppd w=20u l=1.65u b=0
XR14  n13    n14    VSS  rppd w=20u l=1.65u b=0
XR15  n14    n15    VSS  rppd w=20u l=1.65u b=0
XR16  n15    VREFN  VSS  rppd w=20u l=1.65u b=0

* core, VREFN to VREFP
XR17  VREFN  n17    VSS  rppd w=20u l=1.65u b=0
XR18  n17    T2     VSS  rppd w=20u l=1.65u b=0
XR19  T2     n19    VSS  rppd w=20u l=1.65u b=0
XR20  n19    n20    VSS  rppd w=20u l=1.65u b=0
XR21  n20    n21    VSS  rppd w=20u l=1.65u b=0
XR22  n21    T6     VSS  rppd w=20u l=1.65u b=0
XR23  T6     n23    VSS  rppd w=20u l=1.65u b=0
XR24  n23    n24    VSS  rppd w=20u l=1.65u b=0
XR25  n24    n25    VSS  rppd w=20u l=1.65u b=0
XR26  n25    T10    VSS  rppd w=20u l=1.65u b=0
XR27  T10    n27    VSS  rppd w=20u l=1.65u b=0
XR28  n27    T12    VSS  rppd w=20u l=1.65u b=0
XR29  T12    n29    VSS  rppd w=20u l=1.65u b=0
XR30  n29    T14    VSS  rppd w=20u l=1.65u b=0
XR31  T14    n31    VSS  rppd w=20u l=1.65u b=0
XR32  n31    VCMO   VSS  rppd w=20u l=1.65u b=0
XR33  VCMO   n33    VSS  rppd w=20u l=1.65u b=0
XR34  n33    T18    VSS  rppd w=20u l=1.65u b=0
XR35  T18    n35    VSS  rppd w=20u l=1.65u b=0
XR36  n35    T20    VSS  rppd w=20u l=1.65u b=0
XR37  T20    n37    VSS  rppd w=20u l=1.65u b=0
XR38  n37    T22    VSS  rppd w=20u l=1.65u b=0
XR39  T22    n39    VSS  rppd w=20u l=1.65u b=0
XR40  n39    n40    VSS  rppd w=20u l=1.65u b=0
XR41  n40    n41    VSS  rppd w=20u l=1.65u b=0
XR42  n41    T26    VSS  rppd w=20u l=1.65u b=0
XR43  T26    n43    VSS  rppd w=20u l=1.65u b=0
XR44  n43    n44    VSS  rppd w=20u l=1.65u b=0
XR45  n44    n45    VSS  rppd w=20u l=1.65u b=0
XR46  n45    T30    VSS  rppd w=20u l=1.65u b=0
XR47  T30    n47    VSS  rppd w=20u l=1.65u b=0
XR48  n47    VREFP  VSS  rppd w=20u l=1.65u b=0

* upper segment
XR49  VREFP  n49    VSS  rppd w=20u l=1.65u b=0
XR50  n49    n50    VSS  rppd w=20u l=1.65u b=0
XR51  n50    n51    VSS  rppd w=20u l=1.65u b=0
XR52  n51    n52    VSS  rppd w=20u l=1.65u b=0
XR53  n52    n53    VSS  rppd w=20u l=1.65u b=0
XR54  n53    n54    VSS  rppd w=20u l=1.65u b=0
XR55  n54    n55    VSS  rppd w=20u l=1.65u b=0
XR56  n55    n56    VSS  rppd w=20u l=1.65u b=0
XR57  n56    n57    VSS  rppd w=20u l=1.65u b=0
XR58  n57    n58    VSS  rppd w=20u l=1.65u b=0
XR59  n58    n59    VSS  rppd w=20u l=1.65u b=0
XR60  n59    n60    VSS  rppd w=20u l=1.65u b=0
XR61  n60    n61    VSS  rppd w=20u l=1.65u b=0
XR62  n61    n62    VSS  rppd w=20u l=1.65u b=0
XR63  n62    n63    VSS  rppd w=20u l=1.65u b=0

* end unit at VDD
XR64  n63    top    VSS  rppd w=20u l=0.51u b=0  $ with XMP1 makes one 24.9 ohm unit

* ----------------------------------------------------------------------
* Decoupling, 2.5 pF on each end
* ----------------------------------------------------------------------

* With 10 pF the ends recovered from the Cs1 kick with a 2.5 ns time
* constant (about 220 ohm and 11 pF), which set the last decade of the
* first integrator's settling at slow. 2.5 pF takes a larger kick and is
* back within 0.1% of the span in under 5 ns.
XC1  VREFP  VSS  cap_cmim  w=41u  l=41u  $ 2.5 pF, under the 5625 um2 device limit
XC5  VREFN  VSS  cap_cmim  w=41u  l=41u

CVREFP  VREFP  VSS  30f  $ wire estimate
CVREFN  VREFN  VSS  30f  $ wire estimate
CVCMO   VCMO   VSS  20f  $ wire estimate

.ends kos_ladder
