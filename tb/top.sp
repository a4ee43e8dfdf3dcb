kosmash top: power-down release and a -6 dBFS tone
*------------------------------------------------------------------------------
* top.sp   whole modulator from power-down to converted tone
*------------------------------------------------------------------------------

* Clock-to-output delay of the mapped cells at typical.
.model kos_digital_vvp d_cosim simulation="ivlng" delay=200p sim_args=["$ROOT/build/rtl/kos_digital.vvp"]
.include "$ROOT/tb/kos_digital_cosim.spice"
.include "$ROOT/ip/kos_flash.spice"
.include "$ROOT/ip/kos_modulator.spice"

.param period = {1/35.2e6}
.param fin    = {35.2e6/256}                                           $ bin 1 of 256, harmonics to the eighth in band
.param tpd    = 30n
.param amp    = {vdd/8}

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
RCLK    CLKS CLK 100
VPD     PDS  0 pulse({vdd} 0 {tpd} 1n 1n 1 2)
RPD     PDS  PD 1k
VINP    INPS 0 sin({vdd/2} {amp} {fin} 0 0 0)
VINN    INNS 0 sin({vdd/2} {-amp} {fin} 0 0 0)
RINP    INPS INP 200                                                   $ driver output resistance
RINN    INNS INN 200

*------------------------------------------------------------------------------
* Macro and output loads
*------------------------------------------------------------------------------
XDUT    VDD 0 INP INN CLK IREF PD D1 D2_0 D2_1 D2_2 VALID kos_modulator
CLD1    D1   0 20f
CLD20   D2_0 0 20f
CLD21   D2_1 0 20f
CLD22   D2_2 0 20f
CLVAL   VALID 0 20f

* The SR stages of the eight latches hold their last decision in
* power-down. Started in power-down, the operating point of a perfectly
* symmetric pair finds the metastable point and stays there, drawing tens
* of uA that no real latch keeps, so each starts from a decided state.
.ic v(xdut.y1)=0 v(xdut.th1)=0 v(xdut.th2)=0 v(xdut.th3)=0 v(xdut.th4)=0 v(xdut.th5)=0 v(xdut.th6)=0 v(xdut.th7)=0
+ v(xdut.y1b)=1 v(xdut.xq2.tb1)=1 v(xdut.xq2.tb2)=1 v(xdut.xq2.tb3)=1 v(xdut.xq2.tb4)=1 v(xdut.xq2.tb5)=1 v(xdut.xq2.tb6)=1 v(xdut.xq2.tb7)=1

* Looser than the block benches, because the whole circuit must run in CI.
* A vntol of 1e-4 with a looser chgtol stopped the run with a timestep too
* small, at the PD edge at slow and near 0.46 us at typical.
* The shunt of 10 Gohm on every node lets the power-down operating point
* converge at the slow corner, where gmin and source stepping fail.
.option method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5 rshunt=1e10

.control
* XSPICE drops trtol to 1 as soon as the deck holds an A device, which
* placed 2.5 times the time points at every CLK edge. The bridges of
* kos_digital need no tighter step than the transistors around them.
set xtrtol=7

save v(clk) v(pd) v(inp) v(inn) v(valid) v(d1) v(d2_0) v(d2_1) v(d2_2)
+ v(xdut.vrefp) v(xdut.vrefn) v(xdut.vcmo) v(xdut.vcmi)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.xint2.vgp) v(xdut.xint2.vgn) i(vsup)
tran 1.7755n 8.0u
rusage all
let vdd = @vsup[dc]
let half = vdd/2

* wake-up and power
meas tran t_release when v(pd)=$&half fall=1
meas tran t_valid when v(valid)=$&half rise=1
let wake_ns = (t_valid - t_release)*1e9
echo "wake_ns = $&wake_ns"
meas tran supply_avg avg i(vsup) from=$&t_valid to=8.0u
let power_mw = -supply_avg*vdd*1e3
echo "power_mw = $&power_mw"

* common modes at the valid flag
let cm1_out = (v(xdut.v1p) + v(xdut.v1n))/2 - v(xdut.vcmo)
let cm2_out = (v(xdut.v2p) + v(xdut.v2n))/2 - v(xdut.vcmo)
let cm1_in = (v(xdut.xint1.vgp) + v(xdut.xint1.vgn))/2 - v(xdut.vcmi)
let cm2_in = (v(xdut.xint2.vgp) + v(xdut.xint2.vgn))/2 - v(xdut.vcmi)
meas tran out1 find cm1_out at=$&t_valid
meas tran out2 find cm2_out at=$&t_valid
meas tran in1 find cm1_in at=$&t_valid
meas tran in2 find cm2_in at=$&t_valid
let out_worst = (abs(out1) + abs(out2) + abs(abs(out1) - abs(out2)))/2
let in_worst = (abs(in1) + abs(in2) + abs(abs(in1) - abs(in2)))/2
let vcm_out_mv = 1e3*out_worst
let vcm_in_mv = 1e3*in_worst
echo "vcm_out_mv = $&vcm_out_mv"
echo "vcm_in_mv = $&vcm_in_mv"

* per-clock samples for the tracking figures
linearize
let clk = v(clk)
let inp = v(inp)
let inn = v(inn)
let vrefp = v(xdut.vrefp)
let vrefn = v(xdut.vrefn)
let valid = v(valid)
let d1 = v(d1)
let d2_0 = v(d2_0)
let d2_1 = v(d2_1)
let d2_2 = v(d2_2)
let pd = v(pd)
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
set wr_singlescale
set wr_vecnames
wrdata top.dat clk inp inn vrefp vrefn valid d1 d2_0 d2_1 d2_2 pd v1 v2
.endc

.end
