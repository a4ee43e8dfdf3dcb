kosmash model: branch weights of both integrators
*------------------------------------------------------------------------------
* transfer.sp   g1, a, b and c from the charge transfer of each branch
*------------------------------------------------------------------------------
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/ip/kos_bootswitch.spice"

* reltol 1e-3 and noopiter as in the transfer testbench. trtol 20 saves a
* fifth of the run, and every weight stays within 0.04% of that testbench
* at the three corners.
.option method=gear reltol=1e-3 trtol=20 noopiter

.param T   = {1/35.2e6}
.param hx  = {vdd/8}
.param hv  = {vdd/16}
.param cm  = {vdd/2}
.param tr  = 150p

*==============================================================================
* supply, references, bias and phases
*==============================================================================
VSUP   vdd    0     {vdd}
IREF   0      iref  10u
XBIAS  vdd 0 iref vdd vbp vbpc vbnc vbn vcmi kos_bias
XLAD   vdd 0 vdd vrefn t2 t6 t10 t12 t14 vcmo t18 t20 t22 t26 t30 vrefp kos_ladder
VCLK   clks   0     pulse(0 {vdd} {T/2} {tr} {tr} {T/2-tr} {T})
RCLK   clks   clk   100
XCLK   vdd 0 clk vdd p1 p1b p1e p1eb p2 p2b p2e p2eb strobe kos_clockgen

* Both integrators are held in reset for cycle 0. One cycle is enough where
* the transfer testbench takes two, but none is not: a first cycle straight
* from the operating point moved g1 by 0.2% and c by 1%. The control inputs
* come from sources through 200 ohm in place of kit buffers.
VRST   srst   0     pwl(0 {vdd} {T+1n} {vdd} {T+1n+tr} 0)
RRST   srst   rst   200
VRSTB  srstb  0     pwl(0 0 {T+1n} 0 {T+1n+tr} {vdd})
RRSTB  srstb  rstb  200

*==============================================================================
* input sets
*==============================================================================
* Cycles 1 to 4 each integrate one set, and pairs of cycles differ in one
* branch only. The weights come from the output steps over each P2 and from
* the ladder levels of the same run.
*
*   cycle   stage 1: X     Y1   |  stage 2: V1    Y1   code
*   1                +Vr/2  1    |          +Vr/4  1    3
*   2                +Vr/2  0    |           0     0    7
*   3                -Vr/2  0    |          +Vr/4  1    7
*   4                -Vr/2  1    |          +Vr/4  0    7

* stage 1
VXP    sxp    0     pwl(0 {cm} {T+1n} {cm} {T+1n+tr} {cm+hx} {3*T+1n} {cm+hx} {3*T+1n+tr} {cm-hx})
VXN    sxn    0     pwl(0 {cm} {T+1n} {cm} {T+1n+tr} {cm-hx} {3*T+1n} {cm-hx} {3*T+1n+tr} {cm+hx})
RXP    sxp    xp    200
RXN    sxn    xn    200
VY1A   sy1a   0     pwl(0 {vdd} {2*T+1n} {vdd} {2*T+1n+tr} 0 {4*T+1n} 0 {4*T+1n+tr} {vdd})
RY1A   sy1a   y1a   200
VY1AB  sy1ab  0     pwl(0 0 {2*T+1n} 0 {2*T+1n+tr} {vdd} {4*T+1n} {vdd} {4*T+1n+tr} 0)
RY1AB  sy1ab  y1ab  200

* stage 2
VV1P   sv1p   0     pwl(0 {cm} {T+1n} {cm} {T+1n+tr} {cm+hv} {2*T+1n} {cm+hv} {2*T+1n+tr} {cm}
+                       {3*T+1n} {cm} {3*T+1n+tr} {cm+hv})
VV1N   sv1n   0     pwl(0 {cm} {T+1n} {cm} {T+1n+tr} {cm-hv} {2*T+1n} {cm-hv} {2*T+1n+tr} {cm}
+                       {3*T+1n} {cm} {3*T+1n+tr} {cm-hv})
RV1P   sv1p   v1p   200
RV1N   sv1n   v1n   200
VY1B   sy1b   0     pwl(0 {vdd} {2*T+1n} {vdd} {2*T+1n+tr} 0 {3*T+1n} 0 {3*T+1n+tr} {vdd}
+                       {4*T+1n} {vdd} {4*T+1n+tr} 0)
RY1B   sy1b   y1b   200
VY1BB  sy1bb  0     pwl(0 0 {2*T+1n} 0 {2*T+1n+tr} {vdd} {3*T+1n} {vdd} {3*T+1n+tr} 0
+                       {4*T+1n} 0 {4*T+1n+tr} {vdd})
RY1BB  sy1bb  y1bb  200
VS3    ss3    0     pwl(0 {vdd} {2*T+1n} {vdd} {2*T+1n+tr} 0)
RS3    ss3    s3    200
VS7    ss7    0     pwl(0 0 {2*T+1n} 0 {2*T+1n+tr} {vdd})
RS7    ss7    s7    200

*==============================================================================
* stage 1 and its loads
*==============================================================================
XINT1  vdd 0 xp xn vrefp vrefn vcmi vcmo y1a y1ab p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
+      vbp vbpc vbnc vbn o1p o1n kos_int1
XQ1    vdd 0 o1p o1n vcmo vcmo strobe q1 q1b kos_latch
CW1P   o1p    0     40f                                    $ wire estimate
CW1N   o1n    0     40f                                    $ wire estimate

* stage-2 Ca sampling V1 on P1, its plates at VCMO and VCMI on P2
XCAP   capt   capb  cap_cmim w=16.3u l=16.3u              $ Ca, 400 fF
XCAN   cant   canb  cap_cmim w=16.3u l=16.3u
XSAP   vdd 0 o1p  capb p1 p1b kos_bootswitch
XSAN   vdd 0 o1n  canb p1 p1b kos_bootswitch
XRAP   vdd 0 vcmo capb p2 p2b kos_bootswitch
XRAN   vdd 0 vcmo canb p2 p2b kos_bootswitch
XMAP   capt   p1e   vcmi  0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ as the Ca top-plate switches of kos_int2
XMAN   cant   p1e   vcmi  0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBP   capt   p2e   vcmi  0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBN   cant   p2e   vcmi  0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

*==============================================================================
* stage 2 and the flash latches
*==============================================================================
* The seven latches of kos_flash without its decoder, whose outputs nothing
* here reads. Their inputs load V2 through their gate filters, differently
* in reset and when decided, and a load model of either state moved a by 2%.
XINT2  vdd 0 v1p v1n vrefp vrefn t2 t6 t10 t14 t18 t22 t26 t30 vcmi vcmo
+      y1b y1bb 0 0 0 s3 0 0 0 s7 p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
+      vbp vbpc vbnc vbn o2p o2n kos_int2
XL1    vdd 0 o2p o2n t10 t22 strobe th1 tb1 kos_latch
XL2    vdd 0 o2p o2n t12 t20 strobe th2 tb2 kos_latch
XL3    vdd 0 o2p o2n t14 t18 strobe th3 tb3 kos_latch
XL4    vdd 0 o2p o2n vcmo vcmo strobe th4 tb4 kos_latch
XL5    vdd 0 o2p o2n t18 t14 strobe th5 tb5 kos_latch
XL6    vdd 0 o2p o2n t20 t12 strobe th6 tb6 kos_latch
XL7    vdd 0 o2p o2n t22 t10 strobe th7 tb7 kos_latch
CTH1   th1    0     16f                                    $ wire, kos_digital and decoder inputs
CTH2   th2    0     16f
CTH3   th3    0     16f
CTH4   th4    0     16f
CTH5   th5    0     16f
CTH6   th6    0     16f
CTH7   th7    0     16f
CTB1   tb1    0     3f                                     $ decoder input
CTB2   tb2    0     3f
CTB3   tb3    0     3f
CTB4   tb4    0     3f
CTB5   tb5    0     3f
CTB6   tb6    0     3f
CTB7   tb7    0     3f

* The operating point leaves every SR output stage at its metastable point,
* and both integrators in reset with the references at VCMO balance latch 4
* and the stage-1 latch exactly, so each starts decided.
.ic v(q1)=0 v(th1)=0 v(th2)=0 v(th3)=0 v(th4)=0 v(th5)=0 v(th6)=0 v(th7)=0
+ v(q1b)={vdd} v(tb1)={vdd} v(tb2)={vdd} v(tb3)={vdd} v(tb4)={vdd} v(tb5)={vdd} v(tb6)={vdd} v(tb7)={vdd}

*==============================================================================
* measurement
*==============================================================================
.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(xp) v(xn) v(v1p) v(v1n) v(vrefp) v(vrefn)
+    v(t2) v(t14) v(t18) v(t30) v(p2e)
tran 1n 157n
let t = 28.409091n
let out1 = v(o1p) - v(o1n)
let out2 = v(o2p) - v(o2n)
let xin = v(xp) - v(xn)
let v1in = v(v1p) - v(v1n)

* levels at the end of P1 of cycles 1 to 5
let o1 = vector(6)*0
let o2 = vector(6)*0
let x = vector(6)*0
let v1 = vector(6)*0
let k = 1
while k < 6
  let ts = (k + 0.5)*t - 0.5n
  meas tran sample find out1 at=$&ts
  let o1[k] = sample
  meas tran sample find out2 at=$&ts
  let o2[k] = sample
  meas tran sample find xin at=$&ts
  let x[k] = sample
  meas tran sample find v1in at=$&ts
  let v1[k] = sample
  let k = k + 1
end

* ladder levels at the end of P1 of cycle 2
let tl = 2.5*t - 0.5n
meas tran vrp find v(vrefp) at=$&tl
meas tran vrn find v(vrefn) at=$&tl
meas tran tap2 find v(t2) at=$&tl
meas tran tap14 find v(t14) at=$&tl
meas tran tap18 find v(t18) at=$&tl
meas tran tap30 find v(t30) at=$&tl
let vr = vrp - vrn
let level_span = (tap30 - tap2) - (tap14 - tap18)

* steps over P2 of cycles 1 to 4
let d1 = vector(6)*0
let d2 = vector(6)*0
let k = 1
while k < 5
  let d1[k] = o1[k+1] - o1[k]
  let d2[k] = o2[k+1] - o2[k]
  let k = k + 1
end

* c is a constant of ngspice, so the DAC weight is cdac here.
let g1 = (d1[2] - d1[1])/(2*vr)
let g1_input = (d1[2] - d1[3])/(x[2] - x[3])
let a = (d2[4] - d2[2])/(v1[4] - v1[2])
let b = (d2[4] - d2[3])/(2*vr)
let cdac = (d2[1] - d2[3])/level_span

* integrating window, P2E high at half supply in cycle 1
let half = 0.5*(v(vrefp)[0] + v(vrefn)[0])
meas tran p2e_rise when v(p2e)=$&half rise=2
meas tran p2e_fall when v(p2e)=$&half fall=2
let phase = p2e_fall - p2e_rise
print g1 g1_input a b cdac vr phase > transfer.txt
.endc
.end
