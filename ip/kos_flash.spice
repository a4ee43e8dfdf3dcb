* ----------------------------------------------------------------------
* kos_flash.spice   Three-bit flash with one-hot decoder
* ----------------------------------------------------------------------

.subckt kos_flash VDD VSS INP INN R10 R12 R14 R16 R18 R20 R22 CLK
+ T1 T2 T3 T4 T5 T6 T7 S0 S1 S2 S3 S4 S5 S6 S7

* ----------------------------------------------------------------------
* Comparators
* ----------------------------------------------------------------------

XL1  VDD VSS INP INN R10 R22 CLK T1 TB1  kos_latch
XL2  VDD VSS INP INN R12 R20 CLK T2 TB2  kos_latch
XL3  VDD VSS INP INN R14 R18 CLK T3 TB3  kos_latch
XL4  VDD VSS INP INN R16 R16 CLK T4 TB4  kos_latch
XL5  VDD VSS INP INN R18 R14 CLK T5 TB5  kos_latch
XL6  VDD VSS INP INN R20 R12 CLK T6 TB6  kos_latch
XL7  VDD VSS INP INN R22 R10 CLK T7 TB7  kos_latch

* ----------------------------------------------------------------------
* Thermometer to one-hot
* ----------------------------------------------------------------------

* S(i) = T(i) and not T(i+1), formed as NOR(TB(i), T(i+1)) on the
* complementary latch outputs
XD0  S0  T1        VDD VSS  sg13g2_inv_1
XD1  S1  TB1  T2   VDD VSS  sg13g2_nor2_1
XD2  S2  TB2  T3   VDD VSS  sg13g2_nor2_1
XD3  S3  TB3  T4   VDD VSS  sg13g2_nor2_1
XD4  S4  TB4  T5   VDD VSS  sg13g2_nor2_1
XD5  S5  TB5  T6   VDD VSS  sg13g2_nor2_1
XD6  S6  TB6  T7   VDD VSS  sg13g2_nor2_1
XD7  S7  TB7       VDD VSS  sg13g2_inv_1

CT1  T1  VSS  10f  $ wire estimate
CT2  T2  VSS  10f  $ wire estimate
CT3  T3  VSS  10f  $ wire estimate
CT4  T4  VSS  10f  $ wire estimate
CT5  T5  VSS  10f  $ wire estimate
CT6  T6  VSS  10f  $ wire estimate
CT7  T7  VSS  10f  $ wire estimate

.ends kos_flash
