*------------------------------------------------------------------------------
* kos_ota2.spice   recycling folded-cascode OTA for stage 2
*------------------------------------------------------------------------------
.subckt kos_ota2 VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC VBN

* tail and split input pair
* Each input device is split in two. The A halves feed NMOS mirrors that
* sink three times their current from the opposite folding node, so the
* pair delivers twice the transconductance of a plain folded cascode for
* the same tail current and input capacitance.
XMT    TAIL  VBP   VDD   VDD   sg13_lv_pmos w=300u l=1u   ng=60 as=102p   ad=102p   ps=640.8u  pd=640.8u  $ same width and power-down leakage as two kos_ota tails
XM1A   XA    INP   TAIL  TAIL  sg13_lv_pmos w=40u  l=0.3u ng=10 as=13.6p  ad=13.6p  ps=86.8u   pd=86.8u   $ 0.3 um: the A and B halves see different drain voltages, and at 0.2 um the split moved the output CM by 7 mV across corners
XM1B   FOLDN INP   TAIL  TAIL  sg13_lv_pmos w=40u  l=0.3u ng=10 as=13.6p  ad=13.6p  ps=86.8u   pd=86.8u   $ matches XM1A
XM2A   XB    INN   TAIL  TAIL  sg13_lv_pmos w=40u  l=0.3u ng=10 as=13.6p  ad=13.6p  ps=86.8u   pd=86.8u   $ matches XM1A
XM2B   FOLDP INN   TAIL  TAIL  sg13_lv_pmos w=40u  l=0.3u ng=10 as=13.6p  ad=13.6p  ps=86.8u   pd=86.8u   $ matches XM1A

* current mirrors, gain 3
* The diode sits below a cascode on VBNC at the folding-node current
* density, so both mirror devices see the folding-node drain voltage.
XM13   XA    VBNC  YA    VSS   sg13_lv_nmos w=32u  l=1u   ng=8  as=10.88p ad=10.88p ps=69.44u  pd=69.44u  $ density of XM7
XM14   XB    VBNC  YB    VSS   sg13_lv_nmos w=32u  l=1u   ng=8  as=10.88p ad=10.88p ps=69.44u  pd=69.44u  $ matches XM13
XM3A   YA    XA    VSS   VSS   sg13_lv_nmos w=12u  l=0.5u ng=3  as=4.08p  ad=4.08p  ps=26.04u  pd=26.04u  $ 0.5 um puts the mirror pole near 1 GHz
XM3B   FOLDP XA    VSS   VSS   sg13_lv_nmos w=36u  l=0.5u ng=9  as=12.24p ad=12.24p ps=78.12u  pd=78.12u  $ 3x XM3A
XM4A   YB    XB    VSS   VSS   sg13_lv_nmos w=12u  l=0.5u ng=3  as=4.08p  ad=4.08p  ps=26.04u  pd=26.04u  $ matches XM3A
XM4B   FOLDN XB    VSS   VSS   sg13_lv_nmos w=36u  l=0.5u ng=9  as=12.24p ad=12.24p ps=78.12u  pd=78.12u  $ matches XM3B

* common-mode sinks
XM5    FOLDN CMC   VSS   VSS   sg13_lv_nmos w=64u  l=1u   ng=16 as=21.76p ad=21.76p ps=138.88u pd=138.88u $ 16x the VBN diode, 2 mS holds the output CM within 4 mV of its balance across corners
XM6    FOLDP CMC   VSS   VSS   sg13_lv_nmos w=64u  l=1u   ng=16 as=21.76p ad=21.76p ps=138.88u pd=138.88u $ matches XM5

* NMOS cascodes
XM7    OUTN  VBNC  FOLDN VSS   sg13_lv_nmos w=110u l=1u   ng=22 as=37.4p  ad=37.4p  ps=234.96u pd=234.96u $ kos_ota current density
XM8    OUTP  VBNC  FOLDP VSS   sg13_lv_nmos w=110u l=1u   ng=22 as=37.4p  ad=37.4p  ps=234.96u pd=234.96u $ matches XM7

* PMOS cascodes and sources
XM9    OUTN  VBPC  SRCN  VDD   sg13_lv_pmos w=300u l=1u   ng=60 as=102p   ad=102p   ps=640.8u  pd=640.8u  $ kos_ota current density, for the VBPC headroom
XM10   OUTP  VBPC  SRCP  VDD   sg13_lv_pmos w=300u l=1u   ng=60 as=102p   ad=102p   ps=640.8u  pd=640.8u  $ matches XM9
XM11   SRCN  VBP   VDD   VDD   sg13_lv_pmos w=275u l=1u   ng=55 as=93.5p  ad=93.5p  ps=587.4u  pd=587.4u  $ balances mirror and CM sinks, output CM within 15 mV of VCMO at the strobe
XM12   SRCP  VBP   VDD   VDD   sg13_lv_pmos w=275u l=1u   ng=55 as=93.5p  ad=93.5p  ps=587.4u  pd=587.4u  $ matches XM11

.ends kos_ota2
