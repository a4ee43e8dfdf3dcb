*------------------------------------------------------------------------------
* kos_int2.spice   stage-2 integrator with 3-bit DAC
*------------------------------------------------------------------------------
.subckt kos_int2 VDD VSS V1P V1N VREFP VREFN T2 T6 T10 T14 T18 T22 T26 T30 VCMI VCMO
+ Y1 Y1B S0 S1 S2 S3 S4 S5 S6 S7 P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB
+ VBP VBPC VBNC VBN OUTP OUTN

*------------------------------------------------------------------------------
* Amplifier and common-mode loop
*------------------------------------------------------------------------------
* The feedback factor is near 0.25 (Ca = 2 Ci2) and each output drives the
* seven flash inputs, so the OTA has its own small input pair with recycled
* current. The CMFB shares in P2, so the output CM is set when the flash
* strobes.
XOTA   VDD VSS VGP VGN OUTP OUTN CMC VBP VBPC VBNC VBN kos_ota2
XCMFB  VDD VSS OUTP OUTN VCMO VREFP VREFN VBN P1 P1B P2 P2B RST RSTB CMC kos_cmfb2

*------------------------------------------------------------------------------
* Integrating capacitors, Ci2 = 4 units of 50 fF per side
*------------------------------------------------------------------------------
XCIP1  OUTP VGN  cap_cmim w=5.72u l=5.72u                              $ unit, 50 fF
XCIP2  OUTP VGN  cap_cmim w=5.72u l=5.72u
XCIP3  OUTP VGN  cap_cmim w=5.72u l=5.72u
XCIP4  OUTP VGN  cap_cmim w=5.72u l=5.72u
XCIN1  OUTN VGP  cap_cmim w=5.72u l=5.72u
XCIN2  OUTN VGP  cap_cmim w=5.72u l=5.72u
XCIN3  OUTN VGP  cap_cmim w=5.72u l=5.72u
XCIN4  OUTN VGP  cap_cmim w=5.72u l=5.72u

*------------------------------------------------------------------------------
* Sampling branches onto a shared top plate per side
*------------------------------------------------------------------------------
* Ca = 8 units (a = 2), Cb = 1 unit and Cc = 1 unit switched between
* complementary levels (b = c = 0.5). Separate unit instances keep the
* ratios to one unit's mismatch. The cancellation needs b = a g1 with g1 as
* built, and the drawn kos_int1 gives g1 = 0.2469 to 0.2472, so Cb is drawn
* 1.0% below a unit. It must follow kos_int1 when g1 moves.
XCAP1  AP  TOPP cap_cmim w=5.72u l=5.72u
XCAP2  AP  TOPP cap_cmim w=5.72u l=5.72u
XCAP3  AP  TOPP cap_cmim w=5.72u l=5.72u
XCAP4  AP  TOPP cap_cmim w=5.72u l=5.72u
XCAP5  AP  TOPP cap_cmim w=5.72u l=5.72u
XCAP6  AP  TOPP cap_cmim w=5.72u l=5.72u
XCAP7  AP  TOPP cap_cmim w=5.72u l=5.72u
XCAP8  AP  TOPP cap_cmim w=5.72u l=5.72u
XCAN1  AN  TOPN cap_cmim w=5.72u l=5.72u
XCAN2  AN  TOPN cap_cmim w=5.72u l=5.72u
XCAN3  AN  TOPN cap_cmim w=5.72u l=5.72u
XCAN4  AN  TOPN cap_cmim w=5.72u l=5.72u
XCAN5  AN  TOPN cap_cmim w=5.72u l=5.72u
XCAN6  AN  TOPN cap_cmim w=5.72u l=5.72u
XCAN7  AN  TOPN cap_cmim w=5.72u l=5.72u
XCAN8  AN  TOPN cap_cmim w=5.72u l=5.72u
XCBP   BP  TOPP cap_cmim w=5.69u l=5.69u                               $ 1.0% below a unit, b/a = 0.2474
XCBN   BN  TOPN cap_cmim w=5.69u l=5.69u
XCCP   CP  TOPP cap_cmim w=5.72u l=5.72u
XCCN   CN  TOPN cap_cmim w=5.72u l=5.72u

*------------------------------------------------------------------------------
* Top plates: VCMI on P1E, virtual ground on P2E
*------------------------------------------------------------------------------
XMTP1  TOPP P1E  VCMI VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 0.2 V node, 0.6 kohm for 0.5 pF
XMTN1  TOPN P1E  VCMI VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTP2  TOPP P2E  VGN   VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ in the feedback path, keeps its pole far out
XMTN2  TOPN P2E  VGP   VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*------------------------------------------------------------------------------
* Ca plates: V1 on P1, shorted together on P2
*------------------------------------------------------------------------------
* V1 and the shorted plates sit at mid-rail, where a transmission gate is off
* at 1.08 V and slow, so all three switches are bootstrapped.
XBSP   VDD VSS V1P AP  P1 P1B kos_bootswitch
XBSN   VDD VSS V1N AN  P1 P1B kos_bootswitch
XBSS   VDD VSS AP  AN  P2 P2B kos_bootswitch

*------------------------------------------------------------------------------
* Single-bit level buses
*------------------------------------------------------------------------------
* YHI carries the level of Y1 (VREFP for Y1 high), YLO its complement.
XMYH1  YHI  Y1B  VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 0.9 V level
XMYH2  YHI  Y1B  VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 0.3 V level
XMYL1  YLO  Y1   VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMYL2  YLO  Y1   VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* 3-bit level buses
*------------------------------------------------------------------------------
* Code j puts core tap 4j+2 on CHI and tap 30-4j on CLO. Taps 10 to 22 lie
* within 0.1 V of mid-rail, where a transmission gate is off at 1.08 V and
* slow, so their bus switches are bootstrapped. The outer taps keep gate pairs.
* A bootstrapped switch boosts only on a rising clock, and a code can stay
* selected for many cycles, so its clock drops in each non-overlap gap to
* precharge the boost capacitor again.
XIS0   S0B S0 VDD VSS sg13g2_inv_1
XIS1   S1B S1 VDD VSS sg13g2_inv_1
XIS6   S6B S6 VDD VSS sg13g2_inv_1
XIS7   S7B S7 VDD VSS sg13g2_inv_1

XGPH   PANY P1B P2B VDD VSS sg13g2_nand2_1                        $ high in P1 and P2, low in the gaps
XGB2   K2B S2 PANY VDD VSS sg13g2_nand2_1
XGB3   K3B S3 PANY VDD VSS sg13g2_nand2_1
XGB4   K4B S4 PANY VDD VSS sg13g2_nand2_1
XGB5   K5B S5 PANY VDD VSS sg13g2_nand2_1
XIB2   K2 K2B VDD VSS sg13g2_inv_1
XIB3   K3 K3B VDD VSS sg13g2_inv_1
XIB4   K4 K4B VDD VSS sg13g2_inv_1
XIB5   K5 K5B VDD VSS sg13g2_inv_1

XMH0N  CHI S0  T2  VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gate pair, 50 fF in well under 1 ns
XMH0P  CHI S0B T2  VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH1N  CHI S1  T6  VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMH1P  CHI S1B T6  VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBH2   VDD VSS T10 CHI K2 K2B kos_bootswitch
XBH3   VDD VSS T14 CHI K3 K3B kos_bootswitch
XBH4   VDD VSS T18 CHI K4 K4B kos_bootswitch
XBH5   VDD VSS T22 CHI K5 K5B kos_bootswitch
XMH6N  CHI S6  T26 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMH6P  CHI S6B T26 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH7N  CHI S7  T30 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMH7P  CHI S7B T30 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XML0N  CLO S0  T30 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML0P  CLO S0B T30 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML1N  CLO S1  T26 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML1P  CLO S1B T26 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBL2   VDD VSS T22 CLO K2 K2B kos_bootswitch
XBL3   VDD VSS T18 CLO K3 K3B kos_bootswitch
XBL4   VDD VSS T14 CLO K4 K4B kos_bootswitch
XBL5   VDD VSS T10 CLO K5 K5B kos_bootswitch
XML6N  CLO S6  T6  VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML6P  CLO S6B T6  VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML7N  CLO S7  T2  VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML7P  CLO S7B T2  VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*------------------------------------------------------------------------------
* Cb and Cc plates: complement on P1, level on P2
*------------------------------------------------------------------------------
XMBP1N BP  P1  YLO VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gate pair, rail-to-rail levels
XMBP1P BP  P1B YLO VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBP2N BP  P2  YHI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP2P BP  P2B YHI VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN1N BN  P1  YHI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN1P BN  P1B YHI VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN2N BN  P2  YLO VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN2P BN  P2B YLO VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CHI and CLO reach mid-rail for codes 2 to 5.
XBCP1  VDD VSS CLO CP  P1 P1B kos_bootswitch
XBCP2  VDD VSS CHI CP  P2 P2B kos_bootswitch
XBCN1  VDD VSS CHI CN  P1 P1B kos_bootswitch
XBCN2  VDD VSS CLO CN  P2 P2B kos_bootswitch

*------------------------------------------------------------------------------
* Reset
*------------------------------------------------------------------------------
XMRP   VGN   RST  VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ virtual ground to VCMI
XMRN   VGP   RST  VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRON  OUTP RST  OUTN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ empties Ci2
XMROP  OUTP RSTB OUTN VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------
CWGP   VGN   VSS 15f                                                    $ wire estimate
CWGN   VGP   VSS 15f                                                    $ wire estimate
CWTP   TOPP VSS 20f                                                    $ wire estimate
CWTN   TOPN VSS 20f                                                    $ wire estimate
CWOP   OUTP VSS 30f                                                    $ wire estimate, includes the flash bus
CWON   OUTN VSS 30f                                                    $ wire estimate, includes the flash bus
CWCH   CHI  VSS 15f                                                    $ wire estimate
CWCL   CLO  VSS 15f                                                    $ wire estimate

.ends kos_int2
