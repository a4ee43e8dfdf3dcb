*------------------------------------------------------------------------------
* kos_ota.spice   PMOS-input folded-cascode OTA
*------------------------------------------------------------------------------
.subckt kos_ota VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC VBN

* tail and input pair
XMT    TAIL  VBP   VDD   VDD   sg13_lv_pmos w=150u l=1u   ng=30 as=51p    ad=51p    ps=320.4u  pd=320.4u  $ 15 units of 10 um against the VBP diode
XM1    FOLDN INP   TAIL  TAIL  sg13_lv_pmos w=120u l=0.3u ng=24 as=40.8p  ad=40.8p  ps=256.32u pd=256.32u $ near weak inversion, gm 1.8 mS at slow, 250 MHz loop in P2
XM2    FOLDP INN   TAIL  TAIL  sg13_lv_pmos w=120u l=0.3u ng=24 as=40.8p  ad=40.8p  ps=256.32u pd=256.32u $ near weak inversion, gm 1.8 mS at slow, 250 MHz loop in P2

* folding sinks, half on VBN and half on CMC
XM3    FOLDN VBN   VSS   VSS   sg13_lv_nmos w=36u  l=1u   ng=9  as=12.24p ad=12.24p ps=78.12u  pd=78.12u  $ 9x the VBN diode, balances tail plus source at CMC = VBN
XM4    FOLDP VBN   VSS   VSS   sg13_lv_nmos w=36u  l=1u   ng=9  as=12.24p ad=12.24p ps=78.12u  pd=78.12u  $ 9x the VBN diode, balances tail plus source at CMC = VBN
XM5    FOLDN CMC   VSS   VSS   sg13_lv_nmos w=36u  l=1u   ng=9  as=12.24p ad=12.24p ps=78.12u  pd=78.12u  $ CMFB half
XM6    FOLDP CMC   VSS   VSS   sg13_lv_nmos w=36u  l=1u   ng=9  as=12.24p ad=12.24p ps=78.12u  pd=78.12u  $ CMFB half

* NMOS cascodes
XM7    OUTN  VBNC  FOLDN VSS   sg13_lv_nmos w=30u  l=1u   ng=6  as=10.2p  ad=10.2p  ps=64.08u  pd=64.08u  $ L = 1 um keeps the folding pole at 3x the loop bandwidth
XM8    OUTP  VBNC  FOLDP VSS   sg13_lv_nmos w=30u  l=1u   ng=6  as=10.2p  ad=10.2p  ps=64.08u  pd=64.08u  $ L = 1 um keeps the folding pole at 3x the loop bandwidth

* PMOS cascodes
XM9    OUTN  VBPC  SRCN  VDD   sg13_lv_pmos w=84u  l=1u   ng=21 as=28.56p ad=28.56p ps=182.28u pd=182.28u $ wide for a small Vsg at 1.08 V
XM10   OUTP  VBPC  SRCP  VDD   sg13_lv_pmos w=84u  l=1u   ng=21 as=28.56p ad=28.56p ps=182.28u pd=182.28u $ wide for a small Vsg at 1.08 V

* PMOS sources
XM11   SRCN  VBP   VDD   VDD   sg13_lv_pmos w=75u  l=1u   ng=15 as=25.5p  ad=25.5p  ps=160.2u  pd=160.2u  $ 7.5 units, half the tail
XM12   SRCP  VBP   VDD   VDD   sg13_lv_pmos w=75u  l=1u   ng=15 as=25.5p  ad=25.5p  ps=160.2u  pd=160.2u  $ 7.5 units, half the tail

.ends kos_ota
