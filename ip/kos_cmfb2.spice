*------------------------------------------------------------------------------
* kos_cmfb2.spice   switched-capacitor CMFB for stage 2
*------------------------------------------------------------------------------
.subckt kos_cmfb2 VDD VSS OUTP OUTN VCMO VREFP VREFN VBN PA PAB PB PBB RST RSTB CMC

* Share on PB (the integrating phase) sets the output CM at the end of that
* phase, which is when the flash strobes. The refresh level is the mean of
* VREFP and VREFN, which equals VCMO on the ladder. VCMO itself is a
* mid-rail tap that the latches kick by up to 0.1 V, and a gate pair at
* mid-rail is off at 1.08 V and slow, whereas a PMOS passes VREFP and an
* NMOS passes VREFN at every corner.

* sense capacitors
XCSP   OUTP  CMC   cap_cmim w=12.7u l=12.7u                                                          $ 250 fF, against 0.76 pF of CMC gates
XCSN   OUTN  CMC   cap_cmim w=12.7u l=12.7u                                                          $ 250 fF

* refresh capacitors, split between VREFP and VREFN
XCHP   RHP   RBP   cap_cmim w=8.9u  l=8.9u                                                           $ 125 fF, with XCLP half the sense pair per cycle
XCLP   RLP   RBP   cap_cmim w=8.9u  l=8.9u                                                           $ 125 fF
XCHN   RHN   RBN   cap_cmim w=8.9u  l=8.9u                                                           $ 125 fF
XCLN   RLN   RBN   cap_cmim w=8.9u  l=8.9u                                                           $ 125 fF

* refresh on PA
XM1    RHP   PAB   VREFP VDD   sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ PMOS passes VREFP at every corner, 125 fF settles well within P1
XM2    RLP   PA    VREFN VSS   sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ NMOS passes VREFN at every corner
XM3    RBP   PA    VBN   VSS   sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ near 0.4 V, NMOS alone
XM4    RHN   PAB   VREFP VDD   sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ matches XM1
XM5    RLN   PA    VREFN VSS   sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ matches XM2
XM6    RBN   PA    VBN   VSS   sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ matches XM3

* share on PB
* The NMOS across each split pair equalizes it first, with the low plate as
* its source, so the mid-rail switches to the output carry only the error.
XM7    RHP   PB    RLP   VSS   sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ strong while RLP is low
XM8    RHP   PB    OUTP  VSS   sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ twice the refresh width, because at mid-rail neither device of the pair is strongly on
XM9    RLP   PBB   OUTP  VDD   sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ matches XM8
XM10   RBP   PB    CMC   VSS   sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ CMC side near 0.4 V, NMOS alone
XM11   RHN   PB    RLN   VSS   sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ matches XM7
XM12   RHN   PB    OUTN  VSS   sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ matches XM8
XM13   RLN   PBB   OUTN  VDD   sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ matches XM8
XM14   RBN   PB    CMC   VSS   sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ matches XM10

* reset to VCMO and VBN
XM15   OUTP  RST   VCMO  VSS   sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u  $ 4 um left the outputs 85 mV high at slow, where the pair is off at mid-rail
XM16   OUTP  RSTB  VCMO  VDD   sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u  $ matches XM15
XM17   OUTN  RST   VCMO  VSS   sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u   $ matches XM15
XM18   OUTN  RSTB  VCMO  VDD   sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u   $ matches XM16
XM19   CMC   RST   VBN   VSS   sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ CMC to VBN in reset only, no speed needed

.ends kos_cmfb2
