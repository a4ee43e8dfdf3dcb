kosmash stress: terminal voltages of the bootstrapped switches at full scale
*------------------------------------------------------------------------------
* stress.sp   bootstrapped switch voltages at 0 dBFS
*------------------------------------------------------------------------------
* kosmash.stress adds a .save line for every terminal of every
* kos_bootswitch device and reads stress.raw.

.include "$ROOT/ip/kos_flash.spice"
.include "$ROOT/ip/kos_modulator.spice"

.param period = {1/35.2e6}
.param fin    = 2.2e6
.param amp    = {vdd/4}                                                $ 0 dBFS
.param trst   = {4*period}

*------------------------------------------------------------------------------
* Sequencer stand-in
*------------------------------------------------------------------------------
* Bias and clock enabled from the start, INT_RST held by PD for the first
* four cycles, output register quiet.
.subckt kos_digital CLK PD Y1 T0 T1 T2 T3 T4 T5 T6
+ BIAS_EN CLK_EN INT_RST VALID D1 D2_0 D2_1 D2_2 VDD VSS
XHIBIAS  BIAS_EN VDD VSS sg13g2_tiehi
XHICLK   CLK_EN  VDD VSS sg13g2_tiehi
XRST     INT_RST PD  VDD VSS sg13g2_buf_2
XLOVALID VALID   VDD VSS sg13g2_tielo
XLOD1    D1      VDD VSS sg13g2_tielo
XLOD20   D2_0    VDD VSS sg13g2_tielo
XLOD21   D2_1    VDD VSS sg13g2_tielo
XLOD22   D2_2    VDD VSS sg13g2_tielo
.ends kos_digital

*------------------------------------------------------------------------------
* Supplies and reference current
*------------------------------------------------------------------------------
VSUP    VSUPPLY 0    {vdd}
RSUP    VSUPPLY VDD  0.2                                               $ package and grid estimate
CDEC    VDD     0    200p                                              $ board decoupling
IREF    0       IREF 10u
RIREF   IREF    0    10Meg                                             $ reference source output resistance

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------
VCLK    CLKS 0 pulse(0 {vdd} {period/2} 150p 150p {period/2-150p} {period})
XCLKDRV CLK  CLKS VDD 0 sg13g2_buf_4
VPD     PDS  0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
XPDDRV  PD   PDS  VDD 0 sg13g2_buf_2
VINP    INPS 0 sin({vdd/2} {amp} {fin})
VINN    INNS 0 sin({vdd/2} {-amp} {fin})
RINP    INPS INP 100
RINN    INNS INN 100

*------------------------------------------------------------------------------
* Macro and output loads
*------------------------------------------------------------------------------
XDUT    VDD 0 INP INN CLK IREF PD D1 D2_0 D2_1 D2_2 VALID kos_modulator
CLD1    D1   0 20f
CLD20   D2_0 0 20f
CLD21   D2_1 0 20f
CLD22   D2_2 0 20f
CLVAL   VALID 0 20f

* Each latch starts from a decided state, as in the top bench.
.ic v(xdut.y1)=0 v(xdut.th1)=0 v(xdut.th2)=0 v(xdut.th3)=0 v(xdut.th4)=0 v(xdut.th5)=0 v(xdut.th6)=0 v(xdut.th7)=0
+ v(xdut.y1b)=1 v(xdut.xq2.tb1)=1 v(xdut.xq2.tb2)=1 v(xdut.xq2.tb3)=1 v(xdut.xq2.tb4)=1 v(xdut.xq2.tb5)=1 v(xdut.xq2.tb6)=1 v(xdut.xq2.tb7)=1

.option method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5 rshunt=1e10

*------------------------------------------------------------------------------
* Run: four reset cycles, then 24 cycles (1.5 periods of the tone)
*------------------------------------------------------------------------------
.control
set filetype=binary
tran 1.7755n 795.5n
rusage all
write stress.raw
.endc

.end
