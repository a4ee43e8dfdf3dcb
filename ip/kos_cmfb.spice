*------------------------------------------------------------------------------
* kos_cmfb.spice   switched-capacitor common-mode feedback
*------------------------------------------------------------------------------
.subckt kos_cmfb VDD VSS OUTP OUTN VCMO VBN PA PAB PB PBB RST RSTB CMC

* sense capacitors
XCSP   OUTP  CMC   cap_cmim w=8u   l=8u                                                             $ 100 fF
XCSN   OUTN  CMC   cap_cmim w=8u   l=8u                                                             $ 100 fF

* refresh capacitors
XCRP   RTP   RBP   cap_cmim w=5.6u l=5.6u                                                           $ 50 fF, a quarter of the sense pair per cycle
XCRN   RTN   RBN   cap_cmim w=5.6u l=5.6u                                                           $ 50 fF

* refresh from VCMO and VBN on PA
XM1    RTP   PA    VCMO  VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ mid-rail, gate pair
XM2    RTP   PAB   VCMO  VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ mid-rail, gate pair
XM3    RBP   PA    VBN   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ near 0.4 V, NMOS alone
XM4    RTN   PA    VCMO  VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5    RTN   PAB   VCMO  VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6    RBN   PA    VBN   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* share with the sense pair on PB
XM7    RTP   PB    OUTP  VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8    RTP   PBB   OUTP  VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9    RBP   PB    CMC   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10   RTN   PB    OUTN  VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11   RTN   PBB   OUTN  VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM12   RBN   PB    CMC   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset to VCMO and VBN
XM13   OUTP  RST   VCMO  VSS   sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ mid-rail pair, 4 um holds the slow-corner reset within 30 mV
XM14   OUTP  RSTB  VCMO  VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM15   OUTN  RST   VCMO  VSS   sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM16   OUTN  RSTB  VCMO  VDD   sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM17   CMC   RST   VBN   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends kos_cmfb
