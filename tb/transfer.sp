kosmash transfer: charge transfer of every integrator branch
*------------------------------------------------------------------------------
* transfer.sp   branch weights of both integrators
*------------------------------------------------------------------------------
.include "$ROOT/ip/kos_bootswitch.spice"
.include "$ROOT/ip/kos_flash.spice"

* reltol 1e-3 moves the cancellation figure by 0.01% or less against 1e-4 and
* halves the run. Without noopiter the operating point spends 23 s in gmin
* and source stepping after a failed first Newton attempt.
.option method=gear reltol=1e-3 noopiter

.param T   = {1/35.2e6}
.param hx  = {vdd/8}
.param hv  = {vdd/16}
.param cm  = {vdd/2}

*==============================================================================
* supply, references, bias and phases
*==============================================================================
VSUP   VDD 0 {vdd}
IREF   0 IREF 10u
XBIAS  VDD 0 IREF VDD VBP VBPC VBNC VBN VCMI kos_bias
XLAD   VDD 0 VDD VREFN T2 T6 T10 T12 T14 VCMO T18 T20 T22 T26 T30 VREFP kos_ladder
VCLK   CLKS 0 pulse(0 {vdd} {T/2} 150p 150p {T/2-150p} {T})
RCLK   CLKS CLK 100
XCLK   VDD 0 CLK VDD P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE kos_clockgen

* reset for cycles 0 and 1
VRST   RSTS 0 pwl(0 {vdd} {2*T+1n} {vdd} {2*T+1.2n} 0)
XBRST  RST  RSTS VDD 0 sg13g2_buf_4
XIRST  RSTB RSTS VDD 0 sg13g2_inv_4

*==============================================================================
* input sets
*==============================================================================
* Cycles 2 to 5 each integrate one set, and pairs of cycles differ in one
* branch only. The weights come from the output steps over each P2 and from
* the ladder levels of the same run.
*
*   cycle   stage 1: X     Y1   |  stage 2: V1    Y1   code
*   2                +Vr/2  1    |          +Vr/4  1    3
*   3                +Vr/2  0    |           0     0    7
*   4                -Vr/2  0    |          +Vr/4  1    7
*   5                -Vr/2  1    |          +Vr/4  0    7

* stage 1
VXP    XPS 0 pwl(0 {cm} {2*T+1n} {cm} {2*T+1.2n} {cm+hx} {4*T+1n} {cm+hx} {4*T+1.2n} {cm-hx})
VXN    XNS 0 pwl(0 {cm} {2*T+1n} {cm} {2*T+1.2n} {cm-hx} {4*T+1n} {cm-hx} {4*T+1.2n} {cm+hx})
RXP    XPS XP 200
RXN    XNS XN 200
VY1A   Y1AS 0 pwl(0 {vdd} {3*T+1n} {vdd} {3*T+1.2n} 0 {5*T+1n} 0 {5*T+1.2n} {vdd})
XBY1A  Y1A  Y1AS VDD 0 sg13g2_buf_1
XIY1A  Y1AB Y1AS VDD 0 sg13g2_inv_1

* stage 2
VV1P   V1PS 0 pwl(0 {cm} {2*T+1n} {cm} {2*T+1.2n} {cm+hv} {3*T+1n} {cm+hv} {3*T+1.2n} {cm}
+                {4*T+1n} {cm} {4*T+1.2n} {cm+hv})
VV1N   V1NS 0 pwl(0 {cm} {2*T+1n} {cm} {2*T+1.2n} {cm-hv} {3*T+1n} {cm-hv} {3*T+1.2n} {cm}
+                {4*T+1n} {cm} {4*T+1.2n} {cm-hv})
RV1P   V1PS V1P 200
RV1N   V1NS V1N 200
VY1B   Y1BS 0 pwl(0 {vdd} {3*T+1n} {vdd} {3*T+1.2n} 0 {4*T+1n} 0 {4*T+1.2n} {vdd}
+                {5*T+1n} {vdd} {5*T+1.2n} 0)
XBY1B  Y1B  Y1BS VDD 0 sg13g2_buf_1
XIY1B  Y1BB Y1BS VDD 0 sg13g2_inv_1
VS3    S3S 0 pwl(0 {vdd} {3*T+1n} {vdd} {3*T+1.2n} 0)
VS7    S7S 0 pwl(0 0 {3*T+1n} 0 {3*T+1.2n} {vdd})
XBS3   S3 S3S VDD 0 sg13g2_buf_1
XBS7   S7 S7S VDD 0 sg13g2_buf_1

*==============================================================================
* stage 1 and its loads
*==============================================================================
XINT1  VDD 0 XP XN VREFP VREFN VCMI VCMO Y1A Y1AB P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB
+      VBP VBPC VBNC VBN O1P O1N kos_int1
XQ1    VDD 0 O1P O1N VCMO VCMO STROBE Q1 Q1B kos_latch
CW1P   O1P 0 40f                                                       $ wire estimate
CW1N   O1N 0 40f                                                       $ wire estimate

* stage-2 Ca sampling V1 on P1, its plates at VCMO and VCMI on P2
XCAP   CAPT CAPB cap_cmim w=16.3u l=16.3u                              $ Ca, 400 fF
XCAN   CANT CANB cap_cmim w=16.3u l=16.3u
XSAP   VDD 0 O1P  CAPB P1 P1B kos_bootswitch
XSAN   VDD 0 O1N  CANB P1 P1B kos_bootswitch
XRAP   VDD 0 VCMO CAPB P2 P2B kos_bootswitch
XRAN   VDD 0 VCMO CANB P2 P2B kos_bootswitch
XMAP   CAPT P1E VCMI 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAN   CANT P1E VCMI 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBP   CAPT P2E VCMI 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBN   CANT P2E VCMI 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

*==============================================================================
* stage 2 and its flash
*==============================================================================
XINT2  VDD 0 V1P V1N VREFP VREFN T2 T6 T10 T14 T18 T22 T26 T30 VCMI VCMO
+      Y1B Y1BB 0 0 0 S3 0 0 0 S7 P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB
+      VBP VBPC VBNC VBN O2P O2N kos_int2
XFL    VDD 0 O2P O2N T10 T12 T14 VCMO T18 T20 T22 STROBE
+      TH1 TH2 TH3 TH4 TH5 TH6 TH7 FS0 FS1 FS2 FS3 FS4 FS5 FS6 FS7 kos_flash

* The operating point leaves every SR output stage at its metastable point,
* and the first strobe then finds latch 4 and the stage-1 latch exactly
* balanced (both integrators in reset, references both VCMO). At fast the
* run stopped there with a timestep too small, so each starts decided.
.ic v(q1)=0 v(th1)=0 v(th2)=0 v(th3)=0 v(th4)=0 v(th5)=0 v(th6)=0 v(th7)=0
+ v(q1b)=1 v(xfl.tb1)=1 v(xfl.tb2)=1 v(xfl.tb3)=1 v(xfl.tb4)=1 v(xfl.tb5)=1 v(xfl.tb6)=1 v(xfl.tb7)=1

*==============================================================================
* measurement
*==============================================================================
.control
save v(o1p) v(o1n) v(o2p) v(o2n) v(xp) v(xn) v(v1p) v(v1n) v(vrefp) v(vrefn)
+    v(t2) v(t14) v(t18) v(t30) v(vcmo)
tran 1n 185n
let t = 28.409091n
let out1 = v(o1p) - v(o1n)
let out2 = v(o2p) - v(o2n)
let xin = v(xp) - v(xn)
let v1in = v(v1p) - v(v1n)

* levels at the end of P1 of cycles 2 to 6
let o1 = vector(7)*0
let o2 = vector(7)*0
let x = vector(7)*0
let v1 = vector(7)*0
let k = 2
while k < 7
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

* ladder levels at the end of P1 of cycle 3
let tl = 3.5*t - 0.5n
meas tran vrp find v(vrefp) at=$&tl
meas tran vrn find v(vrefn) at=$&tl
meas tran tap2 find v(t2) at=$&tl
meas tran tap14 find v(t14) at=$&tl
meas tran tap18 find v(t18) at=$&tl
meas tran tap30 find v(t30) at=$&tl
let vr = vrp - vrn
let level_span = (tap30 - tap2) - (tap14 - tap18)

* steps over P2 of cycles 2 to 5
let d1 = vector(7)*0
let d2 = vector(7)*0
let k = 2
while k < 6
  let d1[k] = o1[k+1] - o1[k]
  let d2[k] = o2[k+1] - o2[k]
  let k = k + 1
end

let g1 = (d1[3] - d1[2])/(2*vr)
let g1_input = (d1[3] - d1[4])/(x[3] - x[4])
let a = (d2[5] - d2[3])/(v1[5] - v1[3])
let b = (d2[5] - d2[4])/(2*vr)
let c = (d2[2] - d2[4])/level_span
let cancel_err_pct = 100*(b/(a*g1) - 1)
echo "g1 = $&g1"
echo "g1_input = $&g1_input"
echo "a = $&a"
echo "b = $&b"
echo "c = $&c"
echo "cancel_err_pct = $&cancel_err_pct"

* stage-2 output CM against VCMO where P2 ends and the flash strobes
let cm2 = 0.5*(v(o2p) + v(o2n)) - v(vcmo)
let cm2_strobe_mv = 0
let k = 2
while k < 6
  let ts = (k + 1)*t
  meas tran sample find cm2 at=$&ts
  if abs(sample) > abs(cm2_strobe_mv/1000)
    let cm2_strobe_mv = 1000*sample
  end
  let k = k + 1
end
echo "cm2_strobe_mv = $&cm2_strobe_mv"
.endc

.end
