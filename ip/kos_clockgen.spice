* ------------------------------------------------------------------
* kos_clockgen.spice   two-phase non-overlapping clock generator
* ------------------------------------------------------------------

.subckt kos_clockgen VDD VSS CLK EN P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE

* ------------------------------------------------------------------
* Enable retiming
* ------------------------------------------------------------------
* EN passes a latch that is open only while CLK is low, so the gate
* below changes only while CLK is low and no phase is ever cut short on
* start-up. In power-down the latch is held in reset and its gate pin is
* quiet, because a toggling latch clock counts in the power-down current.
* A phase running when EN falls is cut short, which the integrator reset
* that comes with power-down makes harmless.
XenInv    en_n    EN                       VDD VSS sg13g2_inv_1          $ static in power-down
XclkNor   clk_n   CLK en_n                 VDD VSS sg13g2_nor2_1         $ latch gate, quiet while EN is low
XenLatch  en_run  EN clk_n EN              VDD VSS sg13g2_dlhrq_1        $ 20 MOS against 34 for a reset flop
XenStop   en_stop en_run                   VDD VSS sg13g2_inv_1          $ strobe hold while stopped
XckNand   ck_n    CLK en_run               VDD VSS sg13g2_nand2_2        $ two NOR inputs and XckInv, short edges
XckInv    ck      ck_n                     VDD VSS sg13g2_inv_2          $ matches ck_n edges

* ------------------------------------------------------------------
* P2 branch (CLK high)
* ------------------------------------------------------------------
* P2 is requested only once P1 itself has fallen at the output pin.
Xp2Req    p2_req  ck_n P1                  VDD VSS sg13g2_nor2_1         $ minimum load on the P1 pin
Xp2Hold   p2_d    p2_req                   VDD VSS sg13g2_buf_1          $ widens the gap and the STROBE lead
Xp2Early  p2_e    p2_d                     VDD VSS sg13g2_buf_2          $ drives the delay cell and both OR gates
Xp2Delay  p2_l    p2_e                     VDD VSS sg13g2_dlygate4sd3_1  $ sets the early-phase lead
Xp2Or     p2_int  p2_e p2_l                VDD VSS sg13g2_or2_2          $ rises from p2_e, falls from p2_l
Xp2eOr    p2e_int p2_e p2_e                VDD VSS sg13g2_or2_1          $ weaker than Xp2Or, so P2E rises just after P2
Xp2Drv    P2      p2_int                   VDD VSS sg13g2_buf_16         $ 300 fF of switch gates, edge under 200 ps
Xp2bDrv   P2B     p2_int                   VDD VSS sg13g2_inv_8          $ 150 fF, half of P2
Xp2eDrv   P2E     p2e_int                  VDD VSS sg13g2_buf_8          $ 150 fF, half of P2
Xp2ebDrv  P2EB    p2e_int                  VDD VSS sg13g2_inv_8          $ 150 fF, half of P2
Cp2Int    p2_int  VSS 5f                                                 $ wire estimate
Cp2eInt   p2e_int VSS 5f                                                 $ wire estimate

* ------------------------------------------------------------------
* P1 branch (CLK low)
* ------------------------------------------------------------------
Xp1Req    p1_req  ck P2                    VDD VSS sg13g2_nor2_1         $ minimum load on the P2 pin
Xp1Hold   p1_d    p1_req                   VDD VSS sg13g2_buf_1          $ widens the gap
Xp1Early  p1_e    p1_d                     VDD VSS sg13g2_buf_2          $ drives the delay cell and both OR gates
Xp1Delay  p1_l    p1_e                     VDD VSS sg13g2_dlygate4sd3_1  $ sets the early-phase lead
Xp1Or     p1_int  p1_e p1_l                VDD VSS sg13g2_or2_2          $ rises from p1_e, falls from p1_l
Xp1eOr    p1e_int p1_e p1_e                VDD VSS sg13g2_or2_1          $ weaker than Xp1Or, so P1E rises just after P1
Xp1Drv    P1      p1_int                   VDD VSS sg13g2_buf_16         $ 300 fF of switch gates, edge under 200 ps
Xp1bDrv   P1B     p1_int                   VDD VSS sg13g2_inv_8          $ 150 fF, half of P1
Xp1eDrv   P1E     p1e_int                  VDD VSS sg13g2_buf_8          $ 150 fF, half of P1
Xp1ebDrv  P1EB    p1e_int                  VDD VSS sg13g2_inv_8          $ 150 fF, half of P1
Cp1Int    p1_int  VSS 5f                                                 $ wire estimate
Cp1eInt   p1e_int VSS 5f                                                 $ wire estimate

* ------------------------------------------------------------------
* Latch strobe
* ------------------------------------------------------------------
* STROBE falls on the P2 request, before P2 can rise, and rises once
* P2 has fallen at its pin.
XstNor    st_int  p2_req P2 en_stop        VDD VSS sg13g2_nor3_1         $ three conditions in one stage
XstDrv    STROBE  st_int                   VDD VSS sg13g2_buf_4          $ eight latch clocks, about 80 fF

.ends kos_clockgen
