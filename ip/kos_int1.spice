*------------------------------------------------------------------------------
* kos_int1.spice   stage-1 switched-capacitor integrator
*------------------------------------------------------------------------------
.subckt kos_int1 VDD VSS INP INN VREFP VREFN VCMI VCMO Y1 Y1B P1 P1B P1E P1EB P2 P2B P2E P2EB
+ RST RSTB VBP VBPC VBNC VBN OUTP OUTN

*==============================================================================
* amplifier and common-mode feedback
*==============================================================================
XOTA   VDD VSS VGP VGN OUTP OUTN CMC VBP VBPC VBNC VBN kos_ota
XCMFB  VDD VSS OUTP OUTN VCMO VBN P2 P2B P1 P1B RST RSTB CMC kos_cmfb

*==============================================================================
* capacitor array, unit 200 fF
*==============================================================================
XCSP   CSPT  CSPB  cap_cmim w=11.5u l=11.5u                                                         $ Cs1, 1 unit
XCSN   CSNT  CSNB  cap_cmim w=11.5u l=11.5u
XCIP1  VGN   OUTP  cap_cmim w=11.5u l=11.5u                                                         $ Ci1, 4 units
XCIP2  VGN   OUTP  cap_cmim w=11.5u l=11.5u
XCIP3  VGN   OUTP  cap_cmim w=11.5u l=11.5u
XCIP4  VGN   OUTP  cap_cmim w=11.5u l=11.5u
XCIN1  VGP   OUTN  cap_cmim w=11.5u l=11.5u
XCIN2  VGP   OUTN  cap_cmim w=11.5u l=11.5u
XCIN3  VGP   OUTN  cap_cmim w=11.5u l=11.5u
XCIN4  VGP   OUTN  cap_cmim w=11.5u l=11.5u

*==============================================================================
* sampling on P1
*==============================================================================
XBSP   VDD VSS INP CSPB P1 P1B kos_bootswitch
XBSN   VDD VSS INN CSNB P1 P1B kos_bootswitch
XM1    CSPT  P1E   VCMI  VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ opens first, near 0.2 V
XM2    CSNT  P1E   VCMI  VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ opens first, near 0.2 V

*==============================================================================
* charge transfer and DAC on P2
*==============================================================================
XM3    CSPT  P2E   VGN   VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ virtual ground near 0.2 V
XM4    CSNT  P2E   VGP   VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ virtual ground near 0.2 V

* DAC gate decode
XG1    SELPP P2 Y1  VDD VSS sg13g2_nand2_1
XG2    SELNP P2 Y1B VDD VSS sg13g2_nand2_1
XG3    SELNN P2 Y1  VDD VSS sg13g2_and2_1
XG4    SELPN P2 Y1B VDD VSS sg13g2_and2_1

* DAC switches, PMOS to 3/4 VDD and NMOS to 1/4 VDD
XM5    CSPB  SELPP VREFP VDD   sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ 0.5 kohm at slow, so the plate follows the recovering reference closely
XM6    CSPB  SELPN VREFN VSS   sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 0.5 kohm at slow, so the plate follows the recovering reference closely
XM7    CSNB  SELNP VREFP VDD   sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XM8    CSNB  SELNN VREFN VSS   sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

*==============================================================================
* reset
*==============================================================================
* Reset pins the virtual grounds at VCMI and shorts the outputs, not Ci, because
* Ci shorted would pull the input pair gates to VCMO and cut the pair off at slow.
XM9    VGN   RST   VCMI  VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10   VGP   RST   VCMI  VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11   OUTP  RST   OUTN  VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ mid-rail, gate pair
XM12   OUTP  RSTB  OUTN  VDD   sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ mid-rail, gate pair

.ends kos_int1
