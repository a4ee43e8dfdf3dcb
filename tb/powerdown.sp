* powerdown.sp   kosmash supply current held in power-down
*------------------------------------------------------------------------------
* kos_digital is its routed kit-cell netlist here, because the d_cosim view
* draws no supply current. Its clock tree and hold buffers are counted, and
* the tree lies after the power-down gate, so it stands still. CLK and IREF
* keep running, and IREF has its own source.
*------------------------------------------------------------------------------

.include "$ROOT/build/flow/kos_digital.spice"
.include "$ROOT/ip/kos_flash.spice"
.include "$ROOT/ip/kos_modulator.spice"

.param period = {1/35.2e6}

*------------------------------------------------------------------------------
* Supplies and reference current
*------------------------------------------------------------------------------
VSUP    VSUPPLY 0    {vdd}
RSUP    VSUPPLY VDD  0.2                                               $ package and grid estimate
CDEC    VDD     0    200p                                              $ board decoupling
IREF    0       IREF 10u
RIREF   IREF    0    10Meg                                             $ reference source output resistance

*------------------------------------------------------------------------------
* Stimulus, PD held high
*------------------------------------------------------------------------------
VCLK    CLKS 0 pulse(0 {vdd} {period/2} 150p 150p {period/2-150p} {period})
RCLK    CLKS CLK 100
VPD     PDS  0 {vdd}
RPD     PDS  PD 1k
VINP    INPS 0 {vdd/2}
VINN    INNS 0 {vdd/2}
RINP    INPS INP 200
RINN    INNS INN 200

XDUT    VDD 0 INP INN CLK IREF PD D1 D2_0 D2_1 D2_2 VALID kos_modulator
CLD1    D1   0 20f
CLD20   D2_0 0 20f
CLD21   D2_1 0 20f
CLD22   D2_2 0 20f
CLVAL   VALID 0 20f

.option method=gear reltol=1e-4

* The SR stages of the eight latches hold their last decision in
* power-down. Started in power-down, the operating point of a perfectly
* symmetric pair finds the metastable point and stays there, drawing tens
* of uA that no real latch keeps, so each starts from a decided state.
.ic v(xdut.y1)=0 v(xdut.th1)=0 v(xdut.th2)=0 v(xdut.th3)=0 v(xdut.th4)=0 v(xdut.th5)=0 v(xdut.th6)=0 v(xdut.th7)=0
+ v(xdut.y1b)=1 v(xdut.xq2.tb1)=1 v(xdut.xq2.tb2)=1 v(xdut.xq2.tb3)=1 v(xdut.xq2.tb4)=1 v(xdut.xq2.tb5)=1 v(xdut.xq2.tb6)=1 v(xdut.xq2.tb7)=1

.control
save i(vsup)
* Second and third clock cycles. From decided latch states, every cycle
* after the first lay within 1% of the others over 22 cycles at fast.
tran 0.5n 113.64n
meas tran supply_avg avg i(vsup) from=56.82n to=113.64n
let idd_ua = -supply_avg*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
